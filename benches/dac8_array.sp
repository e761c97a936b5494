dac8 array: each cell's current into IOUTP in turn, through its own cascode and switch

* the bias is made in the bench with ideal amplifiers, as in the msb_cell bench: a reference
* block at 16 uA sets VBP and a replica cell sets VCP, so that the replica's source drain sits
* 1.0 V below AVDD; both outputs are held at the full-scale output voltage. The array's own
* reference bank takes VBP on its gate with its drain held at the replica's drain voltage
.param vsd = 1.0
.param vout = 0.255
.param gain = 1000

* every operating point of the rc extraction falls back to gmin stepping from its cold start,
* so noopiter goes there at once, which halves the run with the same currents
.options klu noopiter

VAVDD avdd 0 {vdd}
VAVSS avss 0 0
VTARGET avdd target {vsd}

* reference block and replica cell
* the loop closes through a block outside the array, because through the array's own bank on
* the rc extraction the bench took 2.5 times as long at tt
IREF reference 0 16u
XREF avdd vbp reference dac8_block
EBP vbp 0 reference target {gain}
VREF refdrain target 0
XREPBLOCK avdd vbp replica dac8_block
XREPSTEER avdd vcp replica 0 avdd replicap replican dac8_steer
VREPP replicap 0 {vout}
VREPN replican 0 {vout}
ECP vcp 0 target replica {gain}

* array under test, every cell on IOUTN to begin with
XARRAY avdd avss vbp vcp vbp refdrain ioutp ioutn swp0 swn0 swp1 swn1 swp2 swn2 swp3 swn3 swp4 swn4 swp5 swn5
+ swp6 swn6 swp7 swn7 swp8 swn8 swp9 swn9 swp10 swn10 swp11 swn11 swp12 swn12 swp13 swn13 swp14 swn14 swpl3
+ swnl3 swpl2 swnl2 swpl1 swnl1 swpl0 swnl0 dac8_array
VOUTP ioutp 0 {vout}
VOUTN ioutn 0 {vout}
VSWP0 swp0 0 {vdd}
VSWN0 swn0 0 0
VSWP1 swp1 0 {vdd}
VSWN1 swn1 0 0
VSWP2 swp2 0 {vdd}
VSWN2 swn2 0 0
VSWP3 swp3 0 {vdd}
VSWN3 swn3 0 0
VSWP4 swp4 0 {vdd}
VSWN4 swn4 0 0
VSWP5 swp5 0 {vdd}
VSWN5 swn5 0 0
VSWP6 swp6 0 {vdd}
VSWN6 swn6 0 0
VSWP7 swp7 0 {vdd}
VSWN7 swn7 0 0
VSWP8 swp8 0 {vdd}
VSWN8 swn8 0 0
VSWP9 swp9 0 {vdd}
VSWN9 swn9 0 0
VSWP10 swp10 0 {vdd}
VSWN10 swn10 0 0
VSWP11 swp11 0 {vdd}
VSWN11 swn11 0 0
VSWP12 swp12 0 {vdd}
VSWN12 swn12 0 0
VSWP13 swp13 0 {vdd}
VSWN13 swn13 0 0
VSWP14 swp14 0 {vdd}
VSWN14 swn14 0 0
VSWPL3 swpl3 0 {vdd}
VSWNL3 swnl3 0 0
VSWPL2 swpl2 0 {vdd}
VSWNL2 swnl2 0 0
VSWPL1 swpl1 0 {vdd}
VSWNL1 swnl1 0 0
VSWPL0 swpl0 0 {vdd}
VSWNL0 swnl0 0 0

.nodeset v(vbp)={vdd-1.75} v(vcp)={vdd-2.4} v(reference)={vdd-1.0} v(replica)={vdd-1.0}

* with every cell on IOUTN, the IOUTP current is the drain junctions' leakage of all 19
* switches, and it is taken off every cell
.control
set num_threads=1
op
let supply = v(avdd)
set supply = $&supply
let base = i(voutp)
set base = $&base
let off_leakage_na = abs(base) * 1e9
print off_leakage_na
echo "* IOUTP current of each cell alone" > array.txt
let reference = i(vref)
print reference >> array.txt
foreach select 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vswp$select dc = 0
  alter vswn$select dc = $supply
  op
  let cell$select = i(voutp) - $base
  print cell$select >> array.txt
  alter vswp$select dc = $supply
  alter vswn$select dc = 0
end
foreach bit 3 2 1 0
  alter vswpl$bit dc = 0
  alter vswnl$bit dc = $supply
  op
  let lsb$bit = i(voutp) - $base
  print lsb$bit >> array.txt
  alter vswpl$bit dc = $supply
  alter vswnl$bit dc = 0
end
.endc
.end
