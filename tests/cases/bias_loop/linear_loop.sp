* linear loop of known gain: 100 through 10 kOhm and 1 pF into 10 kOhm and 2 pF; writes the injection sweeps here
E1 n1 0 gates 0 -100
RO n1 ampout 10k
CO ampout 0 1p
RL gates 0 10k
CL gates 0 2p
VPROBE gates ampout dc 0 ac 1
IPROBE 0 ampout dc 0 ac 0
.control
op
ac dec 5 1k 10g
wrdata voltage_injection.txt v(ampout) v(gates)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 5 1k 10g
wrdata current_injection.txt i(vprobe)
.endc
.end
