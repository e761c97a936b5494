# dac8 sizing

`dogleg size designs/dac8.toml` reads the converter specification, the committed device tables and the mismatch fit (characterisation.md), and writes build/dac8/sizing.json with every equation's inputs and result. It prints one line for each equation. Because dac8 has a locked limits file, signoff/dac8.limits.toml, the specification is checked against it before anything is sized, and a key that is missing, unknown, out of range or different from the lock stops the run with the key named. Every figure that the sizer uses comes from the specification, and sizing.json carries the specification with it, so the netlists, the layouts and the checks that follow read the same values. The figures below were printed by `dogleg build designs/dac8.toml` on 2026-12-21.

## Unit source, cascode and switch

| equation | result |
|---|---|
| DNL bound, 0.44 LSB at 4.4 sigma over a 31-unit carry | sigma_u <= 1.796 % |
| INL-yield bound, 0.9 LSB at 0.5 % per sample, 255 units | sigma_u <= 3.256 % |
| unit search at W = 0.42 um, 1 uA, by the fit and by the square law | 0.42/5.35 um at Vov 0.893 V, sigma_u 1.747 % by the fit and 1.794 % by the square law |
| cascode length, twice 325 MOhm per unit at tt | 0.6 um, 1717 MOhm per unit |
| switch | 6.72/0.6 um, 16 fingers |

The unit search accepts a length when the fit's A_term for one device, (A_beta^2 + (2 A_vt / Vov)^2) / 2 with pair constants in metres, is at most sigma_target^2 W L, and when the square law (gm/ID = 2/Vov with the kit's 12 mV um) meets the same target. It takes the first length on a 0.01 um grid that both accept. The square law was added because the fit's sigma_u of the earlier 0.42/4.75 um unit, 1.972 %, lay 4 % under a 200-sample Monte Carlo of it (2.059 %) and the square law's 1 % under. The DNL bound holds each carry to 4.4 sigma, the count that keeps the chance of any of the 15 carries in any of the 30 samples past the budget near 0.5 %, as the INL bound does for its row. At 4 sigma one of the 30 fixed-seed samples of the redrawn bias read 0.508 LSB in the CI run of 2026-12-20, and the measured spread of the MSB cells over those samples gave sigma_u = 2.04 %, above the 1.976 % that 4 sigma asks for. A length whose table stops short of 1 uA drops out of the search with a note, and a unit below the kit's smallest device would be clamped to 0.42/0.5 um with a note. dac8_cells.md gives the headroom at every corner.

## Budgets

| equation | result | limit |
|---|---|---|
| output capacitance, 19 switch drains and 0.3 pF of wiring | 0.345 pF | |
| switch kick, 16-unit cell, on 2.345 pF | 1.59 LSB (ss_hot) to 2.23 LSB (ff_cold), glitch area 4.87 to 5.93 LSB ns | |
| switch kick, full-scale step, every on-going switch | 25.4 LSB (ss_hot) to 35.5 LSB (ff_cold), glitch area 77.6 to 94.6 LSB ns | |
| charge injected against a full-scale step | 40.3 LSB at ff_cold | |
| C_out,max for 40 ns, 3 ns decoder, 0 ns bias recovery, with that charge | 3.798 pF | |
| load pole | 67.9 MHz, tau 2.35 ns | |
| predicted settling to 0.5 LSB, step and injected charge | 17.97 ns, 16.09 ns without the wiring allowance | 40 ns |
| switch width window at L = 0.6 um | 5.46 um (headroom at ss_hot) to past 13.44 um, the sweep's end (settling 18.5 ns there, 40 ns near 340 um by the slope of its last two widths) | 6.72 um inside |
| sigma_FS with 8 reference units | 0.627 %, 3.4 sigma 2.13 % | 2.47 % left for mismatch |
| bias amplifier output needed | 0.633 V (ss_hot) to 1.033 V (ff_cold) | |
| two-stage amplifier output range at ss_hot, 4/1 um devices at 2 uA | fits with 0.418 V to spare | |
| single-stage NMOS-input amplifier, lowest output at ss_hot | 0.999 V | cannot reach 0.633 V |

