* {{ generator }}
.subckt dac8_steer AVDD VCP DRAIN SWP SWN IOUTP IOUTN
XC COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult={{ cascode.fingers }} m={{ cascode.fingers }}
XP IOUTP SWP COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ switch.fingers }} m={{ switch.fingers }}
XN IOUTN SWN COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ switch.fingers }} m={{ switch.fingers }}
.ends dac8_steer
