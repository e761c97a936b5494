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

The sizes are those of dogleg/netlist/logic.py, and the figures those of `dogleg layout` on 2026-12-21.

## Row

Every cell is 5.85 um high. From the bottom, the AVSS rail (0.65 um of met1) lies over a ptap row, then come the nmos devices in a 1.68 um slot, the line of gate contacts, the pmos devices in a 1.68 um slot inside the nwell, and the ntap row under the AVDD rail. Wells, implants, hvi and hvntm run the cell's full width, so that they merge with the neighbouring cell's, because hvntm and hvi must otherwise keep 0.7 um apart (hvntm.2, hvi.2a). Each device is one finger, and each input's poly runs straight from the nmos up into the pmos with one contact between the rows. A width over the 1.68 um slot is refused.

Every signal pin sits on vertical tracks 0.39 um apart, half the gate pitch, the first 0.195 um from the cell's left edge. The inputs are met1 pads 0.26 x 0.37 um centred 2.875 um above the cell's bottom edge. Y is a met1 riser from the nmos contacts to the pmos contacts, 0.26 um wide, narrowed to 0.23 um beside the input pads to keep the met1 spacing. Every pin can take a via1 on its own track.

The rules between the 5 V nmos, the nwell and the taps were added to dogleg/layout/rules.py: 0.43 um from nwell to n-diffusion (difftap.18) and to a ptap (difftap.20), 0.37 um from n-diffusion to a ptap (difftap.15b), and 0.76 um from a ptap to p-diffusion and n-taps in an nwell, which Magic's deck holds as one rule (difftap.20 with difftap.17 and difftap.19). Magic's deck asks 0.34 um from nwell to n-diffusion, and the KLayout deck does not check it.

## Abutment

logic_row places the six cells side by side and then mirrored (MY), twelve cells abutting, 31.20 x 5.85 um, with every pin a port of its own. It checks in signoff's DRC and LVS that the cells abut cleanly. The joins that it contains are a plain cell beside a plain cell, a plain aoi21 beside a mirrored inverter, and a mirrored cell beside a mirrored cell. Other pairs have the same edges but were not drawn. Rows stacked on top of each other are not handled yet, because the rails do not sit on the cell's top and bottom edges.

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

The decoder, the LSB delay and the switch drivers are not placed from these cells yet, and their rows remain in signoff/pending.
