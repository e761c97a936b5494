* bias_regulated with its amplifier output named otherwise
.subckt bias_regulated AVDD AVSS IREF VBP VCP
X0 REFDRAIN IREF AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4.75
X1 IREF OUT REFDRAIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
X3 AVDD OUT AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
.ends
