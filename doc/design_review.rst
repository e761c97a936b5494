dac8 design review
==================

The plan of dac8 was reviewed before any design work, and a second set of cases was raised later by reading the plan and the specification. Each finding is listed here with the case that fails, its severity, the fix that the plan now carries and the test or run that covers it. A finding whose test or run does not exist yet says so, and names the issue part that adds it. Items not yet met are also rows of signoff/pending.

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
     - Not built yet. The fault needs the full array, netlist and layout, and no open issue names it. It is the pending row dogleg:fault:msb_half_width.
   * - R3
     - The sizer_divides fault may not fail inl_yield.
     - A W*L swap in um2 gives sigma_u 4.2 %, where the row still passes in 83 % of seed sets.
     - high
     - The sizer works in metres, and the fault site is the unit search's acceptance test, whose swap accepts every candidate and returns the smallest device.
     - The unit search's acceptance test works in metres (dogleg/sizing/matching.py), with tests/test_sizing.py::test_fit_acceptance_just_inside_and_just_past. tests/faults/sizer_divides.patch swaps the product, and tests/test_faults.py applies it to a copy, sizes with it and finds the kit's smallest device with sigma_u of 21 % by the unpatched equations. The [[fault]] entry in signoff needs the full dac8 and is a pending row.
   * - R4
     - The CI time budget does not close.
     - 256 codes took 63 to 124 s per static run on a stand-in, and 75 such runs came to 141 to 227 core-minutes.
     - high
     - Mismatch rows read a 22-code weights bench, sfdr runs at tt only, and each bench has a measured budget.
     - benches/dac8_weights.sp solves 22 codes and builds the curve by superposition, and `python -m dogleg.measure.weights_check` holds it against the full sweep at tt and at two mismatch samples. The timed two-core signoff run needs the first extracted dac8, and the static bench is far over its 60 s budget on the schematic (dac8_schematic_results.md).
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
     - `dogleg size` prints the drain window and each device's saturation margin at all five corners, the bias amplifier's required output at each corner against a two-stage range, and the lowest output of a single-stage NMOS-input amplifier (tests/test_budget.py::test_amplifier_range_fits_and_does_not). benches/dac8_bias.sp prints the amplifier output, the reference-to-array drain difference, the cell current and the start-up error at every corner on the schematic (dac8_schematic_results.md).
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
