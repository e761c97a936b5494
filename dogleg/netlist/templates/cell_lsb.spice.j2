* {{ generator }}
{% for size in lsb_cells -%}
.subckt cell_lsb{{ size }} AVDD AVSS VBP VCP SEL IOUTP IOUTN
XU DRAIN VBP AVDD AVDD {{ unit.device }} W={{ '%g' % (unit.finger_um|float * size) }} L={{ unit.l_um }} nf={{ size }} mult=1
XC COMMON VCP DRAIN AVDD {{ cascode.device }} W={{ '%g' % (cascode.finger_um|float * size) }} L={{ cascode.l_um }} nf={{ size }} mult=1
XP IOUTP SWP COMMON AVDD {{ switch.device }} W={{ '%g' % (switch.finger_um|float * size) }} L={{ switch.l_um }} nf={{ size }} mult=1
XN IOUTN SWN COMMON AVDD {{ switch.device }} W={{ '%g' % (switch.finger_um|float * size) }} L={{ switch.l_um }} nf={{ size }} mult=1
XDRIVER AVDD AVSS SEL SWP SWN switch_driver
.ends cell_lsb{{ size }}

{% endfor -%}
