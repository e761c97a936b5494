* {{ generator }}
.subckt logic_inv AVDD AVSS A Y
XN Y A AVSS AVSS {{ logic.nmos }} W={{ logic.inverter.n }} L={{ logic.l_um }} mult=1
XP Y A AVDD AVDD {{ logic.pmos }} W={{ logic.inverter.p }} L={{ logic.l_um }} mult=1
.ends logic_inv
