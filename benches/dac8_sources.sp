dac8 sources: every cell's current over its unit count, drains held inside the drain window

* a reference block of 16 units at 16 uA sets VBP with an ideal amplifier, as the
* regulated bias will; every drain of the array is held 1.04 V below AVDD, inside
* the drain window that dogleg size reports at every corner, and so is the drain of the
* array's own reference bank, whose gate is VBP
.param vsd = 1.04
.param gain = 1000

VAVDD avdd 0 {vdd}
VAVSS avss 0 0
VTARGET avdd target {vsd}
* the loop closes through a block outside the array, as in the array bench
IREF reference 0 16u
XREF avdd vbp reference dac8_block
EBP vbp 0 reference target {gain}
VREF refdrain target 0

XSRC avdd avss vbp vbp refdrain drain0 drain1 drain2 drain3 drain4 drain5 drain6 drain7 drain8 drain9 drain10
+ drain11 drain12 drain13 drain14 drainl3 drainl2 drainl1 drainl0 dac8_sources
VD0 drain0 0 {vdd-vsd}
VD1 drain1 0 {vdd-vsd}
VD2 drain2 0 {vdd-vsd}
VD3 drain3 0 {vdd-vsd}
VD4 drain4 0 {vdd-vsd}
VD5 drain5 0 {vdd-vsd}
VD6 drain6 0 {vdd-vsd}
VD7 drain7 0 {vdd-vsd}
VD8 drain8 0 {vdd-vsd}
VD9 drain9 0 {vdd-vsd}
VD10 drain10 0 {vdd-vsd}
VD11 drain11 0 {vdd-vsd}
VD12 drain12 0 {vdd-vsd}
VD13 drain13 0 {vdd-vsd}
VD14 drain14 0 {vdd-vsd}
VDL3 drainl3 0 {vdd-vsd}
VDL2 drainl2 0 {vdd-vsd}
VDL1 drainl1 0 {vdd-vsd}
VDL0 drainl0 0 {vdd-vsd}

.nodeset v(vbp)={vdd-1.75} v(reference)={vdd-1.04}

.control
set num_threads=1
op
let cell0 = i(vd0)
let cell1 = i(vd1)
let cell2 = i(vd2)
let cell3 = i(vd3)
let cell4 = i(vd4)
let cell5 = i(vd5)
let cell6 = i(vd6)
let cell7 = i(vd7)
let cell8 = i(vd8)
let cell9 = i(vd9)
let cell10 = i(vd10)
let cell11 = i(vd11)
let cell12 = i(vd12)
let cell13 = i(vd13)
let cell14 = i(vd14)
let lsb3 = i(vdl3)
let lsb2 = i(vdl2)
let lsb1 = i(vdl1)
let lsb0 = i(vdl0)
let reference = i(vref)
print cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 > sources.txt
print lsb3 lsb2 lsb1 lsb0 >> sources.txt
print reference >> sources.txt
.endc
.end
