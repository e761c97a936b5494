* switch_driver extracted as a hierarchy, with its inverter left as a subcircuit
.subckt logic_inv AVDD AVSS A Y
X0 Y A AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 Y A AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
.ends logic_inv
.subckt switch_driver AVDD AVSS SEL SWP SWN
X0 AVDD AVSS SEL SELB logic_inv
X1 SWP SELB AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
.ends switch_driver
