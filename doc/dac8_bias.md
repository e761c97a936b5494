# dac8 bias layout

bias_regulated is drawn by dogleg/layout/bias.py from sizing.json. The layout renders the bias netlist template from the same sizing table and draws each of its device groups, so a change in the sizer's sizes or finger counts reaches the netlist and the layout alike. The reference bank is not part of the cell. Its 8 units stand in the source array, in the row above the grid (the document dac8 source array, Reference bank), and their drain arrives at the REFDRAIN port.

| port | side | net |
|---|---|---|
| AVDD | top, met2 | supply, the ntap rows and every PMOS source |
| AVSS | bottom, met2 | the guard ring and every NMOS source |
| IREF | top, met2 | the reference current and the reference bank's gates |
| REFDRAIN | top, met2 | the reference bank's drain, the reference cascodes' source and the amplifier's inverting input |
| VBP | top, met2 | the source gates of the array, behind the link |
| VCP | top, met2 | the cascode gates of the array |

## Floorplan

The NMOS devices stand in two rows inside a ptap guard ring on AVSS, contacted and strapped on li1 and met1 all round. The lower row holds the NBIAS diode, the tail and the output sinks on one diffusion with their gate strap shared, then the link. The upper row holds the replica's sinks and the input pair. Each side of the pair is one 0.84 um device in the netlist, and the layout draws it as two fingers of 0.42 um, so the pair is one diffusion of fingers A B B A (REFDRAIN, REPDRAIN, REPDRAIN, REFDRAIN) that share TAIL, with the drains at the ends and one dummy finger beyond each end, so both sides have the same gate centroid and every finger has the same neighbours. The dummies have drain, gate and source on the end drain, so LVS drops them.

The PMOS devices stand in one nwell over the ring, with full-width ntap rows strapped on met1 at its bottom and top edges. Its three rows hold the diode loads and the output stage with the generator; the reference cascodes, the replica's cascodes, switches and drop devices; and the VBP decap, the compensation fingers and the VCP decap. Short li1 stubs take each diffusion column and gate strap to met1 tracks in the gaps between rows, and met2 lines join the tracks from row to row and take AVDD and AVSS to their ties. Diodes are closed in li1 inside their device. The bias has no start-up devices to draw. Its generator feeds NBIAS from VBP alone, so it holds no state without current, and the sizer sets none (sizing.json, bias_startup); the restart bench below checks the recovery.

| figure | value |
|---|---|
| size | 54.09 x 21.625 um, 1169.7 um2 |
| devices | 67 in LVS after 2 dummies are dropped and the pair's fingers merged, the netlist's 67 |
| extracted wiring | 208.1 fF, 2046 resistors in the rc extraction |
| wiring on the loop's nodes | AMPOUT 26.7 fF, STAGE1 13.3 fF, MIRROR 12.2 fF, REFDRAIN 9.8 fF, TAIL 5.0 fF, NBIAS 20.3 fF |

The figures are from `signoff run --only drc,lvs,pex` on 2026-12-21, which passed DRC (KLayout and Magic), LVS and extraction. signoff/dac8.toml extracts the cell with parasitics = "rc". The node figures are the extracted capacitors summed over each net's pieces.

## Area

The sizer estimates the area of the bias's device rows alone (sizing.json, bias_area): one row of shared-diffusion fingers a device group, its width from the periphery rules' contact and gate spaces and its height the finger, its gate contacts and one diffusion space. That gives 304.4 um2, 114 um2 of it the compensation fingers. The drawn cell is 3.8 times as large. The estimate leaves out the guard ring, the two ntap rows and the nwell's enclosure and spacing to the ring, which the 5 V rules make wide (0.33 um of nwell beyond p diffusion and ntap, 0.76 um from p diffusion in the nwell to a ptap), and every row gap holds the met1 tracks that join the device columns (0.26 um wide on a 0.4 um pitch). The row of decaps and compensation fingers sets the width, so the other rows are a half to three quarters full. The architecture allots 5000 um2 to the bias and its decoupling, and the drawn cell takes 23 % of it.

## Bias bench on the extraction

