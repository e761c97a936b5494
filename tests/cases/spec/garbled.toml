[kit]
name = "sky130"
pmos = "sky130_fd_pr__pfet_g5v0d10v5"

[converter]
bits = 8
msb_bits = 4 4
