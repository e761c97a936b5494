* {{ generator }}
.subckt dac8_steer AVDD VCP DRAIN SWP SWN IOUTP IOUTN
{% for index in range(cascode.fingers) -%}
XC{{ index }} COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult=1
{% endfor -%}
{% for index in range(switch.fingers) -%}
XP{{ index }} IOUTP SWP COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult=1
{% endfor -%}
{% for index in range(switch.fingers) -%}
XN{{ index }} IOUTN SWN COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult=1
{% endfor -%}
.ends dac8_steer
