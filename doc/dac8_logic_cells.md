# dac8 logic cells

The decoder, the LSB delay and the switch drivers of dac8 are built from six logic cells that dogleg draws itself from its templates of the kit's 5 V transistors (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, L = 0.5 um). No kit standard cell is used. dogleg/layout/logic.py draws them, `dogleg layout` writes them into build/dac8/, and their schematics are rendered from dogleg/netlist/templates/logic_*.spice.j2 into netlist/ with the same transistor names and stack order as the decoder's netlist.

| cell | function | nmos / pmos width (um) | width (um) | area (um2) |
|---|---|---|---|---|
| logic_inv | Y = not A | 0.42 / 0.84 | 1.95 | 11.41 |
| logic_inv2 | Y = not A | 0.84 / 1.68 | 1.95 | 11.41 |
| logic_nand2 | Y = not (A and B) | 0.84 / 0.84 | 2.73 | 15.97 |
| logic_nor2 | Y = not (A or B) | 0.42 / 1.68 | 2.73 | 15.97 |
| logic_nor2_driver | Y = not (A or B) | 1.68 / 0.84 | 2.73 | 15.97 |
| logic_aoi21 | Y = not ((A1 and A2) or B) | 0.84 / 1.68 | 3.51 | 20.53 |
| logic_load | three gates on A, sources and drains on the rails | 0.84 / 1.68 each | 3.51 | 20.53 |

