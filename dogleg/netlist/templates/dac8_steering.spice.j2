* {{ generator }}
.subckt dac8_steering AVDD VCP IOUTP IOUTN{% for index in range(msb_cells) %} DRAIN{{ index }}{% endfor %}{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}{% for index in range(msb_cells) %} SWP{{ index }} SWN{{ index }}{% endfor %}{% for cell in lsb_block %} SWPL{{ cell.bit }} SWNL{{ cell.bit }}{% endfor %}
{% for index in range(msb_cells) -%}
XT{{ index }} AVDD VCP DRAIN{{ index }} SWP{{ index }} SWN{{ index }} IOUTP IOUTN dac8_steer
{% endfor -%}
XTL AVDD VCP{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}{% for cell in lsb_block %} SWPL{{ cell.bit }} SWNL{{ cell.bit }}{% endfor %} IOUTP IOUTN dac8_lsb_steer
.ends dac8_steering
