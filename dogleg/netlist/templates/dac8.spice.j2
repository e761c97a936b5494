* {{ generator }}
* dac8_block, dac8_steer, dac8_reference_row and bias_regulated are cells of their own, each in its own file
{{ subcircuits }}
.subckt dac8 AVDD AVSS IREF D7 D6 D5 D4 D3 D2 D1 D0 IOUTP IOUTN
XBIAS AVDD AVSS IREF REFDRAIN VBP VCP bias_regulated
XDECODER AVDD AVSS D7 D6 D5 D4 {% for index in range(msb_cells) %}SEL{{ index }} {% endfor %}decoder_row_column
XDELAY AVDD AVSS D3 D2 D1 D0 L3 L2 L1 L0 lsb_delay
XARRAY AVDD AVSS VBP VCP IREF REFDRAIN {% for index in range(msb_cells) %}SEL{{ index }} {% endfor %}L3 L2 L1 L0 IOUTP IOUTN array
.ends dac8
