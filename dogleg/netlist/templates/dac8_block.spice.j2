* {{ generator }}
.subckt dac8_block AVDD VBP DRAIN
XU DRAIN VBP AVDD AVDD {{ unit.device }} W={{ unit.finger_um }} L={{ unit.l_um }} mult={{ units }} m={{ units }}
.ends dac8_block
