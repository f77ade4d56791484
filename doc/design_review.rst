========================================
TX DAC design review: findings and fixes
========================================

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
     - trim.check_levels in every reading; tests/test_trim.py (five readings and the final one,
       residual within half a step, non-monotonic and missing readings fail, codes at both
       ends of the range, unequal latch levels fail).
   * - DR-3
     - At ss_1v14_m40C the switch's Vgs with body effect leaves 0.42 to 0.49 V below the
       common node, so the cascode has no margin in the first plan.
     - Serious
     - Unit source L 1u W 12u (12 um2; 15u/1.25u since case S4 of Section 3), cascode L 0.5u
       W 56u, switch W 8u, vcas from a triode replica that tracks the unit's overdrive; sizes
       from gm/ID tables with Vsb at all four corners and a static probe of the stack at code
       255.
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
     - flow/decoder.sdc constrains every sel output against a virtual clock on clk's falling
       edge, with the analog tree's insertion at the slow and fast corners (clktree runs in
       the same job, txdac/insertion.py) as capture latency and the latch bench's setup and
       hold as output delay; the sel buffers stay as synthesised. Clock to sel for the
       benches is timed on the routed block with its clock tree (failure note 4.1).
     - Bench logic_flow: rows logic_route, logic_setup and logic_hold at the slow and fast
       Liberty corners with a 5 % derate.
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
     - tests/test_cellmap.py (raster 1.28 LSB, map under 0.15 LSB); tests/test_model.py; the
       model bench's inl_gradient_lsb (row model_inl_gradient) and its raster figure.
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

2 Review of the first whole circuit
===================================

