# dac8 source array

The 255 unit sources of dac8 sit in a 4 x 4 grid of blocks. Fifteen blocks are the MSB cells' dac8_block, 16 units each with one drain, and the sixteenth is dac8_lsb_block, which holds the 8, 4, 2 and 1 unit groups of the LSB cells and one spare unit drawn as a dummy. The blocks abut, so the grid's pitch is the drawn block, 23.43 um wide and 3.975 um high, and the grid is 93.72 um by 15.9 um. Over the grid, inside its dummy ring, stands the reference bank, and under the grid the steering bank, one slot for each block. dac8_array holds the sources and the steering bank.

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

The bank is split, four units above the grid and four below it beyond the steering bank, on the grid's vertical centre line. With equal gaps the linear gradients cancel, and the quadratic one leaves 0.07 % of the 3 % full-scale window.

The layout puts the bank elsewhere. Below the grid stand the steering bank and, under it, the logic band, so a lower half could not stand 10 um from the grid: the placeholder drawn there sat 53.6 um below it, and the halves gave 0.403 % under the quadratic gradient, past the 0.25 % that the array is allotted against the reference bank. The bank is therefore drawn inside the dummy ring, in the row directly above the grid. It is two dac8_reference_row cells over the two middle block columns, each one row of four units drawn as a dummy row is (the same unit, gate head and ntap row), with their drains on REFDRAIN and their gates on IREF. A row of dummies stands over them and a dummy unit at each end, so every reference unit has the same neighbours as the array's units. dogleg layout weighs the eight drawn unit centres under the same gradients (layout.json, dac8_array, reference_bank); the figures are those of `dogleg layout` on 2026-12-21.

| place | worst full-scale error |
|---|---|
| four units 4.3 um above the grid and four 53.6 um below it, beyond the logic band (the earlier placeholders) | 0.403 % (quadratic) |
| both halves side by side 4.3 um above the grid | 0.199 % |
| eight units in one row inside the dummy ring, 1.1 um above the grid (drawn) | 0.102 % (quadratic) |

| gradient | full-scale error, as drawn |
|---|---|
| linear along the grid (0 degrees) | 0.000 % |
| linear, 45 and 135 degrees | 0.068 % |
| linear across the grid (90 degrees) | 0.097 % |
| quadratic | 0.102 % (worst) |

The sizer's study above assumes 10 um clear on both sides and is not rerun on the drawn floorplan. REFDRAIN and IREF each leave dac8_sources on a met2 riser to its top edge, 1.5 um either side of the grid's centre line, and the bank's AVDD strap has a met3 strap of the mesh over it with its own via stacks, so its sources are fed in metal (review finding T3). The reference bank's units sit in one row directly over their ntap, as row 0 of a block does, so they take less in-block source drop than the mean MSB unit (0.9 mV against about 1.6 mV in the rc extraction of the sources, Sources bench); the array bench measures the result against the bank.

## Layout

dogleg/layout/array.py draws the source array from sizing.json, and `make dac8` writes it with the other cells into build/dac8/. The figures are those of `dogleg layout` on 2026-12-21.

| cell | size | contents |
|---|---|---|
| dac8_lsb_block | 23.43 x 4.145 um | the LSB cells' 8, 4, 2 and 1 units and the spare, on the block's unit plan |
| dac8_reference_row | 23.43 x 1.815 um | one row of four reference units, drawn to a dummy row's extent |
| dac8_sources | 112.64 x 26.385 um, 2972.0 um2 | the 4 x 4 grid of blocks, the reference bank's row above it, a dummy ring, an ntap ring to AVDD and a ptap ring to AVSS |

The LSB block keeps the units of dac8_block, four rows of four fingers, but draws every row as drain, source, drain, source, drain, so that the two end fingers of a row have drains of their own. Rows count from the bottom and fingers from the left.

| group | units | fingers |
|---|---|---|
| DRAINL3 | 8 | fingers 1 and 2 of every row, on their shared middle drain |
| DRAINL2 | 4 | fingers 0 and 3 of rows 1 and 2 |
| DRAINL1 | 2 | fingers 0 and 3 of row 0 |
| DRAINL0 | 1 | finger 0 of row 3 |
| spare | 1 | finger 3 of row 3, drain, gate and source on AVDD |

