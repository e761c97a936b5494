dac8 static: every code, IOUTP and IOUTN into 1 kOhm and 2 pF, 8 uA sunk from IREF

VAVDD avdd 0 {vdd}
VAVSS avss 0 0
IREF iref 0 8u
XDAC avdd avss iref d7 d6 d5 d4 d3 d2 d1 d0 ioutp ioutn dac8
RLP ioutp 0 1k
CLP ioutp 0 2p
RLN ioutn 0 1k
CLN ioutn 0 2p

* one dc sweep walks the codes in gray order, so each solve starts from the
* last and only one data input changes between solves
* a 1 TOhm shunt on every node gives the decoder's floating stack nodes a dc
* path, without which ff_cold fell back to source stepping; it moves a cell by picoamps
.options klu rshunt=1e12
VSTEP step 0 0
BSTEP0 step0 0 V = floor(v(step) / 1 + 1e-6) - 2 * floor(v(step) / 2 + 1e-6)
BSTEP1 step1 0 V = floor(v(step) / 2 + 1e-6) - 2 * floor(v(step) / 4 + 1e-6)
BSTEP2 step2 0 V = floor(v(step) / 4 + 1e-6) - 2 * floor(v(step) / 8 + 1e-6)
BSTEP3 step3 0 V = floor(v(step) / 8 + 1e-6) - 2 * floor(v(step) / 16 + 1e-6)
BSTEP4 step4 0 V = floor(v(step) / 16 + 1e-6) - 2 * floor(v(step) / 32 + 1e-6)
BSTEP5 step5 0 V = floor(v(step) / 32 + 1e-6) - 2 * floor(v(step) / 64 + 1e-6)
BSTEP6 step6 0 V = floor(v(step) / 64 + 1e-6) - 2 * floor(v(step) / 128 + 1e-6)
BSTEP7 step7 0 V = floor(v(step) / 128 + 1e-6) - 2 * floor(v(step) / 256 + 1e-6)
BSTEP8 step8 0 V = floor(v(step) / 256 + 1e-6) - 2 * floor(v(step) / 512 + 1e-6)
BD0 d0 0 V = {vdd} * (v(step0) + v(step1) - 2 * v(step0) * v(step1))
BD1 d1 0 V = {vdd} * (v(step1) + v(step2) - 2 * v(step1) * v(step2))
BD2 d2 0 V = {vdd} * (v(step2) + v(step3) - 2 * v(step2) * v(step3))
BD3 d3 0 V = {vdd} * (v(step3) + v(step4) - 2 * v(step3) * v(step4))
BD4 d4 0 V = {vdd} * (v(step4) + v(step5) - 2 * v(step4) * v(step5))
BD5 d5 0 V = {vdd} * (v(step5) + v(step6) - 2 * v(step5) * v(step6))
BD6 d6 0 V = {vdd} * (v(step6) + v(step7) - 2 * v(step6) * v(step7))
BD7 d7 0 V = {vdd} * (v(step7) + v(step8) - 2 * v(step7) * v(step8))

.control
set num_threads=1
dc vstep 0 255 1
let half = v(avdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half)
let code = code + 16 * (v(d4) gt half) + 32 * (v(d5) gt half) + 64 * (v(d6) gt half) + 128 * (v(d7) gt half)
let ioutp = v(ioutp) / 1k
let ioutn = v(ioutn) / 1k
print code ioutp ioutn > currents.txt
* gray step 170 is code 255
let supply_ua = -i(vavdd)[170] * 1e6
print supply_ua
.endc
.end
