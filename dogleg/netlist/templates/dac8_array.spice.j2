* {{ generator }}
.subckt dac8_array AVDD AVSS VBP VCP IREF REFDRAIN IOUTP IOUTN{% for index in range(msb_cells) %} SWP{{ index }} SWN{{ index }}{% endfor %}{% for cell in lsb_block %} SWPL{{ cell.bit }} SWNL{{ cell.bit }}{% endfor %}
XS AVDD AVSS VBP IREF REFDRAIN{% for index in range(msb_cells) %} DRAIN{{ index }}{% endfor %}{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %} dac8_sources
XT AVDD VCP IOUTP IOUTN{% for index in range(msb_cells) %} DRAIN{{ index }}{% endfor %}{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}{% for index in range(msb_cells) %} SWP{{ index }} SWN{{ index }}{% endfor %}{% for cell in lsb_block %} SWPL{{ cell.bit }} SWNL{{ cell.bit }}{% endfor %} dac8_steering
.ends dac8_array
