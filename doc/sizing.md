# dac8 sizing

`dogleg size designs/dac8.toml` reads the converter specification, the committed device tables and the mismatch fit (characterisation.md), and writes build/dac8/sizing.json with every equation's inputs and result. It prints one line for each equation. The specification is checked against the locked limits in signoff/dac8.limits.toml before anything is sized, and a key that is missing, unknown, out of range or different from the lock stops the run with the key named. The figures below were printed by `make dac8` on 2026-12-19.

## Unit source, cascode and switch

| equation | result |
|---|---|
| DNL bound, 0.44 LSB at 4 sigma over a 31-unit carry | sigma_u <= 1.976 % |
| INL-yield bound, 0.9 LSB at 0.5 % per sample, 255 units | sigma_u <= 3.256 % |
| unit search at W = 0.42 um, 1 uA | 0.42/4.75 um at Vov 0.833 V, sigma_u 1.972 % |
| cascode length, twice 325 MOhm per unit at tt | 0.6 um, 1489 MOhm per unit |
| switch | 6.72/0.6 um, 16 fingers |

The unit search accepts a length when the fit's A_term for one device, (A_beta^2 + (2 A_vt / Vov)^2) / 2 with pair constants in metres, is at most sigma_target^2 W L, and takes the first accepted length on a 0.01 um grid. A length whose table stops short of 1 uA drops out of the search with a note, and a unit below the kit's smallest device would be clamped to 0.42/0.5 um with a note. dac8_cells.md gives the headroom at every corner.

## Budgets

| equation | result | limit |
|---|---|---|
| switch channel charge, 16 uA cell, worst corner ss_hot | 1.722 fC, half of it 0.861 fC (0.43 LSB) | half below 1 fC |
| switch charge, LSB cells of 8, 4, 2 and 1 uA | half 0.431, 0.215, 0.108 and 0.054 fC | half below 1 fC |
| switch width window at L = 0.6 um | 3.78 um (headroom at ss_hot) to 11.34 um (charge) | 6.72 um inside |
| output capacitance, 19 switch drains and 0.3 pF of wiring | 0.345 pF | |
| C_out,max for 40 ns, 3 ns decoder, 0 ns bias recovery | 3.935 pF | |
| load pole | 67.9 MHz, tau 2.35 ns | |
| predicted settling to 0.5 LSB | 17.6 ns | 40 ns |
| sigma_FS with 8 reference units | 0.708 %, 3.4 sigma 2.41 % | 2.47 % left for mismatch |
| bias amplifier output needed | 0.671 V (ss_hot) to 1.054 V (ff_cold) | |
| two-stage amplifier output range at ss_hot | 0.215 V to 2.688 V | fits with 0.456 V to spare |
| single-stage NMOS-input amplifier, lowest output at ss_hot | 1.024 V | cannot reach 0.671 V |

The channel charge is the intrinsic gate capacitance cgg times (V_SG - |Vth|) at the switch's operating point, which is the saturated channel charge, about two thirds of W L Cox (V_SG - |Vth|). The charge outputs of the same operating point (|qd + qs| = 1.827 fC at ss_hot) agree with it. Zhang's expression for the channel charge (High-speed high-resolution low-power self-calibrated digital-to-analog converters, section 3.3.1) uses the full W L Cox (V_GS - Vt), which is 2.49 fC here. By that reading half the charge is 1.25 fC, the bound fails, and the width window closes. The sizer keeps the saturated charge, because the on-switch is saturated. The full-scale budget closes with 8 reference units only while sigma_u stays below about 2.02 %.

The bias amplifier's output sizes (4/1 um devices at 2 uA) are the sizer's assumption until the bias is designed.

## Studies

The NMOS alternative, sized by the same search with the NMOS table and fit, is 0.42/5.01 um at Vov 0.525 V for sigma_u 1.974 %, 2.104 um2 a unit and 538.7 um2 for 256 units, against 1.995 um2 and 510.7 um2 for the PMOS. The PMOS is kept.

`dogleg size --slides-example` reruns the unit source of Przyborowski (Development of general purpose low-power small-area 10 bit CMOS DAC, Circuit Design, 9 bit Current Sources Array I and II) with the SKY130 fit and prints it beside the slides' numbers. Their 0.5/40 um unit (W/L 1/80 at Vov 637 mV, 100 nA) carries 82 nA on SKY130's 5 V PMOS at that overdrive and needs 709 mV for 100 nA. Its sigma_u by the SKY130 fit is 0.82 %, against 1.05 % by the slides' own constants. The two do not match because the process, the mismatch constants and the bound differ. dogleg's own 9-bit bound (0.487 %) needs about 80 um2 for 100 nA, a 1.30/61.8 um device, which is past the 20 um length of the tables, so dogleg finds no 9-bit unit at W = 0.42 um.
