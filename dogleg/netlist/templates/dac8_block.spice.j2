* {{ generator }}
.subckt dac8_block AVDD VBP DRAIN
{% for index in range(units) -%}
XU{{ index }} DRAIN VBP AVDD AVDD {{ unit.device }} W={{ unit.w_um }} L={{ unit.l_um }} mult=1
{% endfor -%}
.ends dac8_block