The spare's gate is cut from the three units below it, which needs 0.47 um of poly space between rows where dac8_block has 0.30 um. Row 3 and its gate head therefore sit 0.17 um higher than in dac8_block, into the well margin that the block above leaves empty, and the three units under the spare take VBP through a poly bridge under row 0. The LSB block still sits on the 3.975 um pitch.

In dac8_sources the blocks are instances of the block cells at their places (XBrow_column), with layout.json recording the order and each block's centre. A ring of dummy units one unit deep surrounds the grid and the reference bank's row above it, every dummy with drain, gate and source on AVDD, so that LVS drops them. Each block's drain runs on a met2 track of its own to the bottom edge, at the x where its slot of the steering bank takes it, and is labelled there (DRAIN0 to DRAIN14 by select, DRAINL3 to DRAINL0). Where that x lies past the end of the block's drain bar, a met1 stub reaches it. VBP runs on a met1 bar over each row of blocks between met2 trunks at both ends. AVDD reaches the blocks through a met3 mesh: 2 um straps over every row of block tap straps and along every block column's edge, and 1.5 um straps over the four sides of the ntap ring, with one more 2 um strap over the reference bank's tap strap, tied down through 523 via stacks (via1 and via2 every 1.44 um where the drain, VBP and reference met2 leave room, 12 to 16 a block). AVDD is labelled on the mesh in the middle of the array, so the rc extraction takes its port there.

`signoff run` checks both cells in DRC (KLayout and Magic), LVS and extraction, and extracts dac8_sources with parasitics = "rc". In the run of 2026-12-21 (`signoff run --only drc,lvs,pex`) dac8_lsb_block matched 4 devices and 6 ports, dac8_reference_row 1 and 3, and dac8_sources 21 devices and 24 ports, after 79 dummies (78 in the ring and the spare) were dropped. The rc extraction of dac8_sources holds 640.5 fF and 66,384 resistors.

## Steering bank