The landed circuit was read as at a design review, and some of its cases were run outside CI
at tt and at corners that no row names. The table below keeps each case with what the run
showed, the fix or the reason for none, and the run, row or test that now covers it. Every run
named here was made on this revision's circuit with `signoff sim` unless the line says
otherwise. Figures marked schematic come from schematic netlists of every block, and figures
marked extracted come from the drawn array's reduced extraction (txdac/pexreduce.py).

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - What the run showed, and the fix
     - Covered by
   * - R1
     - The latch bench clocked its cell with 40 ps edges, faster than the tree's 58 ps, with
       ideal loads, an ideal vcas and an ideal sink under a 40 um cascode.
     - The bench now clocks the cell at the far end of tree row 0 through the real
       txdac_clktree (seven real latches fill the row), with the array's 56 um cascode over
       four unit sources biased by txdac_casbias from the real txdac_fsbias, and txdac_load
       with 0.5 pF pads. With the new latch (R7) the common-node dip reads 17.7 to 29.0 mV and
       the crossing 1.098 to 1.207 V over the four corners (schematic).
     - Row switch_pair_overlap at every corner; the crossings of doc/crossings.rst.
   * - R2
     - Bias stability and start-up were judged at trim code 16 alone, while parts trim to any
       code from 0 to 31.
     - bench/bias_loop.sp and bench/startup.sp now hold copies of the loop at codes 0, 16 and
       31, each with its own reference resistor, next stage and resistor-only target. Every
       copy prints phase_margin_deg and iref_error_pct, so the rows take the worst code. At tt
       the margin reads 78.7 to 79.5 degrees and start-up 2.13 us (schematic); at the fast and
       hot crossing 78.2 degrees.
     - Rows bias_phase_margin and bias_startup at every corner, over all three codes.
   * - R3
     - The stack's headroom depends on a supply split that no locked corner covers.
     - The function bench prints iref_ratio (iref1 over iref0, 3.994 at tt, 3.877 to 4.095
       over the run) beside headroom_mv. The function bench was run at the four splits of
       avdd and dvdd at both slow corners; their figures are in doc/crossings.rst.
     - doc/crossings.rst (make crossings); row stack_headroom at the locked corners.
   * - R4
     - Most of CI's 238 core-minutes were the same trim search run again, and a fixed 20 ps
       step.
     - function, sfdr and glitch now find their code from a short reading: an operating
       point at code 255 with the latches held by initial conditions, released for 200 ps and
       checked by check_levels (about 20 s a reading). The trim bench keeps the clocked,
       four-wire production reading and also runs the short search, and fails if the two
       codes differ. The largest time step is set apart from the print step by a study
       against reltol 1e-4 and a 10 ps bound (doc/simulation_cost.rst): 100 ps for sfdr and
       function, 20 ps for glitch. The shorted dummies are out of the array's schematic, and
       the extraction's 578 dummies and split fingers are reduced to the schematic's 130
       devices. That left about 193 core-minutes. Two more causes were then found in
       ngspice's own statistics. The decoder's XSPICE devices make ngspice lower trtol from 7
       to 1 for the whole circuit; setting it back halved the sfdr, function and trim runs
       and moved their figures by at most 0.05 dB, 0.0003 LSB and 0.0001 mA, while glitch
       keeps trtol 1 because trtol 7 moved its 63-to-64 energy by 0.057 pV·s. And every
       operating point spent about 300 iterations in gmin stepping; source stepping alone
       takes about 90 and reads the same current to 0.04 uA. The trim readings' bound went
       from 20 to 100 ps by the same study. Those settings took 141 to 157 core-minutes in
       three CI runs. A second round of the study then took trtol 20 for function and the
       trim readings, which moved code error by 0.0011 LSB and the trim current by 0.0001 mA
       from a reference at ss_1v14_85C. It failed trtol 14 and 20 for sfdr there, where they
       read SFDR 0.59 and 0.54 dB above the reference (trtol 7 read 0.15 dB above it), so sfdr
       keeps trtol 7 and glitch its 20 ps bound. In the CI runs of commits 91071a2 and 4bf74c9
       the whole-circuit benches took 115 and 131 core-minutes and the whole CI 19 and 22
       minutes on 8 cores.
     - Bench trim (short_code against code); doc/simulation_cost.rst, Sections 4, 4.1, 5
       and 7.
   * - R5
     - The unit matches at about 1.6 % against the plan's 1 %, which leaves little of the INL
       limit at the tail.
     - The unit stayed at 12 um2 here (case S4 of Section 3 later scaled it by 1.25 in W and
       L). A 200-sample run of the linearity bench at tt on the
       schematic array read INL median 0.209, 90th percentile 0.313, 99th percentile 0.372
       and largest 0.412 LSB, and DNL 99th percentile 0.155 and largest 0.178 LSB. The worst
       of each set of 20 ranged from 0.265 to 0.412 LSB INL over the ten sets. The extraction
       carries capacitance only, so it moves no static figure; the drawn array alone read
       0.134 LSB DNL over 20 samples (array_dnl, extracted). The 18 % left of the INL limit at
       the largest of 200 was judged enough against a worst-of-20 row, and a larger unit
       would have moved the vcas replica and the slow-corner headroom, which hold 5.8 mV of
       margin.
     - Rows dnl, inl and array_dnl; the 200-sample run (`signoff sim signoff/txdac.toml
       linearity --corner tt_1v20_27C --samples 200`, outside CI).
   * - R6
     - Minor items.
     - The clock tree's dummy loads now equal the latch's clock input. The trim bench prints
       the search's reading of the final code (search_ma) beside the recheck. Each sel line
       carries 30 fF. Headroom of the binary cascodes uses their own Vdsat. A 100 us supply
       ramp on the bias blocks settled in 178 us from the ramp start, after both supplies
       were up (doc/crossings.rst). The tolerance sensitivity was rerun on this revision's
       netlists with the extracted array, at reltol 1e-3, 1e-4 and 1e-5 for sfdr, function,
       glitch and the trim recheck, each at its CI step and trtol: SFDR 57.074, 56.987 and
       57.084 dBc, code error 0.1732, 0.1727 and 0.1726 LSB, the three glitch energies within
       0.004 pV·s of one another and the trim current within 0.0001 mA.
     - doc/simulation_cost.rst, Section 2; doc/crossings.rst.
   * - R7
     - The clock fed through to the output in proportion to the code: about 4 LSB at code 255
       and 5.2 pV s at 63 to 64 and 191 to 192, while 127 to 128 cancelled.
     - The slave now writes two inner nodes, and a driver pulls each switch gate up from the
       slave and down weakly from the other gate, so the pair still crosses high and the
       clock's charge reaches the gates only through the driver. One held cell moved the
       output 977 uV before and 41 uV after (latch bench, tt, schematic); the cell grew from
       18 to 24 devices and its delay to 170 to 293 ps over the four corners. The glitch
       bench at tt read 0.64 LSB of feedthrough at codes 0 and 255 and 0.36 pV s at 63 to 64
       and 191 to 192 (schematic, before the array's extraction). Failure note 1.15.
     - Rows glitch_63_64, glitch_191_192, clock_feedthrough_0 and clock_feedthrough_255 (at
       most 2 LSB, which keeps an edge at a held full-scale code near 0.4 pV s).

3 Review of the drawn array
===========================

The landing that drew the array was read as at a design review, and its CI was run on a clean
clone. The table below keeps each case of that review with what the runs showed, the fix and
what now covers it. Unless a line says otherwise, the runs were made with `signoff sim` on
commit ed7f6e4, which holds the grid, the floorplan's wire loads and the larger unit, and the
whole-circuit and linearity figures simulate the drawn array's reduced extraction with the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - What the run showed, and the fix
     - Covered by
   * - S1
     - The avss grid was 0.6 um Metal1 rails and Metal2 straps joined by single 9 ohm Via1
       cuts, with the avss label at one corner of the tap ring. A mesh of the drawn geometry
       gave 1.4 mV of site-to-site spread with the whole ring tied and 6.7 mV with the corner
       alone, up to 0.33 LSB of INL and 2 to 28 % of full scale lost. Neither the
       capacitance-only extraction nor Magic's resistance extraction can see it. Serious.
     - avss is now a TopMetal1 grid: a 16.5 um strap over every site column, joined to every
       site's rail (dummies included) by the same stack of 48 cuts a level from Via1 to Via4
       and 14 TopVia1 cuts, and two TopMetal1 bars over the bottom and top dummy rows, each
       labelled avss. txdac/irdrop.py solves the drawn geometry at full scale with the kit's
       typical sheet and via resistances. With both bars tied the spread is 46.8 uV and the
       mean drop 120 uV, which give 0.06 to 0.08 % of cell current spread, INL 0.0045 to
       0.0067 LSB, DNL 0.0018 to 0.0026 LSB and 0.14 to 0.21 % of full scale lost over the
       four corners, against targets of 0.1 mV, 0.02 LSB and 1 %. With one bar alone the
       spread is 75 to 78 uV. The array's configuration ends SIGNOFF PASS.
     - doc/irdrop.rst (make irdrop); tests/test_irdrop.py; signoff/txdac_array.toml (DRC,
       LVS, extraction, array_dnl and both layout faults).
   * - S2
     - No floorplan joined the parts: the clock tree was modelled over an 8 x 8 grid of
       latches at a 15 um pitch and each switch gate carried 1 fF, while the driver's delay
       grows by about 6.8 ps per fF of gate wire at ss_1v14_m40C. Serious.
     - txdac/floorplan.py draws doc/floorplan.png (macro 278 x 285 um): the 65 switch pairs
       in drain-track order along the array's switch edge, the latches in two rows over them,
       the clock tree as a balanced binary tree in the channel between the rows (64.75 um from
       the root to each of eight leaf drivers of nine loads), the decoder beyond, the bias
       blocks at the left and the loads at the row's right end. Every wire load that the
       converter's netlists estimate comes from it, with its length, metal and the kit's
       capacitance per um: gp and gn 6.0 um (0.627 fF) in the near row and 22.0 um (2.300 fF)
       in the far row, sel 2.1 to 19.1 um (0.22 to 2.05 fF), drain lines 0.12 to 0.23 fF, the
       TopMetal1 output bus 148.8 um (27.5 fF, 0.54 ohm, 1.64 mV at full scale) and 77 fF of
       tree. The far row first ran 10.7 ps behind the near row at ss_1v14_85C, and a stronger
       pull-down did not help (failure note 3.1), so the driver's pull-up went from 2 um to
       2.5 um: the spread reads 3.3 to 7.8 ps and the common-node dip 14.5 to 24.7 mV over the
       corners. The tree reads skew 0.19 to 0.27 ps, insertion 271 to 508 ps and edges 30.5
       to 50.0 ps (20 to 80 %). The bias blocks' own local wire estimates (inside txdac_fsbias,
       txdac_opamp, txdac_trimres and txdac_casbias) stay block estimates, because the
       floorplan places those blocks but draws no wire inside them.
     - Rows latch_delay_spread (at most 10 ps), clktree_skew (at most 5 ps) and
       switch_pair_overlap at every corner; tests/test_floorplan.py; tests/test_latch_bench.py
       (the latch bench's wire loads are the floorplan's).
   * - S3
     - d_cosim launched sel 280 ps after the clock at every corner, while the capture at
       ss_1v14_m40C comes 1.50 ns after launch and the decoder's clock to sel at the slow
       Liberty corner was only estimated. Medium.
     - flow/decoder_timing.sh runs OpenSTA on the netlist that flow/decoder_power.sh builds
       (one synthesis for both, one sg13g2_buf_2 and 30 fF on each sel) at the typical, slow
       and fast Liberty corners: clock to sel 0.279, 0.461 (0.439 before the 5 % late derate)
       and 0.190 ns. The whole-circuit benches launch sel at the figure of their corner's
       Liberty (tt typical, ss slow, ff fast) and the latch bench at the one that its dvdd
       picks. The latch bench finds the latch's setup time to the falling capture edge by a
       bisection, 140 to 269 ps over the corners, and its sel slack, 742 to 920 ps (CI run of
       commit cfad661).
     - Row sel_setup_slack (at least 0) at every corner; tests/test_seltiming.py and
       tests/test_latch_bench.py.
   * - S4
     - dnl and inl ran at tt alone, while the unit's sigma is about 1.19 times higher at
       -40 C. Medium.
     - With the 12 um2 unit the fixed 20 samples at ss_1v14_m40C read INL 0.473 and DNL
       0.154 LSB, inside the limits, but 200 samples there read INL up to 0.522 LSB, with 2 of
       200 over 0.5 LSB, so about one draw of 20 samples in five would miss. The unit was
       decided again: W and L scaled together by 1.25 to 15u/1.25u (18.75 um2), whose Vdsat is
       within 1 mV of the old unit's at every corner in the nmos tables. The site grew to
       18.5 x 18.7 um and the array to 36,752 um2. The vcas replica's triode device stays at
       22u/1u, because scaled with the unit it lowered vcas and took 11 mV off the unit's
       margin at tt. At ss_1v14_m40C the fixed 20 samples now read INL 0.407 and DNL 0.123 LSB,
       and 200 samples INL up to 0.447 (99th percentile 0.412) and DNL up to 0.167 LSB, none
       over the limits. At tt 200 samples read INL up to 0.349 LSB (0.411 before). The stack's
       headroom reads 67.9 mV at ss_1v14_85C and 67.6 mV at ss_1v14_m40C (65.5 mV before).
     - Rows dnl_cold and inl_cold (20 samples at ss_1v14_m40C), dnl, inl and stack_headroom.
   * - S5
     - Statements that were not true: the array netlist's header said that the simulated
       extraction holds the dummies, doc/crossings.rst called all its crossings ones that no
       locked corner names and labelled extracted-array rows "met on the schematic", and the
       clock tree's pending line quoted tt alone. Low.
     - The header says that Magic's extraction holds the dummies and txdac/pexreduce.py drops
       them again. txdac/crossings.py names ss_1v14_m40C as a locked corner among its
       crossings and marks each row with the view that its bench simulated, and
       doc/crossings.rst was written again by `make crossings`. The clock tree's line left
       signoff/pending with its row.
     - txdac/arraynet.py, txdac/crossings.py, signoff/pending.
   * - S6
     - No figure gave the settling of the output after a full-scale step.
     - The glitch bench prints settle_ns: from the midpoint crossing of its 0 to 255 step to
       the moment after which the output stays within 0.5 LSB of its own waveform two periods
       later, while 255 still holds, so the clock's feedthrough at the same phase cancels
       (failure note 3.2). It reads 0.84 ns at tt and 0.65 to 1.07 ns over the corners (CI
       run of commit cfad661). The slow part is the common nodes' recovery after the step: at tt
       the output overshoots by about 3.8 LSB and returns with a time constant near 300 ps
       (a probe run of the glitch deck at tt on commit 3cd9ef8, schematic array).
     - glitch.settle_ns at every corner in CI; tests/test_measure.py.

