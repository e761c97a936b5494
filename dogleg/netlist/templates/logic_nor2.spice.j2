* {{ generator }}
.subckt logic_nor2 AVDD AVSS A B Y
XNA Y A AVSS AVSS {{ logic.nmos }} W={{ logic.nor2.n }} L={{ logic.l_um }} mult=1
XNB Y B AVSS AVSS {{ logic.nmos }} W={{ logic.nor2.n }} L={{ logic.l_um }} mult=1
XPA P A AVDD AVDD {{ logic.pmos }} W={{ logic.nor2.p }} L={{ logic.l_um }} mult=1
XPB Y B P AVDD {{ logic.pmos }} W={{ logic.nor2.p }} L={{ logic.l_um }} mult=1
.ends logic_nor2
