msb cell dc: one 16-unit cell, current and output resistance at IOUTP = 0.255 V

* the bias is made in the bench with ideal amplifiers, as the regulated bias will
* do it: the reference block and a replica cell hold their source drains 1.0 V
* below AVDD, inside the drain window that dogleg size reports at every corner
.param vsd = 1.0
.param vout = 0.255
.param gain = 1000

VAVDD avdd 0 {vdd}
VTARGET avdd target {vsd}

* reference block: 16 units at 16 uA
IREF reference 0 16u
XREF avdd vbp reference dac8_block
EBP vbp 0 reference target {gain}

* replica cell sets the cascode gate
XREPBLOCK avdd vbp replica dac8_block
XREPSTEER avdd vcp replica 0 avdd replicap replican dac8_steer
VREPP replicap 0 {vout}
VREPN replican 0 {vout}
ECP vcp 0 target replica {gain}

* cell under test
XBLOCK avdd vbp drain dac8_block
XSTEER avdd vcp drain swp swn ioutp ioutn dac8_steer
VSWP swp 0 0
VSWN swn 0 {vdd}
VOUTP ioutp 0 dc {vout} ac 1
VOUTN ioutn 0 {vout}

.nodeset v(vbp)={vdd-1.75} v(vcp)={vdd-2.4} v(reference)={vdd-1.0} v(replica)={vdd-1.0}

.control
set num_threads=1
op
let cell_current_ua = i(voutp) * 1e6
let source_vsd_v = v(avdd) - v(drain)
let vcp_below_avdd_v = v(avdd) - v(vcp)
let off_current_na = abs(i(voutn)) * 1e9
print cell_current_ua source_vsd_v vcp_below_avdd_v off_current_na

* small-signal, because a dc difference of two op points is below reltol
ac lin 1 1 1
let rout_mohm = -1 / real(i(voutp)) * 1e-6
print rout_mohm

setplot op1
let vdd_now = v(avdd)
alter vswp dc = $&vdd_now
alter vswn dc = 0
op
let cell_current_n_ua = i(voutn) * 1e6
let off_current_p_na = abs(i(voutp)) * 1e9
print cell_current_n_ua off_current_p_na
.endc
.end
