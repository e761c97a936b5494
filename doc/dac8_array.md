# dac8 source array

The 255 unit sources of dac8 sit in a 4 x 4 grid of blocks. Fifteen blocks are the MSB cells' dac8_block, 16 units each with one drain, and the sixteenth is dac8_lsb_block, which holds the 8, 4, 2 and 1 unit groups of the LSB cells and one spare unit drawn as a dummy. The blocks abut, so the grid's pitch is the drawn block, 23.43 um wide and 3.975 um high, and the grid is 93.72 um by 15.9 um.

## Order

dogleg size chooses which select drives which block on the drawn pitch (sizing.json, msb_order). The gradients are taken per um in every direction, 1 % over the grid's longer side, so a gradient along the grid moves its blocks almost six times as much as one across it. The search weighs four linear gradients (0, 45, 90 and 135 degrees) and a quadratic one about the centre, and keeps the order whose worst INL at the MSB steps is least. The LSB block takes the corner (row 0, column 0). The figures are those of `make dac8` on 2026-12-20.

| gradient | INL at the MSB steps (LSB) |
|---|---|
| linear along the grid (0 degrees) | 0.032 |
| linear, 45 degrees | 0.031 |
| linear across the grid (90 degrees) | 0.027 |
| linear, 135 degrees | 0.033 |
| quadratic | 0.036 (worst) |
| raster order, worst gradient | 0.072 |

Row 0 is the bottom row and column 0 the left column. Select k drives the block at row and column:

| select | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| row, column | 2,1 | 1,3 | 1,0 | 1,2 | 2,2 | 0,1 | 2,3 | 2,0 | 0,3 | 1,1 | 3,1 | 3,3 | 3,0 | 0,2 | 3,2 |

## Reference bank

Full scale follows the array's mean unit over the reference bank's, so a gradient that moves the reference bank's units away from the array's mean moves full scale. The sizer weighs four places for the bank's 8 units under the same gradients (sizing.json, reference_place), with 10 um between the grid's edge and the bank for the dummy ring, both tie rings and, below the grid, the steering bank.

| place | worst full-scale error |
|---|---|
| four units centred above the grid and four centred below it | 0.070 % (quadratic) |
| all eight centred below the grid | 0.213 % (linear across the grid) |
| at one end of the grid | 0.735 % (quadratic) |
| four units at each end | 0.735 % (quadratic) |

The bank is split, four units above the grid and four below it beyond the steering bank, on the grid's vertical centre line. The linear gradients cancel, and the quadratic one leaves 0.07 % of the 3 % full-scale window. The steering bank makes the lower gap larger than the upper one, so their centroid sits a few um below the grid's centre, which adds about 0.04 % under a gradient across the grid. The bank's AVDD and VBP ties are drawn in metal, because a 20 um li1 tie carrying 8 uA drops 12 mV and moves full scale by 2.6 % (review finding T3). The bias is not drawn yet, so the bank has no layout in this cell.

## Layout

dogleg/layout/array.py draws two cells from sizing.json, and `make dac8` writes them with the others into build/dac8/. The figures are those of `make dac8` on 2026-12-20.

| cell | size | contents |
|---|---|---|
| dac8_lsb_block | 23.43 x 4.145 um | the LSB cells' 8, 4, 2 and 1 units and the spare, on the block's unit plan |
| dac8_sources | 112.64 x 24.57 um, 2767.6 um2 | the 4 x 4 grid of blocks, a dummy ring, an ntap ring to AVDD and a ptap ring to AVSS |

The LSB block keeps the units of dac8_block, four rows of four fingers, but draws every row as drain, source, drain, source, drain, so that the two end fingers of a row have drains of their own. Rows count from the bottom and fingers from the left.

| group | units | fingers |
|---|---|---|
| DRAINL3 | 8 | fingers 1 and 2 of every row, on their shared middle drain |
| DRAINL2 | 4 | fingers 0 and 3 of rows 1 and 2 |
| DRAINL1 | 2 | fingers 0 and 3 of row 0 |
| DRAINL0 | 1 | finger 0 of row 3 |
| spare | 1 | finger 3 of row 3, drain, gate and source on AVDD |

The spare's gate is cut from the three units below it, which needs 0.47 um of poly space between rows where dac8_block has 0.30 um. Row 3 and its gate head therefore sit 0.17 um higher than in dac8_block, into the well margin that the block above leaves empty, and the three units under the spare take VBP through a poly bridge under row 0. The LSB block still sits on the 3.975 um pitch.

