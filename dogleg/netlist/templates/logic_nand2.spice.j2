* {{ generator }}
.subckt logic_nand2 AVDD AVSS A B Y
XNA N A AVSS AVSS {{ logic.nmos }} W={{ logic.nand2.n }} L={{ logic.l_um }} mult=1
XNB Y B N AVSS {{ logic.nmos }} W={{ logic.nand2.n }} L={{ logic.l_um }} mult=1
XPA Y A AVDD AVDD {{ logic.pmos }} W={{ logic.nand2.p }} L={{ logic.l_um }} mult=1
XPB Y B AVDD AVDD {{ logic.pmos }} W={{ logic.nand2.p }} L={{ logic.l_um }} mult=1
.ends logic_nand2
