* {{ generator }}
{% set selects = range(15) -%}
.subckt dac8_drivers AVDD AVSS{% for k in selects %} SEL{{ k }}{% endfor %}{% for bit in (3, 2, 1, 0) %} L{{ bit }}{% endfor %}{% for k in selects %} SWP{{ k }} SWN{{ k }}{% endfor %}{% for bit in (3, 2, 1, 0) %} SWPL{{ bit }} SWNL{{ bit }}{% endfor %}
{% for k in selects -%}
XD{{ k }} AVDD AVSS SEL{{ k }} SWP{{ k }} SWN{{ k }} switch_driver
{% endfor -%}
{% for bit in (3, 2, 1, 0) -%}
XDL{{ bit }} AVDD AVSS L{{ bit }} SWPL{{ bit }} SWNL{{ bit }} switch_driver
{% endfor -%}
.ends dac8_drivers