4 Model, decoder flow and trim program
======================================

The model, the decoder's flow, the production trim program and the datasheet were checked
against the whole CI run of commit 71af626 and the runs named below. The table keeps what was
found, with its fix or the reason it stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 36 34 24

   * - Id
     - Finding
     - Fix or status
     - Covered by
   * - M1
     - The benches launched sel at clock to sel from the synthesised decoder with an ideal
       clock (0.461 ns at the slow corner), while the routed block's clock tree and clock
       gates put it at 1.135 ns. The latch bench's sel slack read 742 ps for 82 ps.
     - `make timing` times the routed block (failure note 4.1).
     - latch.sel_slack_ps (row sel_setup_slack); logic_flow.setup_slack_ns.
   * - M2
     - The decoder's SDC took a latch hold time of 50 ps that no run measured.
     - The latch bench searches the hold time: -73 ps (ff_1v26_m40C) to -168 ps
       (ss_1v14_m40C), so 50 ps bounds it.
     - latch.hold_ps at every corner in CI.
   * - M3
     - One OpenROAD session holds both Liberty corners, so the fast corner is judged against
       the slow analog tree's capture latency.
     - Kept: with its own tree (271 ps) the fast corner's setup slack would fall from 0.747
       to about 0.65 ns and its hold slack grow; the slow corner binds setup.
     - flow/decoder.sdc comment; logic_flow.
   * - M4
     - The row clock gate sg13g2_lgcp_1 is on the platform's default don't-use list. It is
       instantiated and routed with no violation, but no DRC or LVS of the decoder's block
       was run.
     - Open; the converter's sign-off does not judge the decoder's layout.
     - none
   * - M5
     - The model's SFDR is the quantisation ceiling at every corner (58.27 to 58.29 dBc),
       2.45 dB over the transistors at tt and 4.75 dB at ss_1v14_85C. The transistors'
       third harmonic, which the model leaves out, followed the code times the number of
       cells switching in a period in a probe comparison at tt.
     - Open; stated in the datasheet (Section 9). The goal model_sfdr_gap_db is met at tt.
     - model bench; goal model_sfdr_gap_db.
   * - M6
     - The planted vcas fault (triode device at a quarter width) must move a figure of the
       model.
     - A model bench run of the faulted copy at tt (sources of commit 39e71b5, extracted
       array) read cell_rout_kohm 1305 against 5763, model.inl_gradient_lsb 0.1023
       against 0.0991 and model.sfdr_dbc 58.314 against 58.278 dBc. The differential
       output cancels most of the effect, so the row on the cell's output resistance
       catches it.
     - Row cell_output_resistance; fault tests/faults/vcas_triode_quarter.patch.
   * - M7
     - The decoder's power is over its 2.0 mW line of the budget: 2.45 mW on the routed
       block.
     - Open in signoff/pending with the attempts (failure note 4.2). The power row is met.
     - sfdr.decoder_mw (flow/decoder_power.sh).

