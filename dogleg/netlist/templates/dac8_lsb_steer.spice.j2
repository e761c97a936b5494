* {{ generator }}
.subckt dac8_lsb_steer AVDD VCP{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}{% for cell in lsb_block %} SWPL{{ cell.bit }} SWNL{{ cell.bit }}{% endfor %} IOUTP IOUTN
{% for cell in lsb_block -%}
XC{{ cell.size }} COMMON{{ cell.bit }} VCP DRAINL{{ cell.bit }} AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult={{ cell.size }} m={{ cell.size }}
XP{{ cell.size }} IOUTP SWPL{{ cell.bit }} COMMON{{ cell.bit }} AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ cell.size }} m={{ cell.size }}
XN{{ cell.size }} IOUTN SWNL{{ cell.bit }} COMMON{{ cell.bit }} AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ cell.size }} m={{ cell.size }}
{% endfor -%}
.ends dac8_lsb_steer
