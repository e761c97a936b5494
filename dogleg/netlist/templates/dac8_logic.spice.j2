* {{ generator }}
{% set selects = range(15) -%}
.subckt dac8_logic AVDD AVSS D7 D6 D5 D4 D3 D2 D1 D0{% for k in selects %} SWP{{ k }} SWN{{ k }}{% endfor %}{% for bit in (3, 2, 1, 0) %} SWPL{{ bit }} SWNL{{ bit }}{% endfor %}
XDEC AVDD AVSS D7 D6 D5 D4{% for k in selects %} SEL{{ k }}{% endfor %} decoder_row_column
XLSB AVDD AVSS D3 D2 D1 D0 L3 L2 L1 L0 lsb_delay
XDRV AVDD AVSS{% for k in selects %} SEL{{ k }}{% endfor %} L3 L2 L1 L0{% for k in selects %} SWP{{ k }} SWN{{ k }}{% endfor %}{% for bit in (3, 2, 1, 0) %} SWPL{{ bit }} SWNL{{ bit }}{% endfor %} dac8_drivers
.ends dac8_logic
