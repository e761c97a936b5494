* {{ generator }}
{% macro inverter(name, input, output, size) -%}
X{{ name }}N {{ output }} {{ input }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}P {{ output }} {{ input }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
{% macro aoi21(name, a1, a2, b, output, size) -%}
X{{ name }}NA1 {{ name }}_N {{ a1 }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NA2 {{ output }} {{ a2 }} {{ name }}_N AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NB {{ output }} {{ b }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}PA1 {{ name }}_P {{ a1 }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PA2 {{ name }}_P {{ a2 }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PB {{ output }} {{ b }} {{ name }}_P AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
.subckt lsb_delay AVDD AVSS D3 D2 D1 D0 L3 L2 L1 L0
{% for bit in (3, 2, 1, 0) -%}
{{ inverter("L" ~ bit ~ "A", "D" ~ bit, "L" ~ bit ~ "A", logic.inverter) -}}
{{ inverter("L" ~ bit ~ "X", "L" ~ bit ~ "A", "L" ~ bit ~ "X", logic.column_inverter) -}}
{% for load in range(logic.lsb_line_loads) -%}
XL{{ bit }}LOAD{{ load }}N AVSS L{{ bit }}X AVSS AVSS {{ logic.nmos }} W={{ logic.load.n }} L={{ logic.l_um }} mult=1
XL{{ bit }}LOAD{{ load }}P AVDD L{{ bit }}X AVDD AVDD {{ logic.pmos }} W={{ logic.load.p }} L={{ logic.l_um }} mult=1
{% endfor -%}
{{ aoi21("L" ~ bit ~ "B", "AVDD", "L" ~ bit ~ "X", "AVSS", "L" ~ bit ~ "B", logic.aoi21) -}}
{{ inverter("L" ~ bit, "L" ~ bit ~ "B", "L" ~ bit, logic.inverter) -}}
{% endfor -%}
.ends lsb_delay