`signoff sim signoff/dac8.toml bias`, `bias_restart` and `bias_loop` run the benches of dac8 on the schematic (Bias bench, Bias loop) on the rc extraction of bias_regulated, with the reference bank as two extracted dac8_reference_row cells beside it. The reference bank's long drain line through the top level is not drawn yet, so it is not in these figures. `make check` runs all three on the schematic and on the extraction. The figures are those of the runs of 2026-12-21 on the sizing with 18 compensation fingers, the extraction first and the schematic in parentheses. The schematic has one 0.84 um device a side in the pair where the extraction has two 0.42 um fingers.

| corner | amplifier output (V) | reference minus array drain (mV) | cell current error (%) | array source V_SD (V) | bias current over I_REF (uA) |
|---|---|---|---|---|---|
| tt | 0.795 (0.797) | 6.55 (5.35) | 0.009 (0.014) | 1.124 (1.123) | 12.07 (12.10) |
| ss_hot | 0.624 (0.626) | 4.16 (2.89) | 0.024 (0.021) | 1.039 (1.038) | 11.93 (11.95) |
| ff_cold | 1.054 (1.056) | 6.61 (5.62) | 0.005 (0.013) | 1.166 (1.164) | 12.18 (12.22) |
| sf | 0.556 (0.557) | 9.45 (7.99) | 0.014 (0.018) | 1.220 (1.219) | 11.96 (11.99) |
| fs | 1.039 (1.041) | 5.09 (4.07) | 0.009 (0.013) | 1.027 (1.025) | 12.13 (12.16) |

| corner | dc loop gain (dB) | unity-gain frequency (MHz) | phase margin (degrees) | supply ramp, within 1 % after (us) | restart, VBP within 1 mV after (us) |
|---|---|---|---|---|---|
| tt | 34.6 (34.8) | 5.69 (6.97) | 64.2 (72.1) | 1.00 (0.64) | 0.19 (0.13) |
| ss_hot | 20.9 (21.7) | 3.99 (5.08) | 71.4 (77.2) | 1.00 (0.65) | 0.22 (0.18) |
| ff_cold | 41.5 (41.3) | 7.47 (8.87) | 62.1 (71.0) | 1.00 (0.53) | 0.15 (0.10) |
| sf | 26.3 (26.5) | 5.64 (6.89) | 65.8 (73.7) | 1.00 (0.73) | 0.22 (0.16) |
| fs | 37.5 (37.7) | 5.68 (6.98) | 64.1 (72.0) | 1.00 (0.63) | 0.16 (0.13) |

The extraction moves the operating point by a few millivolts. The drain difference grows by 1.0 to 1.5 mV and stays under 10 mV, and the cell current stays within 0.024 % of 16 units. The loop loses 6 to 9 degrees and about a fifth of its crossover frequency to the wiring. With the 14 compensation fingers that the sizer first chose, from gate capacitance alone, the extracted loop kept 57.2 degrees at ff_cold (59.3 at tt) against the sizer's 60, and adding fingers to the extracted netlist gave 59.6 degrees with two more and 61.8 with four (bias_loop.py on the edited ff_cold netlist). The sizer now adds the extracted wiring of the first layout to its loop nodes (13 fF on STAGE1, 25 fF on REFDRAIN with the two reference rows, 23 fF on AMPOUT) and the reference cascode's follower gain of 0.8 that its pole model had left out. It asks for 18 fingers, and the extracted loop keeps 62.1 to 71.4 degrees.

During the supply ramp the extracted bias follows AVDD more closely than the schematic. At tt, on the sizing with 14 compensation fingers, the cell current lay 0.5 to 1.7 % from its final value over the last 0.4 us of the ramp, where the schematic stays inside 1 % from about 0.64 us, so the extraction's last exit from the 1 % band is the end of the ramp itself (1.00 us). The ramp times of both, here and in the table, were measured with an ideal 8 uA source on IREF and hold for that source alone (dac8 on the schematic, Start-up bench). 10 us after the ramp the current is within 3e-5 % of its operating point at every corner. The restart bench now starts from an operating point with the amplifier output, IREF, VBP and VCP held at AVDD and NBIAS at AVSS, instead of from those values with every other node at 0 V, because in an rc extraction an initial condition reaches a net's other pieces only through that operating point. The cell then carries 0.16 nA at the start (tt). With the earlier start the restart took 0.05 to 0.07 us longer on the schematic, on a sizing with 14 compensation fingers and two 0.42 um devices a side in the pair.