dogleg/layout/steering.py draws the steering cells and the bank from sizing.json. Each block column of the grid has four slots side by side under it, each a quarter of the column pitch wide (5.855 um on the 5 nm grid, so the four slots leave 10 nm at the column's right edge), and the block in grid row r takes slot r of its column. The bank is therefore one row of 16 slots, each block's drain comes straight down into its own slot, and no drain track crosses another cell. The LSB block's slot holds dac8_lsb_steer. layout.json (dac8_steering, slots) records each slot's select or group and x. Slot 0 is the leftmost.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| select | LSB | 2 | 7 | 12 | 5 | 9 | 0 | 10 | 13 | 3 | 4 | 14 | 8 | 1 | 6 | 11 |

| cell | size | contents |
|---|---|---|
| dac8_steer | 5.855 x 10.905 um | a 16-unit cell's cascode and switch pair (dac8 block and steering cells, Layout) |
| dac8_lsb_steer | 5.855 x 17.285 um | the LSB cells' cascodes and switch pairs, 8, 4, 2 and 1 fingers of each |
| dac8_steering | 98.12 x 21.485 um, 2108.1 um2 | the 16 slots, their ntap ties and rails, and the output pair |

dac8_lsb_steer stacks the four cascodes in an upper tier and the four switch pairs in a lower tier. DRAINL3 to DRAINL0 enter at the top edge, each on its own met2 line, and end in the cascode tier, so no drain line passes over a switch. They pass over the other groups' cascodes, and each group's COMMON and switch lines pass over the other groups' switch pairs.

VCP and AVDD run on met1 rails across the whole bank, and VCP is labelled at both ends. IOUTP and IOUTN run on two met3 buses under the slots, each 1 um wide and of the same length, with one via2 from every slot onto each. Every switch line runs to the bank's bottom edge, where the switch drivers sit, and is labelled there (SWP0 to SWP14, SWN0 to SWN14, SWPL3 to SWPL0, SWNL3 to SWNL0).

## Array cell

dac8_array sets dac8_steering under dac8_sources, 1.2 um apart for the 2 um spacing between the two high-voltage nwells, and every drain track of dac8_sources runs on in met2 into its slot. A ptap ring to AVSS surrounds the bank, its top side drawn over the bottom side of the sources' ptap ring. Two met3 ties join the bank's AVDD rail to the mesh over the sources' ntap ring, and AVDD is labelled on the mesh at the middle of the grid, as in dac8_sources. IREF and REFDRAIN are labelled on their risers at the top edge. The cell is 112.64 x 50.54 um, 5692.8 um2 (`dogleg layout`, 2026-12-21); the logic band stands under it in the top cell (the document dac8 logic cells, Floorplan).

In the run of 2026-12-21 (`signoff run --only drc,lvs,pex`) every cell passed DRC (KLayout and Magic), LVS and extraction. dac8_steer matched 3 devices and 7 ports, dac8_lsb_steer 12 and 16, dac8_steering 57 and 61 and dac8_array 78 and 46. The rc extraction of dac8_array holds 1149 fF and 77,279 resistors.

## Array bench

benches/dac8_array.sp biases dac8_array as the msb_cell bench biases one cell: a reference block at 16 uA sets VBP and a replica cell sets VCP through ideal amplifiers, so that the replica's source drain sits 1.0 V below AVDD, and both outputs are held at the full-scale output voltage, 0.255 V. The array's own reference bank takes VBP on its gate (IREF) with its drain held at the replica's drain voltage, and its current is printed. With the loop closed through the array's own bank instead, 8 uA sunk from REFDRAIN, the bench took 446 s at tt against 178 s (`signoff sim signoff/dac8.toml array --corner tt` on three cores each, 2026-12-21), with the same spreads. Every cell starts on IOUTN. The first operating point gives the IOUTP current with every cell on IOUTN, the leakage of the 19 P switches into IOUTP (0.78 nA at tt), and each following one turns one cell to IOUTP, in select order and then the LSB cells from 3 to 0. Each cell's current is its IOUTP current less the leakage. benches/sources.py prints each cell's current over its unit count and the figures of the sources bench from them, and the mean MSB unit against the reference bank's unit (msb_against_reference_pct).

On the rc extraction every operating point falls back to dynamic gmin stepping from its cold start, so the deck sets noopiter, which goes there at once and cut a run of four points at tt from 72 s to 43 s with the same currents. A corner still took 2.5 minutes at tt, sf and fs, about 7 minutes at ff_cold and 19.5 minutes at ss_hot, where a point takes about a minute, in the run below (1173 s for the five corners side by side, with other runs on the machine). `make check` therefore runs the bench at tt alone, and the other corners stand as a row of signoff/pending. The figures below are from `signoff sim signoff/dac8.toml array` on 2026-12-21, before the reference bank was drawn, except the first row, which is from `signoff sim signoff/dac8.toml array --corner tt` later that day with the bank drawn.

| corner | mean unit (uA) | spread, all cells | spread, MSB cells | largest cell error (LSB) | INL (LSB) | DNL (LSB) | leakage into IOUTP (nA) |
|---|---|---|---|---|---|---|---|
| tt, with the drawn reference bank | 0.99547 | 0.202 % | 0.0014 % | 0.0059 | 0.0124 | 0.0133 | 0.78 |
| tt | 0.99546 | 0.202 % | 0.0016 % | 0.0059 | 0.0124 | 0.0133 | 0.78 |
| ss_hot | 0.99639 | 0.150 % | 0.0015 % | 0.0045 | 0.0092 | 0.0097 | 0.71 |
| ff_cold | 0.99437 | 0.254 % | 0.0020 % | 0.0074 | 0.0156 | 0.0168 | 0.86 |
| sf | 0.99550 | 0.200 % | 0.0015 % | 0.0058 | 0.0122 | 0.0132 | 0.78 |
| fs | 0.99543 | 0.204 % | 0.0016 % | 0.0059 | 0.0125 | 0.0135 | 0.78 |

Each LSB group's current per unit against the mean of the 15 MSB cells, from the same run:

| corner | 8-unit group | 4-unit group | 2-unit group | 1-unit group |
|---|---|---|---|---|
| tt | -0.079 % | -0.117 % | -0.008 % | -0.201 % |
| ss_hot | -0.060 % | -0.084 % | +0.003 % | -0.148 % |
| ff_cold | -0.098 % | -0.147 % | -0.012 % | -0.253 % |

The MSB cells spread as little through their steering as at their drains in the sources bench, and the LSB groups carry their in-block drop through. With the AVDD port first drawn on the bank's tie at the left end, the MSB cells spread by 0.0077 % at tt, the left columns highest, because the whole array's current entered the mesh there.

## msb_half_width fault

tests/faults/msb_half_width.patch is a deliberate test bug. It gives the MSB cell of select 7 a block whose first drain column, 8 of its 16 units, is tied to AVDD instead of the drain bar, with the gates still on VBP, in the layout and in the netlist templates alike (dac8_block_half in dac8_sources, cell_msb_half in the array). LVS of every cell still matches, and the cell carries half its current. tests/test_faults.py applies it to a copy, checks that no device is narrower than 0.42 um, runs `signoff run --only lvs` on the copy and the static bench at tt on the schematic, and holds its DNL above 0.5 LSB. The patched schematic gave a DNL and INL of 8.21 and 4.11 LSB at tt (`signoff sim static --schematic --corner tt` on the patched tree, 2026-12-21). The [[fault]] entry in signoff/dac8.toml rebuilds the netlists and the layout and fails spec:dnl. In `signoff run signoff/dac8.toml --only faults` on 2026-12-21 spec:dnl/schematic caught it with 8.19 to 8.22 LSB at the five corners, and the other two faults were caught as before.

## Sources bench

benches/dac8_sources.sp sets VBP with a reference block of 16 units at 16 uA outside the array and an ideal amplifier, holds every drain of the array and of its reference bank 1.04 V below AVDD, inside every corner's drain window, and prints each cell's current. benches/sources.py gives the mean unit current, the spread of the current per unit over the 19 cells and over the 15 MSB cells alone, the largest cell error in LSB against the mean unit, and the DNL and INL of the transfer curve with the MSB cells in select order. `make check` runs it through `signoff sim` on the rc extraction. It prints each cell's current over its unit count as well. The figures below are from `signoff sim signoff/dac8.toml sources` on 2026-12-21, with the reference bank drawn.

| corner | mean unit (uA) | spread, all cells | spread, MSB cells | largest cell error (LSB) | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|---|
| tt | 0.99545 | 0.205 % | 0.0014 % | 0.0059 | 0.0125 | 0.0135 |
| ss_hot | 0.99638 | 0.156 % | 0.0013 % | 0.0046 | 0.0095 | 0.0102 |
| ff_cold | 0.99434 | 0.256 % | 0.0018 % | 0.0074 | 0.0156 | 0.0169 |
| sf | 0.99548 | 0.203 % | 0.0014 % | 0.0059 | 0.0124 | 0.0133 |
| fs | 0.99540 | 0.207 % | 0.0014 % | 0.0060 | 0.0126 | 0.0136 |

On the schematic the spread is below 1e-8 % at tt. With the mesh the 15 MSB cells stay within 0.0014 to 0.0020 % of each other, inside the 0.02 % that the array allows a unit for the AVDD drop. Before the mesh, with one met1 bar a row from the ring, they spread by 0.0049 to 0.0069 %. The LSB groups do not meet it. Inside every block a unit's source reaches the tap strap through its pdiff contacts (585 Ohm each in the kit's extraction), so a row's sources sit 0.9 mV (row 0) to 2.36 mV (row 3) below the strap. The MSB blocks are alike, so this cancels between them, but each LSB group sits in particular rows, and some of the LSB block's sources share a contact between two units. The groups' mean drops lie 1.68 to 2.38 mV against about 1.63 mV for the MSB blocks, so the 1-unit group's source sits 0.75 mV further down, 0.15 % of its current. In LSB the error stays at or below 0.0074, because the LSB groups are small: 0.15 % of one unit is 0.0015 LSB. The units also sit 0.46 % below the bench's reference block, which is fed at its own tap strap, so the reference bank must take the same in-block drop as the array's units. These node voltages were read from the tt deck of the rc extraction of 2026-12-20 with every node printed.

