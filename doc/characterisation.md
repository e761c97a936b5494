# Device characterisation

Every size that dogleg draws comes from data that it measures on the kit's two 5 V devices, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__nfet_g5v0d10v5, with ngspice and the models of libs.tech/combined/sky130.lib.spice. `make characterise` writes the tables under data/characterisation/, each with the command that made it in its first line. The sizer reads them, and `make check` holds a short run against them.

## Device tables

`dogleg characterise --tables` sweeps single devices at the five corners of the specification (process, AVDD and temperature as locked), at W = 0.42 um (the width of every dac8 finger) and W = 4 um, over 15 lengths from 0.5 um to 20 um. The overdrive Vov = |V_GS| - |Vth| runs from -0.2 V to 1.5 V in 25 mV steps, with |V_DS| = max(Vov + 0.3 V, 1 V) and Vth taken from the device's own operating point. The source and body sit on the rail. Each row holds ID, ID/(W/L), gm, gm/ID, gds, gm/gds, Vth and vdsat.

| file | contents |
|---|---|
| pfet_g5v0d10v5_CORNER.csv, nfet_g5v0d10v5_CORNER.csv | 2,070 rows each, one file a device and corner |
| mismatch_pfet_g5v0d10v5.csv, mismatch_nfet_g5v0d10v5.csv | pair sigma at 42 points each |
| mismatch_fit.csv | fitted pair constants for each overdrive, with residuals |

At tt, a 0.42/4.5 um PMOS at Vov = 0.8 V carries 0.985 uA with a gm/ID of 2.30 per volt and gm/gds of 82. The NMOS of the same size carries 2.49 uA at gm/ID 2.37 per volt.

The kit's sf section gives these devices a fast NMOS and a slow PMOS. At |V_GS| = 1.8 V a 4/0.5 um NMOS carries 471 uA at sf, 399 uA at tt and 330 uA at fs, and the PMOS 94, 119 and 147 uA. The tables keep the kit's section names, so a reader who takes sf as slow N and fast P must swap them.

## Mismatch

`dogleg characterise --mismatch` runs a 200-pair Monte Carlo for each point of a grid of seven areas from 0.21 um2 to 50 um2 and six overdrives from 0.2 V to 1.2 V, at tt with the kit's mismatch models (tt_mm), 27 C and 3.3 V. Every grid point is checked against the kit's model bins before it is simulated. Small areas are drawn at W = 0.42 um and larger ones square. Every pair is two separate instances in one deck, because a multiplier shares one draw. Each point has a fixed seed derived from the base seed 2009, set with `.option seed` in the deck, because ngspice's rndseed alone did not repeat the kit's draws.

The fit follows the saturation expression of Przyborowski (Development of general purpose low-power small-area 10 bit CMOS DAC, DAC Architecture Overview, M-2M mismatch considerations) on pair differences:

    sigma(dI/I)^2 = (A_beta^2 + (2 A_vt / Vov)^2) / (W L)

A_beta is one value for each device, bounded below by zero and fitted with one A_vt over the whole grid. It is then held while A_vt is refitted at each overdrive. One device has sigma(I)/I = sigma(dI/I) / sqrt(2).

| Vov (V) | PMOS A_vt (mV um) | NMOS A_vt (mV um) |
|---|---|---|
| 0.2 | 15.04 | 9.51 |
| 0.4 | 16.17 | 10.43 |
| 0.6 | 16.44 | 10.69 |
| 0.8 | 15.95 | 10.29 |
| 1.0 | 16.17 | 10.19 |
| 1.2 | 15.32 | 9.82 |
| A_beta (% um) | 0.885 | 0.362 |

The kit carries threshold mismatch only, yet A_beta is not zero. On a 7.07 um square PMOS the slope of ln(ID) against an instance's threshold shift was 2.10 per volt where gm/ID is 1.84 per volt (Vov = 1.0 V), so the current moves by more than gm/ID predicts, by a nearly constant amount, and the fit reports that as A_beta. The residuals reach 18 % for the PMOS and 29 % for the NMOS. The largest is the 0.42/0.5 um device at high overdrive, whose gm/ID falls to 0.65 of 2/Vov, which an expression in W L alone cannot follow. The fitted pair constants divided by sqrt(2) at 0.2 V give 10.6 mV um for the PMOS and 6.7 mV um for the NMOS, against the kit's 12 and 8.2 mV um per device. The gap is the gm/ID below 2/Vov at that overdrive (tests/test_characterise_fit.py::test_fitted_constants_against_the_kit).

## Unit check

`dogleg characterise --unit-check` compares dogleg's predicted sigma(I)/I of the dac8 unit, from the fit for one device at the unit's size and overdrive in build/dac8/sizing.json, with a 200-sample Monte Carlo of 200 separate unit instances at the unit's V_SG and V_SD = 1.0 V (tt_mm, seed 2009). The two must agree within 25 %. The NMOS line is a study at the same W/L and 1 uA and gates nothing.

| device | W/L (um) | Vov (V) | predicted | measured | samples | seed | ratio |
|---|---|---|---|---|---|---|---|
| PMOS unit | 0.42/5.35 | 0.893 | 1.747 % | 1.821 % | 200 | 2009 | 0.959 |
| NMOS study | 0.42/5.35 | 0.545 | 1.846 % | 1.898 % | 200 | 2009 | 0.973 |

The figures were printed by `dogleg characterise --ci --unit-check` in the clean-clone `.ci/run` of 2026-12-20. The unit of the previous sizing, 0.42/4.75 um, gave 1.972 % predicted against 2.059 % measured. The measured 1.821 % of the present unit lies 1.4 % over the 1.796 % that the DNL bound asks for, where the square law's 1.794 % meets it.

## Runs

`make characterise` took 2 min 12 s on 8 cores on 2026-12-19, of which the tables took 29 s. Two runs gave the same files byte for byte. Each ngspice run has its own folder under build/characterise/, one thread, and prints a progress line when it ends. A failed run stops the command with the path of its log, and the tables are renamed into place only when every run has succeeded.

`make check` runs `dogleg characterise --ci --unit-check`. The short run sweeps both devices at tt at L = 0.5 um and 4.5 um, and every value must lie within 1e-3 of the committed table. A 20-pair Monte Carlo at 1.3 um2 and Vov = 0.8 V must lie within 55 % of the committed 200-pair sigma, which is 3.2 standard deviations of the ratio of the two sample sigmas. It reuses the committed seeds, so it detects a change of models or simulator rather than giving an independent sample.
