* switch_driver with SWP and SWN swapped in the port list
.subckt switch_driver AVDD AVSS SEL SWN SWP
X0 SELB SEL AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 SELB SEL AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X2 SELD SELB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X3 SELD SELB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X4 SWP SELD AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
X5 SWP SWN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
X6 a_1 SELD AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X7 SWP SWN a_1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X8 SWN SELB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
X9 SWN SWP AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
X10 a_2 SELB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
X11 SWN SWP a_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
Cw0 SWP AVSS 2.1e-15
Cw1 SWN AVSS 2.1e-15
Cw2 SWP SWN 4.0e-16
.ends switch_driver
