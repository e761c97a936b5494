* {{ generator }}
.subckt dac8_steer AVDD VCP DRAIN SWP SWN IOUTP IOUTN
XC COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ '%g' % cascode.w_um }} L={{ cascode.l_um }} nf={{ cascode.fingers }} mult=1
XP IOUTP SWP COMMON AVDD {{ switch.device }} W={{ '%g' % switch.w_um }} L={{ switch.l_um }} nf={{ switch.fingers }} mult=1
XN IOUTN SWN COMMON AVDD {{ switch.device }} W={{ '%g' % switch.w_um }} L={{ switch.l_um }} nf={{ switch.fingers }} mult=1
.ends dac8_steer
