dac8 step: full-scale steps 0 to 255 and 255 to 0, IOUTP and IOUTN into 1 kOhm and 2 pF

VAVDD avdd 0 {vdd}
VAVSS avss 0 0
IREF iref 0 8u
XDAC avdd avss iref data data data data data data data data ioutp ioutn dac8
RLP ioutp 0 1k
CLP ioutp 0 2p
RLN ioutn 0 1k
CLN ioutn 0 2p

* every data input moves together, with 0.5 ns edges
VDATA data 0 pwl(0 0 20n 0 20.5n {vdd} 100n {vdd} 100.5n 0)

.options klu
.control
set num_threads=1
tran 0.05n 180n 0 0.25n
let half = v(avdd)[0] / 2
meas tran rise_edge when v(data)=$&half rise=1
meas tran fall_edge when v(data)=$&half fall=1
print rise_edge fall_edge > edges.txt
let ioutp = v(ioutp) / 1k
let ioutn = v(ioutn) / 1k
wrdata step.txt ioutp ioutn
.endc
.end
