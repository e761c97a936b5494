dac8 start-up: AVDD ramps from 0 in 1 us at code 255, 8 uA sunk from IREF

VAVDD avdd 0 dc {vdd} pwl(0 0 1u {vdd})
VAVSS avss 0 0
IREF iref 0 8u
XDAC avdd avss iref avdd avdd avdd avdd avdd avdd avdd avdd ioutp ioutn dac8
RLP ioutp 0 1k
CLP ioutp 0 2p
RLN ioutn 0 1k
CLN ioutn 0 2p

* the data inputs follow AVDD, as a driver on the same supply would
.options klu
.control
set num_threads=1
op
let dc_current = v(ioutp) / 1k
tran 10n 11u 0 20n
let full_scale = v(ioutp) / 1k
meas tran startup_current find full_scale at=11u
let startup_error_pct = abs(startup_current / op1.dc_current - 1) * 100
let dc_full_scale_ua = op1.dc_current * 1e6
let relative_error = abs(full_scale / op1.dc_current - 1)
meas tran startup_settle_s when relative_error=0.01 cross=last
let startup_settle_us = startup_settle_s * 1e6
print dc_full_scale_ua startup_error_pct startup_settle_us
.endc
.end
