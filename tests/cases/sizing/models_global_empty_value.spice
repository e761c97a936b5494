* pfet mismatch constant without a value
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = ;  5V Pmos VT
