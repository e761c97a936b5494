# dogleg

dogleg sizes mixed-signal blocks for SKY130 at 3.3 V. It maps a converter specification onto transistor sizes, SPICE netlists and a layout by direct-mapping synthesis: every size comes from a matching, output-impedance, charge-injection, headroom or settling equation evaluated on data that dogleg measures with ngspice. The first block is dac8, an 8-bit segmented current-steering DAC (4-bit unary MSB segment, 4-bit binary LSB segment, 1 uA unit, PMOS sources into 1 kOhm loads). All devices are the kit's 5 V transistors, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__nfet_g5v0d10v5.

So far dogleg characterises both devices (ID, gm/ID and gds tables at every corner and a mismatch fit from pair Monte Carlo), sizes dac8 from them, the regulated bias included, renders the whole dac8 netlist (array, row-column decoder, LSB delay, switch drivers and the regulated bias), and draws the two cells that the array repeats, dac8_block (4 x 4 unit sources) and dac8_steer (the cell's cascode and differential switch pair), the source array dac8_sources, the 4 x 4 grid of blocks in the sizer's order with the LSB block dac8_lsb_block, a dummy ring and both tie rings, and dac8_array, which sets the steering bank dac8_steering under the source array, every cell's steering in the slot under its block, with the reference bank's 8 units (dac8_reference_row) in the row above the grid inside the dummy ring (the document dac8 source array). It also draws its own 5 V logic cells on one row height (inverters, nand2, nor2, aoi21 and a gate load) and from them the logic band dac8_logic: a switch driver under every steering cell's slot (dac8_drivers), and under the drivers the row-column decoder and the LSB delay, each select's gates under its own driver (the document dac8 logic cells). The logic check runs on their extracted netlists as well as on the schematic. The regulated bias is drawn as bias_regulated, with its amplifier's input pair in common centroid inside a guard ring, and its benches run on its rc extraction as well as on the schematic (the document dac8 bias layout). The static, weights, step, start-up and sfdr benches run on the schematic until dac8 is laid out, and the bias has benches of its own for its operating point, its start-up and its loop. The document dc convergence of the bias and the static benches (doc/) says why the dc sweeps are slow under the kit's hsa mode. What is not built yet is listed in signoff/pending.

## Use

    make dac8           # size, render the netlists and draw the layouts into build/dac8/
    make design SPEC=path/to/spec.toml   # the same for any specification, into build/NAME/
    make check          # the tests, the short characterisation and unit check, the logic check (schematic and extracted),
                        # the weights, cell and bias checks,
                        # the sources bench and the array bench (tt) on the rc extractions,
                        # signoff run signoff/dac8.toml, then the settling prediction against its step figures
                        # and the convergence check of the bias sweep and the static bench (dogleg.measure.convergence)
    make characterise   # rewrite the device tables and the mismatch fit (about 2 minutes on 8 cores)

`make dac8` creates a virtual environment in .venv and installs dogleg into it on first use. `make check` prints the wall time of each step, and `make pending` prints the items that are not met yet. It runs the fault and kick tests (tests/test_faults.py, tests/test_kick.py) in a second pytest beside the others and prints their log after them.

| command | writes |
|---|---|
| `dogleg characterise` | data/characterisation/*.csv with `--tables` and `--mismatch`; `--unit-check` and `--ci` hold the unit sigma and a short run against them |
| `dogleg build SPEC` | sizes, renders and draws one specification into build/NAME/ (`--out` names another folder) |
| `dogleg size SPEC` | build/NAME/sizing.json, every equation with its inputs and result |
| `dogleg netlist` | build/dac8/netlist/*.spice, from sizing.json; netlist/dac8.spice is the whole converter |
| `dogleg layout` | build/dac8/*.gds and layout.json with each cell's size |
| `python -m dogleg.stimulus` | benches/dac8_sfdr.sp, the sine codes of the sfdr bench |
| `python -m dogleg.measure.kick` | prints the sizer's switch kick beside a one-cell transient at every corner and the step bench at tt |

## Writing a specification

A specification is a TOML file, and designs/dac8.toml is the one that dogleg signs off. Copy it and change the values. Every key is required, except `design.limits`.

| section | keys |
|---|---|
| design | `name` (lower case, letters, digits and underscores, also the build folder's name), `limits` (a locked limits file, relative to the specification) |
| kit | `name` (sky130), `pmos`, `nmos` (the kit's 5 V devices) |
| converter | `bits`, `msb_bits`, `msb_coding`, `lsb_bits`, `lsb_coding`, `unit_current_ua`, `full_scale_ua` (units times the unit current), `reference_current_ua` and `reference_units` (the bank), `cell_units` (2^lsb_bits) |
| load | `resistance_ohm`, `capacitance_pf`, on each output to AVSS |
| supply | `avdd_v` (nominal), `current_limit_ua`, `bias_allotment_ua` (bias branches and amplifier, above the reference) |
| corner | one `[[corner]]` table for each: `name`, `process` (tt, ss, ff, sf, fs), `avdd_v`, `temperature_c` |
| mismatch, dnl, inl, full_scale, output_impedance | Monte Carlo samples, the DNL and INL budgets with their sigmas and yield, the full-scale window and its allotments |
| settling | `limit_ns`, `accuracy_lsb`, `decoder_delay_ns`, `bias_recovery_ns`, `wiring_allowance_pf` (output wiring above the cells' drains) |
| area, switch, headroom | the area limit, the switch's shortest length, the margin kept on every device of the stack |

dogleg builds one architecture today: 8 bits, 4 unary MSBs over 4 binary LSBs. Another bit count or segmentation stops the run with an error that names the key, and nothing is written. One corner must be tt at the nominal AVDD, because the unit is sized there, and every corner must match the process and temperature of a characterised device table (tt, sf and fs at 27 C, ss at 125 C, ff at -40 C) until more tables are characterised. The unit starts at the narrowest device, 0.42 um, and is widened in steps of 0.42 um until the cell's stack fits at every corner, so a larger unit current gets a wider unit.

The switch drivers stand one under each steering cell's slot, so a slot narrower than two of dogleg's nor2 cells (5.46 um) holds none. dogleg then draws every other cell and names the logic band's cells as not drawn, with the reason, in its output and in layout.json.

A design with a locked limits file (signoff/NAME.limits.toml) is held to it, whether or not its specification names it, and a key that differs stops the run with the key named. For any other design dogleg prints that no lock applies and sizes it from the specification's own values. tests/cases/spec/dac_half.toml (0.5 uA into 1.5 kOhm and 2.5 pF, three corners of its own names) and tests/cases/spec/dac_double.toml (2 uA into 600 Ohm and 3 pF) are two such specifications, and the tests build both. The cells keep the architecture's names (dac8, dac8_block, dac8_steer), so two designs' GDS files must not be merged into one library.

The committed netlists under netlist/ are generated by `dogleg netlist` and must equal what it writes (signoff's rebuilt check). GDS, waveforms and extraction output are never committed.

## Sign-off

dogleg needs the `signoff` command on PATH. It runs the kit's DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the benches on the extracted netlists at every corner of the locked specification in signoff/dac8.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Requirements

Python 3.11 with numpy, scipy, jinja2, spicelib, klayout, gdstk, laygo2 and pyyaml (installed by `make dac8`), pytest for the tests, ngspice, Magic, netgen, KLayout and the sky130A kit under PDK_ROOT (/opt/pdk). Every package named above is served. laygo2 holds the layout database, grids and templates, and gdstk writes the GDS, because laygo2's own GDS export needs gdspy, which is not installed.
