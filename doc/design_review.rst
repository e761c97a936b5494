dac8 design review
==================

The plan of dac8 was reviewed before any design work, and a second set of cases was raised later by reading the plan and the specification. The plan's layout and sign-off sections were reviewed again once dac8 met every row on the schematic. Each finding is listed here with the case that fails, its severity, the fix that the plan now carries and the test or run that covers it. A finding whose test or run does not exist yet says so, and names the issue part that adds it. Items not yet met are also rows of signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 16 22 7 22 28

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - The cell stack does not fit at ss_hot.
     - A minimum switch and cascode (0.42/0.5 um) in a 16-unit cell put the switch source at 2.17 V at ss_hot, and the source leaves saturation (DNL 29 LSB, INL 27 LSB at ss_hot, 6.6 LSB at tt).
     - high
     - Cascode and switches at the unit's current density with width in proportion to unit count, the stack headroom equation at ss_hot with 0.1 V margin per device, and switch L >= 0.6 um.
     - tests/test_sizing.py::test_minimum_switch_refused_at_ss_hot refuses the 0.42/0.5 um switch for a 16-unit cell at ss_hot. The cell bench benches/msb_cell_dc.sp prints the cell current and the source's V_SD at every corner on the extracted cells. The static bench on the schematic at ss_hot and ff_cold does not exist yet; issue 5, part 8 adds it.
   * - R2
     - The msb_half_width fault crashes ngspice.
     - Half of 0.42 um has no pfet_g5v0d10v5 model bin, so ngspice stops, and a crash is no catch.
     - high
     - The faulty cell connects 8 of its 16 units and ties the other 8 off as dummies.
     - tests/faults/msb_half_width.patch draws select 7's block with its first drain column (8 units) tied to AVDD, in the netlist templates and the layout alike. tests/test_faults.py::test_msb_half_width_passes_lvs_and_fails_dnl applies it to a copy, checks that every device is at least 0.42 um wide, runs `signoff run --only lvs` on the copy, where every cell still matches, and runs the static bench at tt on the schematic, which gives a DNL of 8.2 LSB. The [[fault]] entry in signoff/dac8.toml fails spec:dnl. Its catch on the extracted dac8 comes with the dac8 layout (issue 16).
   * - R3
     - The sizer_divides fault may not fail inl_yield.
     - A W*L swap in um2 gives sigma_u 4.2 %, where the row still passes in 83 % of seed sets.
     - high
     - The sizer works in metres, and the fault site is the unit search's acceptance test, whose swap accepts every candidate and returns the smallest device.
     - The unit search's acceptance test works in metres (dogleg/sizing/matching.py), with tests/test_sizing.py::test_fit_acceptance_just_inside_and_just_past. tests/faults/sizer_divides.patch swaps the product, and tests/test_faults.py applies it to a copy, sizes with it and finds the kit's smallest device with sigma_u of 21 % by the unpatched equations. Its [[fault]] entry in signoff/dac8.toml must fail spec:inl_yield and runs in every signoff run.
   * - R4
     - The CI time budget does not close.
     - 256 codes took 63 to 124 s per static run on a stand-in, and 75 such runs came to 141 to 227 core-minutes.
     - high
     - Mismatch rows read a 22-code weights bench, sfdr runs at tt only, and each bench has a measured budget.
     - benches/dac8_weights.sp solves 22 codes and builds the curve by superposition, and `python -m dogleg.measure.weights_check` holds it against the full sweep at tt and at two mismatch samples. The timed two-core signoff run needs the first extracted dac8. Each bench's budget and measured time are recorded in doc/ with the run that measured them (dac8 on the schematic, Run times), and a budget that is still missed is the pending row dogleg:check:bench_budget in signoff/pending.
   * - R5
     - The comparator fault was placed in dac8's configuration.
     - signoff/dac8.toml has no comparator row, so comparator_layout could never fail an item there.
     - high
     - comparator_layout belongs to the comparator's own configuration.
     - signoff/dac8.toml lists no comparator fault. The comparator and its configuration are not built yet (pending rows dogleg:cell:comparator and dogleg:fault:comparator_layout).
   * - R6
     - The bias amplifier cannot reach its output at ss_hot.
     - The reference cascode gate must reach about 0.42 V at ss_hot, and a single-stage NMOS-input amplifier stops at 0.82 V (full scale 275 uA).
     - medium
     - Wide-swing bias with VCP from a replica, a two-stage or folded-cascode amplifier, drain window and margins printed at every corner.
     - `dogleg size` prints the drain window and each device's saturation margin at all five corners, the bias amplifier's required output at each corner against a two-stage range, and the lowest output of a single-stage NMOS-input amplifier (tests/test_budget.py::test_amplifier_range_fits_and_does_not). benches/dac8_bias.sp prints the amplifier output, the reference-to-array drain difference, the cell current and the start-up error at every corner on the schematic (dac8 on the schematic).
   * - R7
     - The full-scale budget does not close.
     - 4 x 0.8 % exceeds 3 %. The correct sigma is sigma_u sqrt(1/8 + 1/255) = 0.72 %.
     - medium
     - 3.4 sigma to mismatch and the rest allotted by name, with a 16-unit bank if needed.
     - tests/test_budget.py::test_full_scale_sigma_hand_value holds sigma_FS against the hand value 0.718 %, and test_full_scale_just_past_three_percent_takes_sixteen takes the 16-unit bank just past 3 %. The full_scale_mismatch row on the extracted netlist needs the full dac8.
   * - R8
     - The characterisation grid starts below the smallest device.
     - 0.2 um2 at W = 0.42 um needs L = 0.476 um, which has no model.
     - medium
     - Grid from 0.21 um2, every point checked against the kit's bins, Vds = max(Vov + 0.3 V, 1 V).
     - tests/test_characterise_mismatch.py::test_point_below_the_smallest_device_is_refused_with_the_limit_named refuses the 0.2 um2 point with the kit's 0.5 um length named, and `make characterise` runs the grid from 0.21 um2 with Vds = max(Vov + 0.3 V, 1 V).
   * - R9
     - The load-pole allowance ignores the decoder delay.
     - 40 ns / ln 510 gives 4.4 pF, but with a 3 ns decoder the limit is 3.94 pF.
     - low
     - C_out,max = (40 ns - t_d - t_b) / (R_L ln 510) - C_L.
     - tests/test_budget.py::test_load_pole_limit_hand_values gives 3.935 pF for a 3 ns decoder.
   * - R10
     - The INL bound was taken at 95 % per sample.
     - At 4.1 % the 29-of-30 row passes only 85 % of the time.
     - low
     - The bound holds the per-sample miss to 0.5 %, which gives sigma_u <= 3.3 %.
     - tests/test_sizing.py::test_inl_yield_bound_hand_value and test_tighter_bound_wins_in_both_orders.

