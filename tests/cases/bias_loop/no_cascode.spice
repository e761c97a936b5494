* bias_regulated whose AMPOUT drives only the compensation, no reference cascode
.subckt bias_regulated AVDD AVSS IREF REFDRAIN VBP VCP
X0 VBP AVDD IREF AVSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.4
+ as=0.12 ps=1.4 w=0.84 l=0.5
X1 IREF AMPOUT BIASDRAIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42
+ l=0.6
X2 BIASDRAIN AMPOUT IREF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
X3 AVDD AMPOUT AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X4 AMPOUT STAGE1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
X5 MIRROR REFDRAIN TAIL AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=0.6
C0 AMPOUT AVSS 1.5f
C1 AMPOUT REFDRAIN 0.2f
.ends
