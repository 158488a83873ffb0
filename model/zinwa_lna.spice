* ZINWA model cascade

* Load model/zinwa_lna.va compiled by OpenVAF with osdi, and include the
* cards zinwa_stage1 and zinwa_stage2 and the parameter zinwa_cout that the
* fit of scripts/model.tcl writes for a corner.
.subckt zinwa_lna_model rf_in rf_out
N1 rf_in d1 zinwa_stage1
N2 d1 d2 zinwa_stage2
Cout d2 rf_out {zinwa_cout}
.ends zinwa_lna_model
