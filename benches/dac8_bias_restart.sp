dac8 bias: recovery from the state with no current, VBP and the amplifier output against the operating point

.param vout = 0.255

VAVDD avdd 0 {vdd}
IREF iref 0 8u
XBIAS avdd 0 iref refdrain vbp vcp bias_regulated
XR0 avdd iref refdrain dac8_reference_row
XR1 avdd iref refdrain dac8_reference_row
XBLOCK avdd vbp drain dac8_block
XSTEER avdd vcp drain swp swn ioutp ioutn dac8_steer
VSWP swp 0 0
VSWN swn 0 {vdd}
VOUTP ioutp 0 {vout}
VOUTN ioutn 0 {vout}

* the amplifier output, IREF, VBP and VCP start at AVDD and NBIAS at AVSS, which held the
* bias without current while its generator took its cascode gate from VCP
* tran starts from an operating point with these nets held, not with uic, because .ic reaches
* the other pieces of a net in an rc extraction only through that operating point
.ic v(xbias.ampout)={vdd} v(iref)={vdd} v(vbp)={vdd} v(vcp)={vdd} v(xbias.nbias)=0

.control
set num_threads=1
op
let vbp_dc = v(vbp)
let ampout_dc = v(xbias.ampout)
tran 10n 20u
let vbp_error = abs(v(vbp) - op1.vbp_dc)
meas tran vbp_end find v(vbp) at=20u
meas tran ampout_end find v(xbias.ampout) at=20u
let restart_vbp_error_mv = (vbp_end - op1.vbp_dc) * 1e3
let restart_ampout_error_mv = (ampout_end - op1.ampout_dc) * 1e3
meas tran restart_settle_s when vbp_error=1m cross=last
let restart_settle_us = restart_settle_s * 1e6
print restart_vbp_error_mv restart_ampout_error_mv restart_settle_us
.endc
.end
