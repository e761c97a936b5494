* bias_regulated as an rc extraction names it: a net's pieces are NET__..., joined by wiring resistors
.subckt bias_regulated AVDD AVSS IREF REFDRAIN VBP VCP
X0 VBP AVDD__label2xt1 IREF__label0xt1 AVSS__label3xt1 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
X1 IREF__label0xt2 ampout__a_14_31t13 REFDRAIN__label5xt4 AVDD__label2xt2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
X2 REFDRAIN__label5xt5 ampout__a_14_31t14 IREF__label0xt3 AVDD__label2xt3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
X3 AVDD__label2xt4 ampout__a_14_31t27 AVDD__label2xt4 AVDD__label2xt5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X4 ampout__a_14_31t6 stage1__a_8_20t1 AVDD__label2xt6 AVDD__label2xt7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
X5 mirror REFDRAIN__label5xt9 tail AVSS__label3xt2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
Rw1 ampout__a_14_31t6 ampout__a_14_31t13 1390.9
Rw2 ampout__a_14_31t13 ampout__a_14_31t14 133.4
Rw3 ampout__a_14_31t6 ampout__a_14_31t27 120.0
Rw4 REFDRAIN REFDRAIN__label5xt4 10.0
C0 ampout__a_14_31t6 AVSS 1.5f
.ends
