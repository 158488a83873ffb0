* ZINWA on the board, every pin bonded

* board supply through the supply bond, its ripple off until a bench sets it
Vsupply board 0 dc {vdd} ac 0
Lfeed board feed 1n
Rfeed feed vdd 0.5

* ground bonds of vss and vss_dec
* vss_in carries its own bond inside zinwa_lna, in series with Ls. The bond
* inductances are parameters, so that a record can sweep them.
.param bond_vss = 0.5n
.param bond_dec = 0.5n
Lbond_vss vss node_vss {bond_vss}
Rbond_vss node_vss 0 0.5
Lbond_dec vss_dec node_dec {bond_dec}
Rbond_dec node_dec 0 0.5

* RF bonds and pads
* The rf_in pad's ESD returns to vss and the rf_out pad's to vss_dec. Returned
* to vss, the rf_out pad current flows in the bond that stage 2's source
* shares, and mu falls under 1 near 5 GHz. Returned to vss_dec, the rf_in pad
* current flows in the decoupling bond, and mu falls under 1 near 2.2 GHz
* once that bond reaches 5 nH. Both were seen before Ltie joined vss_dec to
* vss on the chip, and neither was run again with it.
.param bond_rf = 0.7n
Lbond_in rf_in bond_in {bond_rf}
Rbond_in bond_in pad_in 0.3
Cpad_in pad_in vss 0.15p
Lbond_out rf_out bond_out {bond_rf}
Rbond_out bond_out pad_out 0.3
Cpad_out pad_out vss_dec 0.15p

* reference sink, enable and bypass on the board ground
* bypass follows the board supply once its gain is set to 1
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Ebypass bypin 0 board 0 0
Rbypass bypin bypass 1k

Xdut pad_in pad_out en bypass iref vdd 0 vss vss_dec zinwa_lna
