dac8 bias: regulated bias driving one 16-unit cell at IOUTP = 0.255 V, operating point and start-up

.param vout = 0.255

* the reference bank's two rows stand in the source array, but they draw from the bias's
* supply here, so that VSUPPLY reads the bias with its reference branch as before
VAVDD avdd 0 dc {vdd} pwl(0 0 1u {vdd})
VSUPPLY avdd bias_avdd 0
IREF iref 0 8u
XBIAS bias_avdd 0 iref refdrain vbp vcp bias_regulated
XR0 bias_avdd iref refdrain dac8_reference_row
XR1 bias_avdd iref refdrain dac8_reference_row

XBLOCK avdd vbp drain dac8_block
XSTEER avdd vcp drain swp swn ioutp ioutn dac8_steer
VSWP swp 0 0
VSWN swn 0 dc {vdd} pwl(0 0 1u {vdd})
VOUTP ioutp 0 {vout}
VOUTN ioutn 0 {vout}

.control
set num_threads=1
op
let amp_out_v = v(xbias.ampout)
let drain_difference_mv = (v(refdrain) - v(drain)) * 1e3
let cell_current_ua = i(voutp) * 1e6
let cell_error_pct = (cell_current_ua / 16 - 1) * 100
let vbp_v = v(vbp)
let vcp_v = v(vcp)
let source_vsd_v = v(avdd) - v(drain)
let bias_supply_ua = i(vsupply) * 1e6
let bias_over_iref_ua = bias_supply_ua - 8
print amp_out_v drain_difference_mv cell_current_ua cell_error_pct vbp_v vcp_v source_vsd_v
print bias_supply_ua bias_over_iref_ua

* avdd ramps from 0 in 1 us; the cell current is judged 10 us after the ramp
let dc_current = i(voutp)
tran 20n 11u
let relative_error = abs(i(voutp) / op1.dc_current - 1)
meas tran startup_current find i(voutp) at=11u
let startup_error_pct = (startup_current / op1.dc_current - 1) * 100
meas tran startup_settle_s when relative_error=0.01 cross=last
let startup_settle_us = startup_settle_s * 1e6
print startup_error_pct startup_settle_us
.endc
.end
