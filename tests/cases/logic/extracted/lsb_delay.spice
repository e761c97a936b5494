* lsb_delay stand-in for the reader: ports as drawn, devices cut down
.subckt lsb_delay AVDD AVSS D3 D2 D1 D0 L3 L2 L1 L0
X0 L3 D3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 L3 D3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
Cw0 L3 AVSS 1.2e-15
.ends lsb_delay
.end