5 Review of the whole code range
================================

A review of the landing of Section 4 ran the benches outside CI at codes, carries and clocks
that no row named, and found that the dynamic errors depend on the output level, that the model
could not see them, and that clk had no requirement. The table keeps each case with its fix and
the run that shows it. Figures at ss_1v14_85C on the extracted array compare the slice of
commit e70d4d8 with the slice of this section, each in one glitch bench run of the same code
sequence.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Id
     - Finding
     - Fix or status
     - Run
   * - T1
     - The LSB-to-unary carries near both ends of the code range read 1.09 pV·s (3 to 4) and
       0.99 pV·s (251 to 252) at ss_1v14_85C, against 0.45 at 127 to 128, with 0.57 LSB of
       clock feedthrough at codes 0 and 255 in every period.
     - The slave's clock edge is slowed so that its clocked devices' channel charge stays off
       the switch gates (failure note 3.5): feedthrough 0.21 LSB at ss_1v14_85C. The driver's pull-downs were shortened from L 0.5 to 0.3 um, so the gates hand over faster and
       the loaded side's late current skews less (failure note 3.6). The glitch bench at
       ss_1v14_85C reads 0.869 pV·s at 3 to 4 and 0.786 at 251 to 252 (at most 1; the 0.7 aimed
       at is not met there), and 0.48, 0.45 and 0.43 pV·s at worst at tt, ss_1v14_m40C and
       ff_1v26_m40C. The slower slave edge costs 150 ps of latch delay and 47 % of its energy,
       and its 21 kOhm rhigh varies 2.4 % (sigma, 30 ngspice mismatch pairs of the kit's
       resistor model), which spreads the cells' switching instants by an estimated 3 ps
       sigma; no mismatch run of the latch was made.
     - glitch bench at ss_1v14_85C (rows glitch_carries, clock_feedthrough_0 and _255); carry
       sweep of all 63 carries (datasheet Section 3).
   * - T2
     - The model read sel at the clk pin's falling edge, before the slow corner's clock to sel
       of 1.135 ns, and took a mix of old and new bits.
     - Each cell captures at the pin's edge plus its own insertion. A test drives sel 1.18 ns
       after the rising edge; a planted copy that captures at the pin takes every code a
       period late there.
     - tests/test_model.py with tests/planted/capture_at_pin_edge.patch.
   * - T3
     - sel has half a period, and the SDC and the latch bench assumed an exact 50 % clock with
       no jitter; 82 ps of sel slack at ss_1v14_m40C left none for either.
     - clk is required to hold 45 to 55 % duty and 20 ps of peak jitter (datasheet Section 4).
       The SDC carries 0.12 ns of uncertainty on the latch clock, the latch bench runs a 45 %
       clock and takes 20 ps off its slack, and the tree's chain grew to thirteen stages
       (failure note 5.1).
     - latch bench at every corner (row sel_setup_slack: 212.8 ps at ss_1v14_m40C with the
       slice of this section); logic_flow.
   * - T4
     - The model took its parameters from an untrimmed part and left out the switching that
       depends on the output level, so its SFDR sat at the quantisation ceiling, 2.45 dB over
       the transistors at tt and 4.75 dB at ss_1v14_85C.
     - The model bench trims first and takes each cell's switching as a polynomial in its
       side's voltage from step runs at three output levels (datasheet Section 9).
       A bias memory of the array's shared lines was added (failure note 4.3). The goals hold at
       tt (0.27 dB, glitch within 0.05 pV·s) and ff_1v26_m40C (0.04 dB, 0.02 pV·s) and miss at
       both slow corners, which stay in signoff/pending (failure note 5.7).
     - model bench at every corner; goals model_sfdr_gap_CORNER_db and
       model_glitch_error_CORNER.
   * - T5
     - doc/crossings.rst showed sel slack from before the routed decoder's timing, and the
       latch bench chose its Liberty corner from dvdd.
     - The latch bench takes clock to sel from the process (failure note 5.2).
       `make crossings` was rerun on commit 0c8a95f, which the document names: every row is met
       at every crossing, with at least 97.7 ps of sel slack (ss_m40C_avdd114_dvdd126) and
       738 ps for the fast die at 1.14 V (ff_1v14_85C).
     - `make crossings`, doc/crossings.rst.
   * - T6
     - The avss grid analysis held each bar at 0 V over its area, which no drawn strap gave;
       tied at one end a bar spreads the sites by about 0.2 mV.
     - A TopMetal2 strap on TopVia2 cuts over each bar is drawn and labelled avss, and the
       analysis ties each strap at its two ends: 58.9 uV of spread with both tied, 85.9 uV
       with one (failure note 5.3).
     - `make irdrop`, doc/irdrop.rst; DRC and LVS of txdac_array.toml.
   * - T7
     - .ci/run stopped with an unbound variable where the flow was missing, the trim program
       read mA as A, and doc/spectrum_tt.png came from a schematic run of an old commit.
     - .ci/run and flow/decoder_flow.sh check the flow's files and name what is missing; a
       trim reading outside 1 to 20 mA fails naming the unit (failure note 5.4); the spectrum
       is plotted from the CI run of this section.
     - tests/test_flow_errors.py, tests/test_trim.py; sfdr bench at tt in CI.
   * - T8
     - A clean-clone CI run took 176 minutes of CPU.
     - Not met. The short trim reading and the cells' own bench cut about 5 core-minutes a
       corner, but the slowed slave clock and the model's longer step run added more: the CI
       run of commit 0c8a95f took 271 minutes of CPU (53.7 minutes of wall time, exit 0),
       against 150 aimed at (simulation cost Section 7.3). On 2 cores the run of commit
       3e2a323 took 141 minutes and 268 of CPU, over CI's 120 (Section 7.4).
     - `time bash .ci/run`, doc/simulation_cost.rst Sections 7.3 and 7.4.
   * - T9
     - The documents omitted the benches' 0.5 pF pads and the code error's sampling reference,
       and Section 7 gave an older slice's power.
     - Stated in datasheet Sections 2 and 3 and the README; Section 7 from the CI run of 1cefa58.
     - sfdr bench.
