* {{ generator }}
.subckt dac8_lsb_block AVDD VBP{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}
{% for cell in lsb_block -%}
XU{{ cell.size }} DRAINL{{ cell.bit }} VBP AVDD AVDD {{ unit.device }} W={{ unit.finger_um }} L={{ unit.l_um }} mult={{ cell.size }} m={{ cell.size }}
{% endfor -%}
.ends dac8_lsb_block