Second review
-------------

These cases were raised by reading the plan and the specification. Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 20 25

   * - id
     - finding
     - failing case
     - rule now in the plan
     - status
   * - S1
     - No bench reads IOUTN.
     - A cell_lsb template that returns its complementary switch to AVSS passes LVS and every row, because all rows read IOUTP, yet IOUTN is then stuck between codes 0 and 15.
     - The static, weights and step benches measure IOUTN against 255 minus the code, and each row's figure is the worse of the two outputs.
     - The static and weights benches read both outputs, IOUTN against 255 minus the code, and report the worse of the two as each row's figure (tests/test_linearity.py::test_stuck_complementary_output_is_caught). The step bench reads both outputs as well, and its settle_ns is the larger of IOUTP and IOUTN in either direction (tests/test_settling.py).
   * - S2
     - The SFDR bench samples only settled values.
     - A 3 ns lead of the column lines at code 63 to 64 turns every MSB cell off for the skew, a glitch that the end-of-period samples never see.
     - The FFT is taken of the whole output waveform, resampled on a fine uniform grid over exactly 64 update periods, and spurs are searched up to 10 MHz.
     - The decoder exists and `python -m dogleg.measure.logic` measures its SEL lines at codes 63 and 64. With all data inputs switching together no SEL line glitches at any corner, but an input skew of 0.2 ns already gives a glitch of 0.05 to 0.2 ns, so the glitch now rests on how the inputs are registered upstream. benches/sfdr.py now takes the FFT of the whole IOUTP and IOUTN waveforms, resampled at 64 points a period over exactly 64 periods, with spurs searched to 10 MHz, and reports the end-of-period figure beside it. A synthetic 3 ns dip of 60 LSB at each 63 to 64 crossing reads 39.8 dB from the waveform against 55.0 dB from the settled samples (tests/test_spectrum.py).

Layout and sign-off plan review
-------------------------------

