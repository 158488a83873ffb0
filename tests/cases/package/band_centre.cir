Pad behind an input notch, worst match at the band centre

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* input notch at 2.443 GHz
Ln rf_in pad_in 0.5n
Cn rf_in pad_in 8.488p

* T pad, its series arm shorted at 2.56 GHz
Ra pad_in mid 30
Lk pad_in trap 10n
Ck trap mid 0.3865p
Rb mid 0 150
Rc mid rf_out 15

.control
* sweep with port 1 driven, then port 2
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @v1[acmag]=0
alter @v2[acmag]=1
ac lin 31 2.3e9 2.6e9
set reverse_band = $curplot
.endc

.include ../../../benches/measure_band.spice
.end
