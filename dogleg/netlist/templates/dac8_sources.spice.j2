* {{ generator }}
.subckt dac8_sources AVDD AVSS VBP IREF REFDRAIN{% for index in range(msb_cells) %} DRAIN{{ index }}{% endfor %}{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %}
{% for block in msb_blocks -%}
XB{{ block.row }}_{{ block.column }} AVDD VBP DRAIN{{ block.select }} dac8_block
{% endfor -%}
XL{{ lsb_place.row }}_{{ lsb_place.column }} AVDD VBP{% for cell in lsb_block %} DRAINL{{ cell.bit }}{% endfor %} dac8_lsb_block
{% for index in range(reference_rows) -%}
XR{{ index }} AVDD IREF REFDRAIN dac8_reference_row
{% endfor -%}
.ends dac8_sources
