* switch_driver cut off before its .ends
.subckt switch_driver AVDD AVSS SEL SWP SWN
X0 SELB SEL AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 SELB SEL AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X2 SELD SELB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X3 SELD SELB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X4 SWP SELD AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
X5 SWP SWN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