A single unit cannot be placed at the mean drop of an MSB block. In dac8_block a row is source, drain, source, drain, source, so the two outer fingers have a source contact each and the two inner ones share the middle contact, and the drop grows from row 0 to row 3 along the li1 source columns. The mean over the 16 units lies between the rows and between the outer and inner fingers. The rows' drops run from 0.9 to 2.36 mV, about 0.5 mV a row, while 0.02 % of a unit's current is about 0.1 mV of source drop, so the 1-unit group, one finger of one row, meets the limit only if a finger happens to fall on the mean. Meeting 0.02 % for every group needs a block whose in-block drop is several times smaller, for example source columns strapped on met1 with the drains on met2. That changes dac8_block itself and was not tried.

## Array against the reference bank

With the reference bank drawn in the row above the grid, the sources and array benches measure the array against it directly. On the rc extraction the mean MSB unit sits below the bank's unit at every corner. The sources bench gave the figures below (`signoff sim signoff/dac8.toml sources`, 2026-12-21), and the array bench gave -0.160 % at tt on the same day, through the cells' steering.

| corner | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| MSB unit against the reference bank's | -0.161 % | -0.128 % | -0.201 % | -0.160 % | -0.163 % |

On the schematic the same figure is below 1e-8 % at tt. The difference is the in-block source drop of the Sources bench. The bank's units sit in one row directly over their ntap, as row 0 of a block does (0.9 mV), while the MSB blocks' units average about 1.6 mV, and 0.7 mV moves a unit by about 0.15 % at its gm/ID. The AVDD mesh itself feeds the bank 11 uV better than the mean MSB block (AVDD drop from the drawn metal). The figure lies inside the 0.25 % that full scale allots to the drop between the reference bank and the array, but the gradient study's 0.102 % shares that allotment, so the two can add to 0.30 % where their signs agree. Giving the bank's units the MSB units' mean drop needs the bank drawn as whole blocks, which was not tried.

