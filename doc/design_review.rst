=======================================
TX DAC design review: findings and fixes
=======================================

1 Findings
==========

The plan of the converter was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by arithmetic, with no circuit simulated. The table below
keeps each finding with its failing case, its severity, the fix and the test or run that covers
it. Cases 1.10 and 1.11 came from a second reading of the plan and were each checked by one
reading of the whole circuit at tt_1v20_27C, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 136-period SFDR run with an 8-period lead-in puts 1.5 periods of mid-scale lead-in
       into its last 128-period window and never shows the last two codes: an ideal converter
       reads 34 dBc. The function run samples its last code after the run ends.
     - Serious
     - din repeats the record from t = 0. Each whole-circuit bench measures the converter's
       latency in its own run (first step of 16 codes or more, midpoint crossing) and places
       its window and samples from it; a window past the stop time or a missing sample fails.
     - tests/test_measure.py: ideal record with latency 58.2 dBc, mid-scale lead-in in the
       window 32 to 37 dBc, cut waveform fails. Benches function, sfdr and glitch.
   * - DR-2
     - With the clock static, each master-slave latch has three DC solutions, so a trim
       reading from an operating point can leave cells metastable and the search climbs
       five codes.
     - Serious
     - A reading is a clocked transient with din at 255, averaged over its last period, and
       fails unless every gp and gn pair sits at opposite levels with gp high. The latches
       start from the reset code's state by initial conditions.
     - trim.check_levels in every reading; tests/test_trim.py (five readings, residual within
       half a step, non-monotonic and missing readings fail, unequal latch levels fail).
   * - DR-3
     - At ss_1v14_m40C the switch's Vgs with body effect leaves 0.42 to 0.49 V below the
       common node, so the cascode has no margin in the first plan.
     - Serious
     - Unit source L 1u W 12u (12 um2), cascode L 0.5u W 56u, switch W 8u, vcas from a triode
       replica that tracks the unit's overdrive; sizes from gm/ID tables with Vsb at all four
       corners and a static probe of the stack at code 255.
     - function.headroom_mv at every corner, held by the row stack_headroom (at least 50 mV).
   * - DR-4
     - The kit's rppd adds 35 ohm um of end resistance at each end with -950 ppm/K, which
       moves the load, the LSB and the headroom.
     - Serious
     - Every resistor is sized as R = R_sheet L / W + 70 ohm um / W; the loads are 20 um by
       3.58 um.
     - Bench load: 50.0 ohm at tt, 55.0 ohm at ss (res wcs), 45.2 ohm at ff (res bcs).
   * - DR-5
     - The decoder-to-latch path is unconstrained at the slow Liberty corner.
     - Serious
     - The SDC will constrain sel against the falling edge with the tree's insertion delay as
       capture latency. The decoder's flow is not built yet.
     - Rows logic_setup and logic_hold, pending until the flow exists.
   * - DR-6
     - -55 dBc of the tone is 0.53 mV, near the default tolerance's error per solve, while a
       whole-circuit run of about 2,000 PSP devices costs tens of minutes.
     - Serious
     - Tolerance sensitivity run of sfdr at tt; KLU and a compact decoder bridge; only the
       nodes that figures need are saved.
     - doc/simulation_cost.rst.
   * - DR-7
     - A loop stuck at zero current, or pinned at a rail, is within 1 % of its own final value
       from t = 0 and passes a settling row.
     - Serious
     - The start-up target is vref / R_ref from a resistor-only trimres in the same deck; the
       run fails if the final current misses it by more than 5 %. Both supply orders run.
       bias_loop checks I_ref at its operating point and fails with no unity crossing.
     - Benches startup and bias_loop at every corner; tests/test_measure.py (a waveform that
       never rises and one pinned high both fail).
   * - DR-8
     - A mid-supply crossing of the switch drive leaves both switches off for about 31 ps and
       pulls the common node down by about 97 mV.
     - Medium
     - The driver crosses high (1.07 V or more at all four corners, 1.12 V at tt) with a
       strong pull-up and a weak keeper.
     - Bench latch: common_min_v, cross_v and common_dip_mv (row switch_pair_overlap, at most
       50 mV); row glitch.
   * - DR-9
     - A 4 % gradient over the outer site centres gives 1.42 LSB for raster order, not the
       specification's 1.3 LSB.
     - Low
     - The gradient is 0.5 % per site pitch over the array's full width.
     - tests/test_cellmap.py (raster 1.28 LSB, map under 0.15 LSB); the model bench, not built
       yet.
   * - 1.10
     - The trim reading ends before the array's gate bias has settled: 256 units put about
       27 pF on vbn, and undecided latches push the units into triode before the first edges.
     - Serious
     - Held. At tt and code 15 a reading from undecided latches read 6.033, 6.015 and
       6.008 mA in its third to fifth periods, still falling, against 5.986 mA settled. Each
       reading now starts from valid latch levels (initial conditions at the reset code), runs
       until two successive period averages agree within 0.1 %, and the trim bench reads the
       final code again after 76 periods (152 ns).
     - Bench trim (its recheck must agree within 0.1 %); row ifs_trimmed.
   * - 1.11
     - Unequal force-path resistance between tester and pins biases the trim by about 2 % per
       ohm when the pins are forced without sense.
     - Serious
     - Held. At tt and code 15, forcing through 1 ohm and 2 ohm without sense read 5.812 mA
       against 5.986 mA, 2.9 % low. The trim reading now forces both pins four-wire, with sense
       at outp and outn, through that unequal path resistance.
     - Bench trim; row ifs_trimmed.
