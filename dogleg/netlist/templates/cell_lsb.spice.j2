* {{ generator }}
{% for size in lsb_cells -%}
.subckt cell_lsb{{ size }} AVDD AVSS VBP VCP SEL IOUTP IOUTN
XU DRAIN VBP AVDD AVDD {{ unit.device }} W={{ unit.finger_um }} L={{ unit.l_um }} mult={{ size }} m={{ size }}
XC COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ cascode.finger_um }} L={{ cascode.l_um }} mult={{ size }} m={{ size }}
XP IOUTP SWP COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ size }} m={{ size }}
XN IOUTN SWN COMMON AVDD {{ switch.device }} W={{ switch.finger_um }} L={{ switch.l_um }} mult={{ size }} m={{ size }}
XDRIVER AVDD AVSS SEL SWP SWN switch_driver
.ends cell_lsb{{ size }}

{% endfor -%}
