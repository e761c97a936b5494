* {{ generator }}
.subckt logic_aoi21 AVDD AVSS A1 A2 B Y
XNA1 N A1 AVSS AVSS {{ logic.nmos }} W={{ logic.aoi21.n }} L={{ logic.l_um }} mult=1
XNA2 Y A2 N AVSS {{ logic.nmos }} W={{ logic.aoi21.n }} L={{ logic.l_um }} mult=1
XNB Y B AVSS AVSS {{ logic.nmos }} W={{ logic.aoi21.n }} L={{ logic.l_um }} mult=1
XPA1 P A1 AVDD AVDD {{ logic.pmos }} W={{ logic.aoi21.p }} L={{ logic.l_um }} mult=1
XPA2 P A2 AVDD AVDD {{ logic.pmos }} W={{ logic.aoi21.p }} L={{ logic.l_um }} mult=1
XPB Y B P AVDD {{ logic.pmos }} W={{ logic.aoi21.p }} L={{ logic.l_um }} mult=1
.ends logic_aoi21
