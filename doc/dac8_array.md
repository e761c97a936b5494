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

In dac8_sources the blocks are instances of the block cells at their places (XBrow_column), with layout.json recording the order and each block's centre. A ring of dummy units one unit deep surrounds the grid, every dummy with drain, gate and source on AVDD, so that LVS drops them. Each block's drain runs on a met2 track of its own to the bottom edge, where the steering bank will sit, and is labelled there (DRAIN0 to DRAIN14 by select, DRAINL3 to DRAINL0). VBP runs on a met1 bar over each row of blocks between met2 trunks at both ends. AVDD reaches each row of block tap straps through a met1 bar from the ntap ring.

`signoff run` checks both cells in DRC (KLayout and Magic), LVS and extraction, and extracts dac8_sources with parasitics = "rc". In the run of 2026-12-20 dac8_lsb_block matched 4 devices and 6 ports and dac8_sources 19 devices and 22 ports, after 69 dummies (68 in the ring and the spare) were dropped. The rc extraction of dac8_sources holds 543.1 fF and 55,107 resistors.

## Sources bench

benches/dac8_sources.sp sets VBP with a reference block of 16 units at 16 uA outside the array and an ideal amplifier, holds every drain of the array 1.04 V below AVDD, inside every corner's drain window, and prints each cell's current. benches/sources.py gives the mean unit current, the spread of the current per unit over the 19 cells, the largest cell error in LSB against the mean unit, and the DNL and INL of the transfer curve with the MSB cells in select order. `make check` runs it through `signoff sim` on the rc extraction. The figures below are from `signoff sim signoff/dac8.toml sources` on 2026-12-20.

| corner | mean unit (uA) | spread per unit | largest cell error (LSB) | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|
| tt | 0.99296 | 0.208 % | 0.0061 | 0.0129 | 0.0142 |
| ss_hot | 0.99442 | 0.160 % | 0.0048 | 0.0098 | 0.0109 |
| ff_cold | 0.99126 | 0.260 % | 0.0076 | 0.0161 | 0.0177 |
| sf | 0.99303 | 0.206 % | 0.0061 | 0.0127 | 0.0140 |
| fs | 0.99290 | 0.210 % | 0.0062 | 0.0130 | 0.0143 |

On the schematic the spread is below 1e-8 % at tt. On the rc extraction the worst cell is the LSB block's 8-unit group, and the units sit 0.7 % below the reference block, whose AVDD is the bench's own. The array allows each unit 0.02 % from the AVDD drop, so the met1 bars that feed AVDD today miss it by about ten times. The errors in LSB stay small because they are spread over the array, but a reference bank fed apart from the array would carry the 0.7 % into full scale. The mesh and the drop computed from the drawn metal are open (signoff/pending, dogleg:check:avdd_drop).

## Not drawn yet

The steering bank beside the array (the steering cells at the block pitch, each drain routed to its own steering cell, IOUTP and IOUTN across the bank as a matched pair), the AVDD mesh with its drop computed from the drawn metal, the reference bank's placeholder, the bench that turns every cell's switch to IOUTP in turn, and the msb_half_width fault are open rows in signoff/pending.
