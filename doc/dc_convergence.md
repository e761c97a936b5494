# dc convergence of the bias and the static benches

The static and weights benches are dc sweeps of the whole converter, and signoff runs every deck with `set ngbehavior=hsa`, the kit's setting. In that mode ngspice 45 does not start a dc sweep point from the previous one. Its dc transfer-curve analysis, read in a public copy of ngspice's source, calls the full operating-point routine with junction initial values at every point when the HSPICE compatibility flag is set, and falls back to gmin stepping, source stepping and a transient operating point when plain Newton fails within itl1 (100) iterations. Every point of a dc sweep is therefore a cold start, and a fallback costs the 100 failed iterations and the stepping after them. The runs below were made on the schematic netlists on 2026-12-20, one ngspice thread each, with the kit models of signoff's header for each corner. A fallback is counted from the notes ngspice writes to its log.

## What was run

| run | result |
|---|---|
| first bias alone, AVDD 2.97 to 3.02 V in 5 mV steps at ss_hot, 8 uA sunk from IREF | 10 of 11 points fell back in hsa mode, 1764 iterations; without a compatibility mode 1 of 11 (the first point), 348 iterations |
| a single diode-connected unit swept the same way | no fallback; 55 iterations in hsa mode against 29 without, so every hsa point restarts |
| first bias with its amplifier replaced by a linear gain of 1000 | no fallback; with 1e5, 3 of 11 |
| first bias with itl1 = 500, reltol 1e-2, vntol 1e-4 or abstol 1e-9 | 10 of 11 each, so the points do not converge within any count rather than missing a tolerance |
| whole converter with VBP and VCP from ideal sources, AVDD swept at code 0 and at code 255 (ss_hot) | 11 of 11 at code 0, none at code 255 |
| decoder alone, and the array alone with its select lines from sources, at code 0 (ss_hot) | no fallback in either; the two connected fell back at 11 of 11 |
| array alone at tt with 6, 8, 10 and 12 MSB cells on into 1 kOhm | fell back with 6, 8 and 12 cells, not with 10; with IOUTP held by a source, none |
| the switch driver redrawn as a plain inverter pair, codes 0 to 31 with an ideal bias | none of 32 at ss_hot, where the cross-coupled driver fell back at all of codes 0 to 15, but 18 of 32 at tt against 8, so the driver was kept |
| the same bias sweep written with bounds 2.9450 and 2.945 | 3 and 6 of 11: the count follows the last bit of the swept value |
| bias sweeps of 11 points at each corner (tt, ss_hot, ff_cold, sf, fs) | first bias 10, 10, 6, 9, 7; generator fed from VBP alone, no start-up path, diode-loaded first stage 1, 0, 0, 0, 1; the same with the start-up path 2, 5, 4, 2, 4; with the mirror-loaded first stage 9, 3, 0, 8, 11 |
| whole converter, codes 0 to 31 at tt | first bias 32 of 32 (5814 iterations); generator fed from VBP alone with the first amplifier's sizes and diode loads 5 of 32 (1881); equation sizes with input pair and sinks at 0.6 to 1 um 32 of 32 (10682); the committed sizes (input pair and sinks 4 um, loads 4 um) 1 of 32 (1282) |
| whole converter, codes 0 to 31, the committed sizes at ss_hot and fs | 12 and 1 of 32 |
| whole converter with the first bias and itl1 = 400, codes 0 to 31 at tt | 9 of 32 against 32, with 8456 iterations against 5814 |
| whole converter as a quasi-static transient at tt, codes held 3 us in 1 us steps, gear order 1 | 776 time points and 13,274 iterations (17 a point), 152 s |
| static bench at tt through `signoff sim`, each unit, cascode and switch finger its own device instance | 201 s, 32 of 256 codes fell back |
| the same with each cell's fingers as one device of W = 6.72 um and nf = 16 | 125 s at tt, but the bias bench's cell current moved by -0.84 % at ss_hot and +2.4 % at fs, because the kit's corner shift of V_th scales with the instance's W, which is the whole cell's with nf |
| the same with each cell's fingers as one 0.42 um device with m = 16 and mult = 16 | 49 s at tt, 33 of 256 codes fell back; the bias bench gives the figures of the separate fingers to the last digit at every corner |

## What was found

Three parts of the first bias made its cold start fail. Its NBIAS generator took its cascode gate from VCP, and VCP is pulled down by a sink on NBIAS, so the bias held a second state with no current. The start-up path that left that state kept a weak pull-up and a switch between VCP and IREF in every solve. The amplifier's mirror-loaded first stage gave a loop gain far above what the full-scale budget needs, so Newton's first steps threw its output to a rail. The generator now mirrors VBP straight into the NBIAS diode, which leaves no state without current (benches/dac8_bias_restart.sp starts from that state and returns to the operating point at every corner), so the start-up path is gone. The first stage has diode loads, and the sizer takes the gain that the full-scale allotment asks for. Alone, the bias then converges at almost every point of every corner's sweep, and the converter's fallbacks at tt fell from 32 to 1 of the first 32 codes.

Shorter amplifier and sink devices brought the fallbacks back (32 of 32 codes with the least-area sizes at 0.6 um), and no rule that follows from the equations separates the sizes that converge from those that do not: a search of 24 candidate sizings in order of area found none without a fallback at every corner. The sizer therefore keeps the input pair and sinks at 4 um or longer and the loads at 2 um or longer, where the measured fallbacks were fewest.

The array and decoder fall back on their own once enough cells are on, with an ideal bias, so the static bench still falls back at some codes and corners. With each finger its own instance, a cold start of the 1,300 device instances cost about 25 to 40 iterations at about 12 ms each even when it converged, so 256 cold starts took over 60 s at any fallback count. The schematic now writes each cell's fingers as one unit device with m, which multiplies its current, and mult, by whose square root the kit divides a device's mismatch, so a cell keeps the corner shift of a 0.42 um finger and the mismatch of its units in parallel. That leaves about 450 instances, and LVS matches each to its drawn fingers. The extracted netlist will hold the fingers apart again. The convergence check and the budgets stay on the pending list where the CI run misses them, with the figures of that run in the schematic results (Run times).
