msb cell dc: one 16-unit cell, current and output resistance at IOUTP = 0.255 V

* bias made in the bench: a diode-connected block sets VBP for 16 uA,
* and the cascode gate sits a fixed drop below AVDD until the regulated bias exists
.param vcp_drop = 1.9
.param vout = 0.255

VAVDD avdd 0 {vdd}
IREF vbp 0 16u
XREF avdd vbp vbp dac8_block
VCP avdd vcp {vcp_drop}

XBLOCK avdd vbp drain dac8_block
XSTEER avdd vcp drain swp swn ioutp ioutn dac8_steer
VSWP swp 0 0
VSWN swn 0 {vdd}
VOUTP ioutp 0 dc {vout} ac 1
VOUTN ioutn 0 {vout}

.control
set num_threads=1
op
let cell_current_ua = i(voutp) * 1e6
let source_vsd_v = v(avdd) - v(drain)
let off_current_na = abs(i(voutn)) * 1e9
print cell_current_ua source_vsd_v off_current_na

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
