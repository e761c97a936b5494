dac8 weights: the 22 codes that isolate each cell, IOUTP and IOUTN into 1 kOhm and 2 pF

VAVDD avdd 0 {vdd}
VAVSS avss 0 0
IREF iref 0 8u
XDAC avdd avss iref d7 d6 d5 d4 d3 d2 d1 d0 ioutp ioutn dac8
RLP ioutp 0 1k
CLP ioutp 0 2p
RLN ioutn 0 1k
CLN ioutn 0 2p

* one dc sweep over the 22 codes: 0, each LSB bit, 15, every multiple of 16 and 255
* a 1 TOhm shunt on every node gives the decoder's floating stack nodes a dc
* path, without which ff_cold fell back to source stepping; it moves a cell by picoamps
.options klu rshunt=1e12
VSTEP step 0 0
BCODE code 0 V = pwl(v(step), 0, 0, 1, 1, 2, 2, 3, 4, 4, 8, 5, 15, 6, 16, 7, 32, 8, 48, 9, 64, 10, 80, 11, 96, 12, 112, 13, 128, 14, 144, 15, 160, 16, 176, 17, 192, 18, 208, 19, 224, 20, 240, 21, 255)
BD0 d0 0 V = {vdd} * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
BD1 d1 0 V = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
BD2 d2 0 V = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
BD3 d3 0 V = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
BD4 d4 0 V = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
BD5 d5 0 V = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
BD6 d6 0 V = {vdd} * (floor(v(code) / 64 + 1e-6) - 2 * floor(v(code) / 128 + 1e-6))
BD7 d7 0 V = {vdd} * (floor(v(code) / 128 + 1e-6) - 2 * floor(v(code) / 256 + 1e-6))

.control
set num_threads=1
dc vstep 0 21 1
let code = floor(v(code) + 0.5)
let ioutp = v(ioutp) / 1k
let ioutn = v(ioutn) / 1k
print code ioutp ioutn > currents.txt
.endc
.end
