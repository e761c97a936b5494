* {{ generator }}
.subckt array AVDD AVSS VBP VCP IREF REFDRAIN {% for index in range(msb_cells) %}SEL{{ index }} {% endfor %}L3 L2 L1 L0 IOUTP IOUTN
{% for block in msb_blocks -%}
XB{{ block.row }}_{{ block.column }} AVDD AVSS VBP VCP SEL{{ block.select }} IOUTP IOUTN cell_msb
{% endfor -%}
{% for cell in lsb_block -%}
XL{{ cell.size }} AVDD AVSS VBP VCP L{{ cell.bit }} IOUTP IOUTN cell_lsb{{ cell.size }}
{% endfor -%}
{% for index in range(reference_rows) -%}
XR{{ index }} AVDD IREF REFDRAIN dac8_reference_row
{% endfor -%}
.ends array
