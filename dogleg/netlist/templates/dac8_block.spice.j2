* {{ generator }}
.subckt dac8_block AVDD VBP DRAIN
XU DRAIN VBP AVDD AVDD {{ unit.device }} W={{ '%g' % (unit.finger_um|float * units) }} L={{ unit.l_um }} nf={{ units }} mult=1
.ends dac8_block
