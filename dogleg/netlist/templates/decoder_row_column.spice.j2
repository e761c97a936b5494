* {{ generator }}
{% macro inverter(name, input, output, size) -%}
X{{ name }}N {{ output }} {{ input }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}P {{ output }} {{ input }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
{% macro nor2(name, a, b, output, size) -%}
X{{ name }}NA {{ output }} {{ a }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NB {{ output }} {{ b }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}PA {{ name }}_P {{ a }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PB {{ output }} {{ b }} {{ name }}_P AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
{% macro nand2(name, a, b, output, size) -%}
X{{ name }}NA {{ name }}_N {{ a }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NB {{ output }} {{ b }} {{ name }}_N AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}PA {{ output }} {{ a }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PB {{ output }} {{ b }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
{% macro aoi21(name, a1, a2, b, output, size) -%}
X{{ name }}NA1 {{ name }}_N {{ a1 }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NA2 {{ output }} {{ a2 }} {{ name }}_N AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}NB {{ output }} {{ b }} AVSS AVSS {{ logic.nmos }} W={{ size.n }} L={{ logic.l_um }} mult=1
X{{ name }}PA1 {{ name }}_P {{ a1 }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PA2 {{ name }}_P {{ a2 }} AVDD AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
X{{ name }}PB {{ output }} {{ b }} {{ name }}_P AVDD {{ logic.pmos }} W={{ size.p }} L={{ logic.l_um }} mult=1
{% endmacro -%}
.subckt decoder_row_column AVDD AVSS D7 D6 D5 D4 {% for gate in logic.selects %}SEL{{ gate.index }}{{ " " if not loop.last }}{% endfor %}
{% for line, high, low in (("R", "D7", "D6"), ("C", "D5", "D4")) -%}
{% set size = logic.row_inverter if line == "R" else logic.column_inverter -%}
{{ nor2(line ~ "1B", high, low, line ~ "1B", logic.nor2) -}}
{{ inverter(line ~ "1", line ~ "1B", line ~ "1", size) -}}
{{ inverter(line ~ "2B", high, line ~ "2B", logic.inverter) -}}
{{ inverter(line ~ "2", line ~ "2B", line ~ "2", size) -}}
{{ nand2(line ~ "3B", high, low, line ~ "3B", logic.nand2) -}}
{{ inverter(line ~ "3", line ~ "3B", line ~ "3", size) -}}
{% endfor -%}
{% for gate in logic.selects -%}
{{ aoi21("SB" ~ gate.index, gate.row, gate.column, gate.row_above, "SELB" ~ gate.index, logic.aoi21) -}}
{{ inverter("S" ~ gate.index, "SELB" ~ gate.index, "SEL" ~ gate.index, logic.inverter) -}}
{% endfor -%}
.ends decoder_row_column
