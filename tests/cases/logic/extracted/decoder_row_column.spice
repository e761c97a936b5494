* decoder_row_column stand-in for the reader: ports on continuation lines, devices cut down
.subckt decoder_row_column AVDD AVSS D7 D6 D5 D4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
X0 R1 D7 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 R1 D7 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
Cw0 R1 AVSS 3.1e-15
.ends