## AVDD drop from the drawn metal

dogleg/layout/drop.py builds a resistor network from the AVDD metal that array.py draws (every strap's layer, width and length, and the via stacks), with each block's 16 uA drawn from its tap strap over its source columns, and solves it. It takes the nominal sheet and via resistances of the kit's Magic extraction rules: 0.125 Ohm/sq for met1 and met2, 0.047 Ohm/sq for met3, 9.3 Ohm an mcon, 4.5 Ohm a via and 3.41 Ohm a via2. `python -m dogleg.layout.drop` printed block drops of 21.4 to 31.2 uV at tt on 2026-12-21, worst DRAIN8 and best DRAIN0, which moves a unit by 0.0020 % at the unit's gm/ID. On the drawing of 2026-12-20, with 443 via stacks, it printed 21.4 to 32.9 uV where the rc extraction's MSB blocks spanned 8.2 uV with the same worst and best blocks, so the model read 1.4 times the extraction there. That comparison was not repeated after the drain tracks moved. The model leaves out the drop inside a block, so it says nothing of the LSB groups. On the met1 bars alone it gave a 620 uV range where the extraction gave 45 uV; the current through the nwell and taps, which the model leaves out, is the likely reason, but that was not checked. The reference bank's cells draw their 8 uA from their own tap strap, which has a met3 strap of the mesh over it, and the model puts them at 16.2 uV against 21.2 to 30.7 uV for the MSB blocks (`python -m dogleg.layout.drop`, 2026-12-21). tests/test_drop.py holds the network against hand values, holds the drawn mesh under 0.02 % and the reference bank's drop against the MSB blocks' mean within the 0.25 % allotted to it.

## Not drawn yet

The LSB block's groups do not take the MSB units' mean drop, and the reference bank does not either. The first is an open row of signoff/pending, with dac8's top layout. The decoder, the LSB delay and the switch drivers are drawn in the logic band (the document dac8 logic cells), and the bias in the document dac8 bias layout.
