* {{ generator }}
.subckt unit AVDD VBP DRAIN
XU DRAIN VBP AVDD AVDD {{ unit.device }} W={{ unit.finger_um }} L={{ unit.l_um }} mult=1
.ends unit