The switch is bounded by the settling row and by the headroom check, and no longer by a charge budget. When a cell turns on, the driver pulls the on-going switch's gate from AVDD to AVSS in about 0.1 ns. Until the gate falls to the turn-on point, V_ov above AVSS, the swing couples onto the output through the gate-drain overlap alone, and that charge on the output node (the load and C_out) is the kick, cgdo (AVDD - V_ov) / C. Below the turn-on point the channel forms and the cell current flows, so the rest of the overlap charge and the channel's drain share qd (about 40 % of the channel charge in the kit's charge partition of a saturated device) arrive with the step. The glitch area is all of that charge over the LSB current, (cgdo AVDD + |qd|) / I_LSB, whatever the node's capacitance. The off-going gate rises about six times slower through the driver's weak pull-up while that output's current is already falling, so it leaves no separate kick. Every charge arrives within a fraction of the load pole, so the step's exponential starts from the full scale plus the whole injected charge, and the settling time is tau ln((255 + Q / (C I_LSB R_L)) / 0.5) plus the decoder and bias allotments. The width window takes that time at each sweep width, with every cell's switch scaled from the MSB cell's, against the 40 ns row. It also keeps the headroom check's narrowest width. The earlier bound held half a cell's channel charge to 0.5 LSB. The step bench's kick was about five times the sizer's figure for it, and no MSB switch can meet that bound at ss_hot (review finding T2). The kick itself decays with the load pole and costs the settling row about 0.13 time constants.

`python -m dogleg.measure.kick` holds the model against ngspice on the committed netlists. It runs a one-cell transient with the real switch driver into the specification's loads at every corner, and the step bench at tt, and compares the kick with the model on the schematic's own node (the load and the switch drains, no wiring). tests/test_kick.py runs it at ss_hot and tt and needs each within 20 %. The run of 2026-12-20 printed:

| transient | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| one cell, model / transient (LSB) | 2.226 / 2.231 | 1.864 / 1.943 | 2.606 / 2.575 | 2.225 / 2.182 | 2.227 / 2.284 |
| full-scale step bench, model / transient (LSB) | 34.78 / 33.67 | | | | |

The full-scale budget closes with 8 reference units only while sigma_u stays below about 2.02 %.

The two-stage range in the table uses 4/1 um devices at 2 uA, the design review's check of the topology. The sized bias below checks its own devices.

## Bias

The regulated bias is sized in `dogleg size` after the budgets, in dogleg/sizing/bias.py, and sizing.json holds the result under `bias` with each equation under its name. The figures below were printed by `make dac8` on 2026-12-20.

| equation | result | limit |
|---|---|---|
| branch currents, one unit a finger: generator 2, replica 4, tail 2, output 4 | 12 uA over I_REF | 24 uA allotted to the bias |
| replica drop, fingers of 0.42 um sharing a unit's current, V_SG inside every corner's drain window with 10 mV to spare, nearest the ss_hot centre | two fingers of 0.42/1 um a unit, V_SG 1.041 V at ss_hot (window 1.022 to 1.064 V) | |
| amplifier offset, input pair, diode loads and the output stage's current error referred to the input | input 0.84/4 um a side, drawn as two fingers of 0.42 um, loads 0.42/4 um, sinks 0.42/4 um, sigma 10.3 mV (8.42 mV first stage, 5.94 mV second) | 12.9 mV, half of 0.2 % at 3.4 sigma |
| amplifier gain, output copying the load at four times its current | 35.8 at ss_hot, 58.3 at tt | 33.9 |
| output range of the sized sink and output, 0.1 V margin | 0.049 V to spare at ss_hot | |
| compensation on the amplifier output for 60 degrees with the stage-1 and reference drain poles, the drawn bias's wiring on each node and the reference cascode's follower gain of 0.8 | 213 fF needed at ff_cold, 18 PMOS fingers of 2/2 um | |
| area of the device rows alone, one row of shared-diffusion fingers a group | 304.4 um2 | 5000 um2 allotted to the bias and its decoupling |
| link, resistance at VBP against 0.2 of the reference bank's 1/gm | 0.84/0.5 um NMOS, 9.44 kOhm at fs | 12.0 kOhm at fs |
| VBP decap, charge of one 16-unit cell's switching in 20 ns scaled to full scale, held to 0.1 LSB | 0.031 pF needed at ff_cold, one 4/4 um finger (0.043 pF) | |
| VCP decap, the same with the unit's gds/ID as the line's weight | 0.019 pF needed at ff_cold, one 4/4 um finger (0.043 pF) | |

A drain difference dV between the reference bank and the array moves full scale by dV times the unit's gds/ID (0.023 per volt at tt from the tables for the 5.35 um unit). Half of the amplifier's 0.2 % share goes to its offset at 3.4 sigma and half to its finite gain over a swing of half the lowest supply. The offset adds the input pair (pair constant sqrt(2) times the kit's 8.2 mV um), the loads referred by gm_load/gm_in, and the relative error between the output device and its sink over gm_in/2. Among the candidates within that bound the sizer takes the least area that also meets the gain and the output range. The candidates keep the input pair and the sinks at 4 um or longer and the loads at 2 um or longer, because shorter devices made most points of the whole converter's code sweep fall back to gmin stepping (dc convergence of the bias and the static benches). The input pair's width must split into an even number of fingers of the tables' 0.42 um, because the layout draws the pair in common centroid (the document dac8 bias layout). The netlist keeps one device a side: with two 0.42 um devices a side the static bench fell back to gmin stepping at all 256 codes at ff_cold and took 181 s for the corner, against 91 s with one device a side (`signoff sim signoff/dac8.toml static --schematic --corner ff_cold`, 2026-12-21). The compensation and decap fingers come from each finger's cgg in an ngspice operating point at each corner. The compensation's pole model adds to each loop node the wiring that the extraction of the first drawn bias found there (13 fF on the stage-1 output, 25 fF on the reference drain with the two reference rows, 23 fF on the amplifier output), and scales the loop by the reference cascode's follower gain, 0.8 with its body effect. With neither, the sizer asked for 14 fingers and the extracted loop kept 57 degrees at ff_cold.

The generator mirrors VBP straight into the NBIAS diode. The earlier generator took its cascode gate from VCP, which is set by a sink on NBIAS, so the bias held a second state with no current and needed a start-up path. With VBP alone behind NBIAS a collapsed reference pulls IREF and VBP low and turns the generator on, so the start-up path is left out (the bias_startup entry). benches/dac8_bias_restart.sp starts the bias from that state and benches/dac8_bias.sp from a supply ramp at every corner (dac8 on the schematic, Bias bench).

## Other specifications

The sizer takes the design's corners, their names included, from the specification. The unit is sized at the tt corner at the nominal AVDD, and each corner reads the characterised device table of the same process and temperature. Where an equation needs one corner, it finds it from the figures: the switch width window is judged at the corner that leaves the switch the least V_SG after the source, the cascode and the margins, and the single-stage amplifier study at the corner that needs the lowest cascode gate. For dac8 both are ss_hot. The settling equation counts time constants as ln((2^bits - 1) / accuracy), and the switch charge bound is the specification's charge limit times the LSB charge on the load.

The unit search starts at the narrowest device and widens the unit in steps of 0.42 um, up to 4.2 um, until the cell's stack fits at every corner. The cascode and the switch keep one finger of the unit's width per unit. The tables hold the 0.42 um device, so a wider unit is read at the same current density, and the window of exact candidates moves along the length grid until it holds the first accepted length. A length whose overdrive lies outside the mismatch fit's range (0.2 to 1.2 V) is not accepted, because the fit says nothing there. The exact candidates servo the drain terminal's current. At high overdrive the impact-ionisation current to the body parts the terminal current from the channel's id by about 1e-4, which the earlier check on id refused.

Two specifications other than dac8's are kept as test cases and built by the tests. The figures below were written by `dogleg build` on each of them in the pytest run of 2026-12-20 (tests/test_spec_designs.py), and the bias row by `dogleg size` on 2026-12-21, after the compensation's pole model took in the layout's wiring and the follower gain.

| | dac_half | dac_double |
|---|---|---|
| specification | 0.5 uA into 1.5 kOhm and 2.5 pF, corners typical, slow_hot and fast_cold | 2 uA into 600 Ohm and 3 pF, dac8's five corners |
| unit | 0.42/7.55 um at Vov 0.751 V, sigma_u 1.736 % | 0.84/3.69 um at Vov 0.761 V, sigma_u 1.730 %, after 0.42 um was refused at ss_hot (stack 0.344 V over AVDD) |
| cascode and switch | 6.72/0.6 um each, 16 fingers | 13.44/0.6 um each, 16 fingers |
| least headroom margin | 0.340 V (slow_hot) | 0.163 V (ss_hot) |
| predicted settling, injected charge included | 30.27 ns | 16.00 ns |
| switch kick, 16-unit cell and full-scale step | 1.81 to 2.49 LSB and 28.9 to 39.7 LSB | 1.83 to 2.57 LSB and 29.1 to 40.9 LSB |
| bias | 8 reference units, 6 uA of branches, 17 compensation fingers | 8 reference units, 24 uA of branches, 43 compensation fingers |
| dac8_block and dac8_steer | 32.23 x 3.98 um and 29.07 x 3.03 um | 16.79 x 5.66 um and 29.07 x 3.87 um |

Both sigma targets are 1.796 %, as dac8's, because the DNL and INL budgets are the same. Every budget that the sizer checks is met for both. The figures of the unit, cascode and switch of both designs are held by the tests against a hand calculation from the same equations (the mismatch fit, the square law with the kit's constant, and the output-resistance bound).

## Studies

The NMOS alternative, sized by the same search with the NMOS table and fit, needs 2.310 um2 a unit and 591.4 um2 for 256 units, against 2.247 um2 and 575.2 um2 for the PMOS. The PMOS is kept.

`dogleg size --slides-example` reruns the unit source of Przyborowski (Development of general purpose low-power small-area 10 bit CMOS DAC, Circuit Design, 9 bit Current Sources Array I and II) with the SKY130 fit and prints it beside the slides' numbers. Their 0.5/40 um unit (W/L 1/80 at Vov 637 mV, 100 nA) carries 82 nA on SKY130's 5 V PMOS at that overdrive and needs 709 mV for 100 nA. Its sigma_u by the SKY130 fit is 0.82 %, against 1.05 % by the slides' own constants. The two do not match because the process, the mismatch constants and the bound differ. dogleg's own 9-bit bound (0.487 %) needs about 80 um2 for 100 nA, a 1.30/61.8 um device, which is past the 20 um length of the tables, so dogleg finds no 9-bit unit at W = 0.42 um.