In dac8_sources the blocks are instances of the block cells at their places (XBrow_column), with layout.json recording the order and each block's centre. A ring of dummy units one unit deep surrounds the grid, every dummy with drain, gate and source on AVDD, so that LVS drops them. Each block's drain runs on a met2 track of its own to the bottom edge, where the steering bank will sit, and is labelled there (DRAIN0 to DRAIN14 by select, DRAINL3 to DRAINL0). VBP runs on a met1 bar over each row of blocks between met2 trunks at both ends. AVDD reaches the blocks through a met3 mesh: 2 um straps over every row of block tap straps and along every block column's edge, and 1.5 um straps over the four sides of the ntap ring, tied down through 443 via stacks (via1 and via2 every 1.44 um where the drain and VBP met2 leave room, 12 to 16 a block). AVDD is labelled on the mesh in the middle of the array, so the rc extraction takes its port there.

`signoff run` checks both cells in DRC (KLayout and Magic), LVS and extraction, and extracts dac8_sources with parasitics = "rc". In the run of 2026-12-20 dac8_lsb_block matched 4 devices and 6 ports and dac8_sources 19 devices and 22 ports, after 69 dummies (68 in the ring and the spare) were dropped. The rc extraction of dac8_sources holds 588.8 fF and 61,734 resistors.

## Sources bench

benches/dac8_sources.sp sets VBP with a reference block of 16 units at 16 uA outside the array and an ideal amplifier, holds every drain of the array 1.04 V below AVDD, inside every corner's drain window, and prints each cell's current. benches/sources.py gives the mean unit current, the spread of the current per unit over the 19 cells and over the 15 MSB cells alone, the largest cell error in LSB against the mean unit, and the DNL and INL of the transfer curve with the MSB cells in select order. `make check` runs it through `signoff sim` on the rc extraction. The figures below are from `signoff sim signoff/dac8.toml sources` on 2026-12-20.

| corner | mean unit (uA) | spread, all cells | spread, MSB cells | largest cell error (LSB) | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.99544 | 0.205 % | 0.0018 % | 0.0059 | 0.0125 | 0.0135 |
| ss_hot | 0.99638 | 0.157 % | 0.0013 % | 0.0046 | 0.0095 | 0.0103 |
| ff_cold | 0.99434 | 0.257 % | 0.0023 % | 0.0074 | 0.0157 | 0.0169 |
| sf | 0.99548 | 0.203 % | 0.0018 % | 0.0059 | 0.0124 | 0.0134 |
| fs | 0.99540 | 0.207 % | 0.0018 % | 0.0060 | 0.0127 | 0.0136 |

On the schematic the spread is below 1e-8 % at tt. With the mesh the 15 MSB cells stay within 0.0013 to 0.0023 % of each other, inside the 0.02 % that the array allows a unit for the AVDD drop. Before the mesh, with one met1 bar a row from the ring, they spread by 0.0049 to 0.0069 %. The LSB groups do not meet it. Inside every block a unit's source reaches the tap strap through its pdiff contacts (585 Ohm each in the kit's extraction), so a row's sources sit 0.9 mV (row 0) to 2.36 mV (row 3) below the strap. The MSB blocks are alike, so this cancels between them, but each LSB group sits in particular rows, and some of the LSB block's sources share a contact between two units. The groups' mean drops lie 1.68 to 2.38 mV against about 1.63 mV for the MSB blocks, so the 1-unit group's source sits 0.75 mV further down, 0.15 % of its current. In LSB the error stays at or below 0.0074, because the LSB groups are small: 0.15 % of one unit is 0.0015 LSB. The units also sit 0.46 % below the bench's reference block, which is fed at its own tap strap, so the reference bank must take the same in-block drop as the array's units. These node voltages were read from the tt deck of the rc extraction with every node printed.

## AVDD drop from the drawn metal

dogleg/layout/drop.py builds a resistor network from the AVDD metal that array.py draws (every strap's layer, width and length, and the via stacks), with each block's 16 uA drawn from its tap strap over its source columns, and solves it. It takes the nominal sheet and via resistances of the kit's Magic extraction rules: 0.125 Ohm/sq for met1 and met2, 0.047 Ohm/sq for met3, 9.3 Ohm an mcon, 4.5 Ohm a via and 3.41 Ohm a via2. `python -m dogleg.layout.drop` printed block drops of 21.4 to 32.9 uV at tt, worst DRAIN8 and best DRAIN0, which moves a unit by 0.0024 % at the unit's gm/ID. The rc extraction's MSB blocks span 8.2 uV with the same worst and best blocks, so the model reads 1.4 times the extraction there. The model leaves out the drop inside a block, so it says nothing of the LSB groups. On the met1 bars alone it gave a 620 uV range where the extraction gave 45 uV; the current through the nwell and taps, which the model leaves out, is the likely reason, but that was not checked. tests/test_drop.py holds the network against hand values and holds the drawn mesh under 0.02 %.

## Not drawn yet

The steering bank beside the array (the steering cells at the block pitch, each drain routed to its own steering cell, IOUTP and IOUTN across the bank as a matched pair), an LSB block whose groups take the same in-block drop as the MSB units, the reference bank's placeholder, the bench that turns every cell's switch to IOUTP in turn, and the msb_half_width fault are open rows in signoff/pending.
