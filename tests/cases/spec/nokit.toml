[design]
name = "dac8"

[kit]
name = "nokit"
pmos = "sky130_fd_pr__pfet_g5v0d10v5"
nmos = "sky130_fd_pr__nfet_g5v0d10v5"

[converter]
bits = 8
msb_bits = 4
msb_coding = "unary"
lsb_bits = 4
lsb_coding = "binary"
unit_current_ua = 1.0
full_scale_ua = 255.0
reference_current_ua = 8.0
reference_units = 8
cell_units = 16

# on each output, returned to AVSS
[load]
resistance_ohm = 1000.0
capacitance_pf = 2.0

[supply]
avdd_v = 3.3
current_limit_ua = 320.0
bias_allotment_ua = 24.0

[[corner]]
name = "tt"
process = "tt"
avdd_v = 3.3
temperature_c = 27.0

[[corner]]
name = "ss_hot"
process = "ss"
avdd_v = 2.97
temperature_c = 125.0

[[corner]]
name = "ff_cold"
process = "ff"
avdd_v = 3.63
temperature_c = -40.0

[[corner]]
name = "sf"
process = "sf"
avdd_v = 3.3
temperature_c = 27.0

[[corner]]
name = "fs"
process = "fs"
avdd_v = 3.3
temperature_c = 27.0

[mismatch]
samples = 30

[dnl]
budget_lsb = 0.44
sigmas = 4.0

[inl]
budget_lsb = 0.9
miss_per_sample = 0.005

[full_scale]
limit_pct = 3.0
mismatch_sigmas = 3.4
output_impedance_pct = 0.08
avdd_drop_pct = 0.25
amplifier_offset_pct = 0.2

[output_impedance]
allotment_lsb = 0.05

[settling]
limit_ns = 40.0
accuracy_lsb = 0.5
decoder_delay_ns = 3.0
bias_recovery_ns = 0.0
wiring_allowance_pf = 0.3

[area]
limit_um2 = 30000.0

[switch]
min_length_um = 0.6

[headroom]
margin_per_device_v = 0.1