These cases were raised before the array, logic, bias or top cell was drawn. Each fix is now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 16 22 7 22 28

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - T1
     - The CI budget rests on bench times that the schematic already misses, and leaves the fault batch out.
     - signoff runs the faults last with about 2 cores each, and each of the two dnl faults reruns the static bench at the five corners. At 636 s a static run the fault batch alone takes about 32 minutes, so CI passes the hour once the benches run on the extracted netlist. Gray order cannot help, because bias_regulated alone falls back to gmin stepping at 7 of 11 points of an AVDD sweep, while the array and the decoder never do.
     - high
     - Convergence of the bias is a design requirement, held by a project check that fails on any fallback to gmin stepping. The CI budget is derived again from the first rc-extracted dac8, with the fault batch counted.
     - `python -m dogleg.measure.convergence`, which `make check` runs, sweeps bias_regulated alone over AVDD in 5 mV steps around each corner's supply, reads the static bench's 256 codes at every corner, and fails on any fallback to gmin stepping (issue 10, part 4). The wall time of each step of a clean-clone .ci/run is recorded in doc/, and the record names the run that measured it (issue 10, parts 5 and 7). The budget counted on the rc-extracted dac8 with its three faults is issue 16, part 6, and is not built yet.
   * - T2
     - The switch charge bound admits no MSB switch, and its charge model does not describe a saturated switch.
     - At ss_hot the stack allows no switch narrower than 9 fingers, and leakage puts the least gate swing near 0.5 V. Half the channel charge plus the overlap charge is then 1.33 fC against a bound of 1.0 fC. A one-cell transient shows that the kick comes almost entirely through the overlap (2.15 LSB at full swing, 0.45 LSB at 0.5 V), and that only about 0.2 fC of channel charge reaches the output.
     - high
     - The sizer models the kick from the overlap capacitance, the gate swing and the share of channel charge that reaches the output, checks the model once against a one-cell transient, and bounds the switch by the settling row with the kick counted. A reduced swing is considered only for the sfdr stretch row.
     - dogleg/sizing/budget.py models the kick at every corner as cgdo times the gate swing down to the turn-on point, on the output node, and the glitch area as cgdo times the whole swing plus the channel's drain share qd, over the LSB current, for one cell and for a full-scale step (the switch_kick equation). The switch width window is bounded by the settling row with the whole injected charge counted, and by the headroom check, and the charge budget is gone from designs/dac8.toml. `python -m dogleg.measure.kick` holds the model against a one-cell transient at every corner and against the step bench at tt, within 4 % on the schematic, and tests/test_kick.py holds it within 20 % at ss_hot and tt. A reduced gate swing was not considered, because the sfdr bench on the extracted netlist does not exist yet.
   * - T3
     - An extraction of capacitance alone cannot see the AVDD mesh or the tie of the reference bank.
     - A met1 rail 0.14 um wide and 42 um long, fed from one end, drops 4.8 mV and leaves its units 1.06 % low. A 20 um li1 tie carrying 8 uA drops 12 mV and moves full scale by 2.6 %, which takes the worst sample from +2.64 % to about +5.3 %. With parasitics = "c" the benches see neither.
     - medium
     - The array and dac8 are extracted with parasitics = "rc", the reference ties are drawn in metal, and the drop computed from the drawn metal is held against the rc extraction.
     - In part. The source array dac8_sources is drawn with a met3 AVDD mesh, and it and dac8_array, the array with its steering bank, are extracted with parasitics = "rc" in `signoff run`. The sources bench runs on the first at every corner in `make check`, and the array bench on the second at tt. dogleg/layout/drop.py computes the AVDD drop from the drawn metal, and at tt it read 1.4 times the extraction's spread over the MSB blocks (dac8 source array, AVDD drop from the drawn metal). The LSB groups spread 0.16 to 0.26 % from the MSB cells through the in-block contact drop, which the model leaves out, and that row is pending. The reference bank has an empty placeholder in dac8_array, its metal ties are not drawn yet, and dac8 whole is issue 16.
   * - T4
     - The steering cell does not fit the pitch of the block columns.
     - The 16-unit steering cell is 29.07 um wide against a block of 21.03 um, so a bank in the column pitch needs 58 um beside an array of 42 um, and the drain lines jog past the neighbouring cells.
     - low
     - The steering cell is redrawn to the block pitch (two rows of 8 fingers), or the bank runs along the long side of the array.
     - dac8_steer is redrawn 5.855 um wide, a quarter of the block column: the cascode as four rows of four fingers over the switch pair side by side, each switch eight rows of two fingers. The steering bank dac8_steering puts one slot under every block, so each drain runs straight down on its own met2 track, and IOUTP and IOUTN cross the bank on two met3 buses of equal width and length. dac8_array holds the array and the bank and passes DRC, LVS and rc extraction in `signoff run` (dac8 source array, Steering bank and Array cell). tests/test_layout_steering.py checks each slot's place under its block, the straight drain tracks, that no drain track passes over a switch, and the output pair.
