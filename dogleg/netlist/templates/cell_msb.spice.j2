* {{ generator }}
.subckt cell_msb AVDD AVSS VBP VCP SEL IOUTP IOUTN
XBLOCK AVDD VBP DRAIN dac8_block
XSTEER AVDD VCP DRAIN SWP SWN IOUTP IOUTN dac8_steer
XDRIVER AVDD AVSS SEL SWP SWN switch_driver
.ends cell_msb