`dogleg size` writes the widths into sizing.json (logic), and the netlists and the layout take them from there. They are fixed values of dogleg/netlist/logic.py, not the result of an equation. The figures are those of `dogleg layout` on 2026-12-21. logic_load is the gate load of an LSB delay chain (three gates at the aoi21's widths, as in the lsb_delay netlist). Its three gates share one input pad.

## Row

Every cell is 5.85 um high. From the bottom, the AVSS rail (0.65 um of met1) lies over a ptap row, then come the nmos devices in a 1.68 um slot, the line of gate contacts, the pmos devices in a 1.68 um slot inside the nwell, and the ntap row under the AVDD rail. Wells, implants, hvi and hvntm run the cell's full width, so that they merge with the neighbouring cell's, because hvntm and hvi must otherwise keep 0.7 um apart (hvntm.2, hvi.2a). Each device is one finger, and each input's poly runs straight from the nmos up into the pmos with one contact between the rows. A width over the 1.68 um slot is refused.

Every signal pin sits on vertical tracks 0.39 um apart, half the gate pitch, the first 0.195 um from the cell's left edge. The inputs are met1 pads 0.26 x 0.37 um centred 2.875 um above the cell's bottom edge. Y is a met1 riser from the nmos contacts to the pmos contacts, 0.26 um wide, narrowed to 0.23 um beside the input pads to keep the met1 spacing. Every pin can take a via1 on its own track.

The rules between the 5 V nmos, the nwell and the taps were added to dogleg/layout/rules.py: 0.43 um from nwell to n-diffusion (difftap.18) and to a ptap (difftap.20), 0.37 um from n-diffusion to a ptap (difftap.15b), and 0.76 um from a ptap to p-diffusion and n-taps in an nwell, which Magic's deck holds as one rule (difftap.20 with difftap.17 and difftap.19). Magic's deck asks 0.34 um from nwell to n-diffusion, and the KLayout deck does not check it.

## Abutment

logic_row places the six gate cells side by side and then mirrored (MY), twelve cells abutting, 31.20 x 5.85 um, with every pin a port of its own. It checks in signoff's DRC and LVS that the cells abut cleanly. The joins that it contains are a plain cell beside a plain cell, a plain aoi21 beside a mirrored inverter, and a mirrored cell beside a mirrored cell. Other pairs have the same edges but were not drawn. Rows stacked on top of each other are not handled yet, because the rails do not sit on the cell's top and bottom edges.

## Checks

In `signoff run signoff/dac8.toml --only drc,lvs,pex` on 2026-12-21 all seven cells passed DRC (KLayout and Magic), LVS and extraction.

| cell | LVS devices and ports | extracted wiring |
|---|---|---|
| logic_inv | 2 and 4 | 2.18 fF |
| logic_inv2 | 2 and 4 | 2.09 fF |
| logic_nand2 | 4 and 5 | 3.28 fF |
| logic_nor2 | 4 and 5 | 3.29 fF |
| logic_nor2_driver | 4 and 5 | 3.11 fF |
| logic_aoi21 | 6 and 6 | 4.42 fF |
| logic_row | 44 and 36 | 34.5 fF |

tests/test_logic_cells.py drives every cell through its truth table in one ngspice deck at tt and 3.3 V on the schematic netlists, and holds each output within 10 % of the right rail. Every high read 3.300 V and every low 0.000 V. The same deck run once on the extracted netlists gave the same levels. The tests also check the row height, the pins on their tracks with room for a via1, the merged wells, implants and rails in logic_row, and that a garbled, missing or oversized width is refused with nothing written.

The decoder, the LSB delay and the switch drivers are placed from these cells in the logic band below.

# dac8 logic band

The decoder, the LSB delay and the 19 switch drivers sit in a band under the steering bank, and every driver stands under its own steering cell's slot. dogleg/layout/logic_band.py draws them from sizing.json, and `dogleg layout` writes them into build/dac8/ with the other cells. Rows are stacked mirrored, so that two rows share either their nwell and AVDD rail or their ptap and AVSS rail, and the wells, implants, npc and rails of every row are drawn across the whole row, so that cells placed apart still share them. Signals leave each pin through a via1 on its own track, run on met2 across the rows and on met3 along them. The figures in this part are those of `dogleg layout` and `signoff run signoff/dac8.toml --only drc,lvs,pex,rebuilt -v` on 2026-12-21.

| cell | size (um) | contents | LVS devices and ports | extracted wiring |
|---|---|---|---|---|
| switch_driver | 5.855 x 11.70 | one driver in one slot | 12 and 5 | 15.6 fF |
| dac8_drivers | 111.275 x 17.045 | the 19 drivers and the channel of the LSB lines | 228 and 59 | 312.2 fF |
| decoder_row_column | 114.375 x 8.065 | one row, with met3 tracks below it | 152 and 21 | 224.7 fF |
| lsb_delay | 52.865 x 5.85 | one row | 72 and 10 | 73.7 fF |
| dac8_logic | 167.24 x 25.11 | the drivers over the decoder and LSB delay row | 452 and 48 | 624.9 fF |

Every cell passes DRC (KLayout and Magic), LVS and extraction in `signoff run`. The band was also drawn once for the test sizing whose LSB block stands at the bank's right end (tests/cases/layout/order_corner.json, a 5.505 um slot) and passed DRC and LVS there.

## Switch driver

A driver fills one slot of the steering bank. Its lower row holds the two inverters over AVSS, the delay inverter on the left and the input inverter mirrored on the right. The upper row is mirrored and shares the lower row's nwell and AVDD rail. It holds the two nor2 cells back to back on the slot's axis, the SWP gate's on the left, so that the outputs leave the top edge at exactly the lines of dac8_steer, 0.27 um each side of the axis. SEL enters at the bottom edge, under the decoder's inverter. The cross-coupled outputs take a met3 track each, and SWP and SWN carry 3.39 and 3.49 fF of wiring in dac8_drivers, 3 % apart. A met2 strap joins the two AVSS rails, because the rows otherwise meet only through the substrate.

A slot narrower than two nor2 cells (5.46 um) cannot hold a driver. dogleg then draws the rest and names the logic band's cells as not drawn in its output and in layout.json. tests/cases/spec/dac_double.toml (a 4.195 um slot) is such a specification.

## Driver bank

dac8_drivers places a driver in the slot of every MSB cell, the LSB group of 8 units in the LSB slot and the other three LSB drivers in three more slots beyond it, outside the array's width. Over the drivers a channel of eight met3 tracks brings the LSB drivers' lines to the LSB slot's lines, and the MSB lines run straight up through it. The LSB lines are therefore longer, from 3.8 fF for the 8-unit group to 6.7 fF for the 1-unit group, whose switch gates are smaller. Each SW pin lies on the x of the matching pin at dac8_array's bottom edge, from the grid's left edge, which tests/test_layout_logic_band.py checks.

## Decoder and LSB delay

The decoder row stands under the drivers, mirrored so that its AVSS rail is the drivers' own. Under each MSB driver sit the select's inverter and its aoi21, so that SEL runs straight up into the driver. The row and column line drivers stand beyond the last MSB slot, at the end away from the LSB slots. Every net with more than one pin takes a met3 track, packed by the left-edge method on heights that keep each via2 clear of the via1s on the next pin track. Eight tracks are needed, so the row's lowest tracks lie under the row, and the D7 to D4 ports leave at the bottom edge. Inputs tied to a rail (R0, C4, R4) reach it through a met2 stub.

The LSB delay row continues the decoder row under the LSB drivers. Its last aoi21 and inverter of each chain stand under their driver as in the decoder, and the first two inverters and the gate load of each chain stand beyond, the outermost slot's chain nearest. dac8_logic ties the row's AVDD rail to the drivers' through a met2 strap in every slot.

## Extracted timing

`python -m dogleg.measure.logic --extracted build/extracted` reruns the logic check on the netlists that `signoff extract signoff/dac8.toml decoder_row_column lsb_delay switch_driver` writes: every code at tt, ss_hot and ff_cold, and the timing and driver benches at the same corners with the schematic's switch load. It holds the worst delay to the SEL lines and the worst delay to the switch gates against the 3 ns decoder allotment, and `make check` runs it. The figures below are those of that run on 2026-12-21 beside the schematic's, the worst over the five edges (63 to 64, 64 to 63, 63 to 31, 31 to 32, 32 to 31).

| corner | figure | schematic | extracted |
|---|---|---|---|
| tt | decoder delay to SEL (ns) | 0.478 | 1.006 |
| | delay to the switch gates (ns) | 1.112 | 1.934 |
| | LSB delay (ns) | 0.492 | 0.863 |
| | LSB skew (ns) | 0.096 | -0.295 |
| | driver fall and rise delay (ns) | 0.266, 0.618 | 0.438, 0.915 |
| | gate crossing, limit 0.460 V | 0.030 V | 0.031 V |
| ss_hot | decoder delay to SEL (ns) | 0.680 | 1.492 |
| | delay to the switch gates (ns) | 1.642 | 2.891 |
| | LSB delay (ns) | 0.717 | 1.279 |
| | LSB skew (ns) | 0.140 | -0.434 |
| | driver fall and rise delay (ns) | 0.393, 0.920 | 0.656, 1.375 |
| | gate crossing, limit 0.220 V | 0.031 V | 0.032 V |
| ff_cold | decoder delay to SEL (ns) | 0.366 | 0.752 |
| | delay to the switch gates (ns) | 0.807 | 1.386 |
| | LSB delay (ns) | 0.363 | 0.626 |
| | LSB skew (ns) | 0.065 | -0.205 |
| | driver fall and rise delay (ns) | 0.197, 0.442 | 0.319, 0.651 |
| | gate crossing, limit 0.686 V | 0.034 V | 0.036 V |

All 256 codes gave the right levels at the three corners, and no steady select line moved by more than 0.03 V. The extracted delays are about twice the schematic's. The schematic netlists give the devices no junction areas, and the extraction adds them with the wiring, most of it on the row and column lines, which run about 100 um along the decoder row and carry 21 to 30 fF each. The decoder now lags the LSB delay chain, which was matched to it on the schematic, by up to 0.43 ns. The delay to the switch gates, 2.891 ns at ss_hot, leaves 0.11 ns of the 3 ns allotment, and the wiring from the drivers into the steering bank, which neither extraction holds, will take part of that.

## Floorplan

The band's top edge meets dac8_array's bottom edge in the top cell, so each SW line runs on in met2. The reference bank no longer stands below the bank: it is drawn in the row above the grid, inside the dummy ring (the document dac8 source array, Reference bank), so dac8_array keeps no room for the band and the band stands under it.
