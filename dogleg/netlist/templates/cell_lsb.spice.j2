* {{ generator }}
{% for size in lsb_cells -%}
.subckt cell_lsb{{ size }} AVDD AVSS VBP VCP SEL IOUTP IOUTN
{% for index in range(size) -%}
XU{{ index }} AVDD VBP DRAIN unit
{% endfor -%}
{% for index in range(size) -%}
XC{{ index }} COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult=1
{% endfor -%}
{% for index in range(size) -%}
XP{{ index }} IOUTP SWP COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult=1
{% endfor -%}
{% for index in range(size) -%}
XN{{ index }} IOUTN SWN COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult=1
{% endfor -%}
XDRIVER AVDD AVSS SEL SWP SWN switch_driver
.ends cell_lsb{{ size }}

{% endfor -%}
