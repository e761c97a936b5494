* bias_regulated with its amplifier output named otherwise
.subckt bias_regulated AVDD AVSS IREF REFDRAIN VBP VCP
X0 VBP AVDD IREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
X1 IREF OUT REFDRAIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
X3 AVDD OUT AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends
