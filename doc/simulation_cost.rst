===================================
TX DAC simulation cost and accuracy
===================================

1 Whole-circuit decks
=====================

Every whole-circuit bench simulates txdac_analog as transistors (1,898 PSP devices: the
extracted array reduced to 130 devices, 130 switches, 65 latches of 24 transistors, a
48-transistor clock tree and the bias) with the decoder in Icarus through d_cosim. Each select
bit leaves the decoder through a dac_bridge with 40 ps edges and 1 kΩ of series resistance in
place of the kit's buffer, and each sel line carries 30 fF of estimated wire capacitance, the
load that the power estimate assumes. The KLU solver is used, and only the nodes that a figure
needs are saved. A run is one ngspice thread. The latches hold 1,560 of the 1,898 devices, and
device evaluation takes over 90 % of a run (ngspice's `rusage`: 150 of 161 s of analysis in a
ten-period run at tt).

The transient prints every 20 ps. Its largest time step and its trtol are set for each bench
from the study of Section 4, and its operating point is found by source stepping (Section 5).

.. list-table::
   :header-rows: 1

   * - Bench
     - Largest time step
     - trtol
   * - function
     - 100 ps
     - 20
   * - sfdr
     - 100 ps
     - 7
   * - glitch
     - 20 ps
     - 1
   * - trim (clocked readings and recheck)
     - 100 ps
     - 20

ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as one XSPICE
device is in it (its log says "Reducing trtol to 1 for xspice 'A' devices"), and the decoder
and its bridges are such devices. trtol scales the local truncation error that the step control
allows, so at 1 every analog node is held seven times tighter than in a deck without the
decoder. The control variable xtrtol sets it ("Override trtol to 7" in the log for 7). The decks
set it per bench, from the study: 20 for function and the trim readings, which is looser than
ngspice's default of 7, 7 for sfdr and 1 for glitch.

2 Tolerance sensitivity
=======================

The main transients of sfdr, function, glitch and the trim recheck were run at tt_1v20_27C with
trim code 15 and gear integration at three relative tolerances, each at its bench's own step and
trtol (Section 1), by `python3 -m txdac.sensitivity reltol`, on a frozen copy of this revision's
netlists with the array's reduced extraction (build/frozen, the extracted view). Up to eight runs
shared the machine's eight cores, so the times are wall-clock under load. The rows of sfdr and
glitch were run before the second round of Section 4, at the same settings as now. Function and
the trim recheck were run again at trtol 20.

.. list-table::
   :header-rows: 1

   * - reltol
     - SFDR (dBc)
     - Code error (LSB)
     - Glitch 127 to 128, 63 to 64, 191 to 192 (pV·s)
     - Trim recheck (mA)
     - Run time, sfdr (s)
   * - 1e-3
     - 57.074
     - 0.1732
     - 0.3184, 0.4028, 0.4638
     - 5.9856
     - 762
   * - 1e-4
     - 56.987
     - 0.1727
     - 0.3202, 0.4065, 0.4662
     - 5.9856
     - 1,623
   * - 1e-5
     - 57.084
     - 0.1726
     - 0.3211, 0.4052, 0.4659
     - 5.9856
     - 3,422

The three settings agree within 0.10 dB of SFDR, 0.0006 LSB of code error, 0.004 pV·s of
glitch energy and 0.0001 mA of trim current, inside the allowances of Section 4, so the sign-off
configuration keeps reltol 1e-3 at less than a quarter of the cost of 1e-5. Function at trtol 7
gave code error 0.1729, 0.1727 and 0.1726 LSB over the three settings.

3 Trim readings
===============

The trim bench runs the production search of five clocked readings, each a transient with both
pins forced four-wire to avdd - 150 mV, and reads the final code again after 76 periods. The
function, sfdr and glitch benches need only the code at their corner, and find it by the same
search on short readings. A short reading is an operating point at code 255 of the blocks that
carry DC current alone: the bias, the array, the loads and the 65 switch pairs, taken from
txdac_analog with each switch's gates held at the static levels of its driver (gp at dvdd, gn
at dvss). It takes about 1.2 s, against 12 s for the earlier short reading, which held all 65
latches in their states by initial conditions and released them for 200 ps. Nodesets alone had
been tried before that: the operating point fell back to gmin stepping and left every latch
undecided, gp and gn both at 1.08 V with the current split evenly between the pins. The trim
bench runs both searches at its corner, fails when they pick different codes, and prints the
clocked and the short reading of the final code beside the recheck. In a trim bench run at tt
(commit 7106a77) both searches found code 15, with 5.9882 mA from either reading of it.

The short search at each corner, run by `find_code_static` on the frozen netlists outside
sign-off, found the same code as the clocked search in the CI run of commit 3ad3c55: 15 at
tt_1v20_27C (5.9856 mA), 24 at ss_1v14_85C (6.0107 mA), 23 at ss_1v14_m40C (6.0171 mA) and 7 at
ff_1v26_m40C (6.0238 mA). The closest call is code 7 at ff_1v26_m40C, 0.25 % under the threshold
of 6.039 mA.

4 Time step and trtol
=====================

Each bench's setting was chosen by `python3 -m txdac.sensitivity step --netlists build/frozen`,
at tt_1v20_27C with trim code 15 and no search, against a reference at reltol 1e-4 with a 10 ps
bound and ngspice's own trtol of 1. A setting passes when SFDR stays within 0.2 dB, the code
error within 0.02 LSB, each of the three glitch energies within 0.03 pV·s, and the trim recheck's
current within 0.0006 mA (a tenth of the 0.1 % to which a reading settles) of the reference.
The trim case is the recheck's run: 76 periods at code 255, forced four-wire. The netlists are
this revision's, with the array's reduced extraction. Up to eight runs went at a time, so run
times are wall-clock under load; these runs used the operating-point method of that time, dynamic
gmin stepping, which Section 5 replaced.

.. list-table::
   :header-rows: 1

   * - Bench
     - reltol, bound, trtol
     - Figure
     - Time points
     - Run time (s)
     - Verdict
   * - sfdr
     - 1e-4, 10 ps, 1
     - 57.118 dBc
     - 55,639
     - 3,326
     - reference
   * - sfdr
     - 1e-3, 100 ps, 1
     - 57.079 dBc
     - 22,336
     - 1,590
     - pass, the previous setting
   * - sfdr
     - 1e-3, 50 ps, 7
     - 57.128 dBc
     - 13,229
     - 800
     - pass
   * - sfdr
     - 1e-3, 100 ps, 7
     - 57.074 dBc
     - 12,113
     - 762
     - pass, chosen
   * - sfdr
     - 1e-3, 100 ps, 14
     - 57.303 dBc
     - 9,997
     - 644
     - pass at 0.186 dB, fails at ss_1v14_85C
   * - sfdr
     - 1e-3, 100 ps, 20
     - 57.153 dBc
     - 8,990
     - 602
     - pass, fails at ss_1v14_85C
   * - function
     - 1e-4, 10 ps, 1
     - 0.1726 LSB
     - 30,192
     - 1,930
     - reference
   * - function
     - 1e-3, 100 ps, 1
     - 0.1727 LSB
     - 12,084
     - 781
     - pass, the previous setting
   * - function
     - 1e-3, 50 ps, 7
     - 0.1727 LSB
     - 7,152
     - 445
     - pass
   * - function
     - 1e-3, 100 ps, 7
     - 0.1729 LSB
     - 6,554
     - 432
     - pass, the previous setting
   * - function
     - 1e-3, 100 ps, 14
     - 0.1731 LSB
     - 5,396
     - 372
     - pass
   * - function
     - 1e-3, 100 ps, 20
     - 0.1732 LSB
     - 4,860
     - 336
     - pass, chosen
   * - glitch
     - 1e-4, 10 ps, 1
     - 0.3197, 0.4039, 0.4646 pV·s
     - 9,735
     - 573
     - reference
   * - glitch
     - 1e-3, 20 ps, 1
     - 0.3184, 0.4028, 0.4638 pV·s
     - 4,525
     - 271
     - pass, chosen
   * - glitch
     - 1e-3, 10 ps, 7
     - 0.3183, 0.3937, 0.4574 pV·s
     - 5,547
     - 248
     - pass
   * - glitch
     - 1e-3, 20 ps, 3
     - 0.3166, 0.3603, 0.4558 pV·s
     - 3,532
     - 196
     - 63 to 64 off by 0.044
   * - glitch
     - 1e-3, 20 ps, 7
     - 0.3187, 0.3474, 0.4435 pV·s
     - 3,130
     - 161
     - 63 to 64 off by 0.057
   * - glitch
     - 1e-3, 50 ps, 7
     - 0.3173, 0.3675, 0.4576 pV·s
     - 2,219
     - 153
     - 63 to 64 off by 0.036
   * - glitch
     - 1e-3, 50 ps, 1
     - 0.3209, 0.4111, 0.4716 pV·s
     - 3,833
     - 254
     - pass
   * - glitch
     - 1e-3, 100 ps, 1
     - 0.3234, 0.4147, 0.4772 pV·s
     - 3,712
     - 250
     - pass, 0.028 off at ss_1v14_m40C
   * - trim
     - 1e-4, 10 ps, 1
     - 5.9855 mA
     - 28,741
     - 1,718
     - reference
   * - trim
     - 1e-3, 20 ps, 1
     - 5.9855 mA
     - 13,112
     - 702
     - pass, the previous setting
   * - trim
     - 1e-3, 20 ps, 7
     - 5.9855 mA
     - 9,019
     - 438
     - pass
   * - trim
     - 1e-3, 100 ps, 7
     - 5.9855 mA
     - 5,372
     - 362
     - pass, the previous setting
   * - trim
     - 1e-3, 100 ps, 14
     - 5.9855 mA
     - 4,214
     - 292
     - pass
   * - trim
     - 1e-3, 100 ps, 20
     - 5.9856 mA
     - 3,809
     - 265
     - pass, chosen

trtol 7 halves the cost of sfdr, function and the trim recheck against trtol 1, and moves their
figures by at most 0.05 dB, 0.0003 LSB and 0.0001 mA. A second round (the rows at trtol 14 and
20, and glitch at 50 and 100 ps with trtol 1) ran later on the same frozen netlists, with the
operating point by source stepping (Section 5), up to eight runs at a time. At tt, trtol 20 took
21 % less time than trtol 7 for sfdr, 22 % for function and 27 % for the trim recheck, and passed
every allowance: SFDR 0.035 dB, code error 0.0006 LSB and the trim current 0.0001 mA from the
reference. SFDR did not move in step with trtol: at trtol 14 it read 0.186 dB above the
reference, near the 0.2 dB allowance, and at 20 only 0.035. A check at the worst SFDR corner
(Section 4.1) then failed trtol 14 and 20 for sfdr by more than half a dB, so sfdr keeps trtol
7, and function and the trim readings take trtol 20. At tt the latency read 3.671 ns at trtol
20 against 3.623 ns in the reference, and no row judges it. Headroom moved 0.33 mV (88.15
against 88.48 mV).

The glitch energies are another matter: the held codes' clock feedthrough and the 63-to-64 step
need the tighter step control, and trtol 7 moved the 63-to-64 energy by 0.057 pV·s and the
feedthrough at codes 0 and 255 by 0.19 and 0.20 LSB (0.73 in the reference). The glitch bench
therefore keeps ngspice's trtol of 1. With trtol 1 its bound matters little, because the step
control holds the steps short around every edge: 100 ps passed at tt (the 191-to-192 energy
0.013 pV·s from the reference) and took 8 % less time than 20 ps. At ss_1v14_m40C it read the
191-to-192 energy 0.028 pV·s from that corner's reference, against 0.010 at 20 ps, and took 4 %
less time, so glitch keeps its 20 ps bound. The bounds gain less than the step count suggests,
because the clock and data edges of every period force short steps whatever the bound.

4.1 The settings at the slow corners
------------------------------------

`python3 -m txdac.sensitivity corner --corner NAME --code CODE` runs the reference, the setting
before the second round and the one that it proposed at another corner, with the trim code that
the search finds there in CI. It was run at ss_1v14_85C (code 24), the worst corner of sfdr,
glitch and headroom in the CI runs, for sfdr, function, glitch and the trim recheck, and at
ss_1v14_m40C (code 23), where the 191-to-192 energy moved most between the CI runs at 20 and
100 ps, for glitch. sfdr at trtol 14 was run at ss_1v14_85C beside them. The allowances are those
above, against each corner's own reference. Up to eight runs went at a time.

.. list-table::
   :header-rows: 1

   * - Corner, bench
     - reltol, bound, trtol
     - Figure
     - Run time (s)
     - Verdict
   * - ss_1v14_85C, sfdr
     - 1e-4, 10 ps, 1
     - 54.792 dBc
     - 2,404
     - reference
   * - ss_1v14_85C, sfdr
     - 1e-3, 100 ps, 7
     - 54.937 dBc
     - 740
     - pass
   * - ss_1v14_85C, sfdr
     - 1e-3, 100 ps, 14
     - 55.385 dBc
     - 499
     - FAIL
   * - ss_1v14_85C, sfdr
     - 1e-3, 100 ps, 20
     - 55.335 dBc
     - 540
     - FAIL
   * - ss_1v14_85C, function
     - 1e-4, 10 ps, 1
     - 0.1690 LSB
     - 1,391
     - reference
   * - ss_1v14_85C, function
     - 1e-3, 100 ps, 7
     - 0.1694 LSB
     - 387
     - pass
   * - ss_1v14_85C, function
     - 1e-3, 100 ps, 20
     - 0.1701 LSB
     - 279
     - pass
   * - ss_1v14_85C, glitch
     - 1e-4, 10 ps, 1
     - 0.3850, 0.4409, 0.6482 pV·s
     - 465
     - reference
   * - ss_1v14_85C, glitch
     - 1e-3, 20 ps, 1
     - 0.3789, 0.4344, 0.6360 pV·s
     - 244
     - pass
   * - ss_1v14_85C, glitch
     - 1e-3, 100 ps, 1
     - 0.3917, 0.4452, 0.6693 pV·s
     - 241
     - pass
   * - ss_1v14_85C, trim
     - 1e-4, 10 ps, 1
     - 6.0106 mA
     - 1,256
     - reference
   * - ss_1v14_85C, trim
     - 1e-3, 100 ps, 7
     - 6.0105 mA
     - 309
     - pass
   * - ss_1v14_85C, trim
     - 1e-3, 100 ps, 20
     - 6.0107 mA
     - 240
     - pass
   * - ss_1v14_m40C, glitch
     - 1e-4, 10 ps, 1
     - 0.2855, 0.3794, 0.4735 pV·s
     - 557
     - reference
   * - ss_1v14_m40C, glitch
     - 1e-3, 20 ps, 1
     - 0.2874, 0.3811, 0.4633 pV·s
     - 236
     - pass
   * - ss_1v14_m40C, glitch
     - 1e-3, 100 ps, 1
     - 0.2839, 0.3900, 0.5013 pV·s
     - 226
     - pass

At ss_1v14_85C the reference reads SFDR 54.792 dBc. trtol 7 reads 0.146 dB above it, inside the
allowance, and trtol 14 and 20 read 0.59 and 0.54 dB above it, so both fail, on the side that
flatters the row. sfdr therefore keeps trtol 7 at every corner. Function and the trim recheck
pass at trtol 20 there (0.0011 LSB and 0.0001 mA from the reference) and take it. Glitch passes
at both bounds at both corners, and its 20 ps bound stays for the reason given above.

5 Operating point
=================

Every whole-circuit deck starts from an operating point with every latch node held by initial
conditions. With ngspice's defaults, direct Newton iteration gives up after 100 iterations and
dynamic gmin stepping then converges in about 300 more; at about 45 ms an iteration that was 18
of the 24 s of a short reading, and about as much at the start of every clocked run. The decks
now skip both (`.option noopiter gminsteps=0`) and go straight to source stepping, which
converged in 87 iterations in a two-period clocked run and 92 in a short reading at tt.

The short reading at the trim code that each corner's search finds read the same current
either way, to 0.04 µA at tt and 0.01 µA at the other corners, in 8 to 17 s against 23 to 28 s
(`trim.static_current` outside sign-off, two runs at a time):

.. list-table::
   :header-rows: 1

   * - Corner, trim code
     - Source stepping (mA)
     - Gmin stepping (mA)
   * - tt_1v20_27C, 15
     - 5.98556
     - 5.98552
   * - ss_1v14_85C, 24
     - 6.01065
     - 6.01065
   * - ss_1v14_m40C, 23
     - 6.01713
     - 6.01713
   * - ff_1v26_m40C, 7
     - 6.02383
     - 6.02382

A two-period clocked run at tt gave the same differential output to 0.5 µV at every printed
point. Source stepping is not always enough: in one CI run it failed in one of 106 whole-circuit
decks (trim code 16 at ff_1v26_m40C, design failures, note 2.6). Where a log says that
source stepping failed, the deck runs once more with ngspice's own order, which converged on
that deck, so the saving holds for the runs that converge at the first try and a failure costs
one more run. A failed operating point in the second run voids it, and check_levels still fails
any reading whose latches are not set.

6 Clock feedthrough
===================

The glitch run holds codes 0 and 255 for four periods each and reads the third period of each
from a quarter period ahead of its capture edge, so both edges of the tree clock fall inside and
the code is neither changed nor launched. Around mid-scale the feedthrough appears alike at
outp and outn and cancels in the difference, so neither the 127-to-128 energy nor SFDR, whose
bins end at half the clock frequency, shows it; rows clock_feedthrough_0 and
clock_feedthrough_255 hold it at both ends. With the latch's driver stage the reference run of
Section 4 read 0.73 LSB at both ends (extracted array, tt).

7 Whole CI runs
===============

The settings of Section 1 were run in one whole CI run, of commit 91071a2 (`bash .ci/run` on a
clean clone, empty HOME, nothing else on the 8-core machine). It ended SIGNOFF OPEN for
signoff/txdac.toml, every open item a pending row, and SIGNOFF PASS for
signoff/txdac_array.toml, with every row that is built met. The table gives each whole-circuit
bench's wall-clock time, from its run folder's file times (command.log.cmd to command.log), with
up to eight runs on the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
     - Sum (min)
   * - trim
     - 6 min 21 s
     - 6 min 36 s
     - 7 min 19 s
     - 8 min 18 s
     - 28.5
   * - function
     - 5 min 11 s
     - 5 min 13 s
     - 5 min 45 s
     - 6 min 5 s
     - 22.2
   * - sfdr
     - 11 min 4 s
     - 11 min 14 s
     - 12 min 0 s
     - 12 min 10 s
     - 46.5
   * - glitch
     - 4 min 15 s
     - 4 min 1 s
     - 4 min 50 s
     - 4 min 56 s
     - 18.0
   * - Total
     -
     -
     -
     -
     - 115.3

The whole-circuit benches took 115.3 core-minutes, against the 150 aimed at. The whole run took
19 minutes (30 aimed at), with 120 minutes of user CPU time in all, from Python, Yosys, Magic and
KLayout as well as ngspice. On a machine with 2 cores the whole-circuit benches alone would take
about 58 minutes of CI's 120. The trim reading of code 16 at ff_1v26_m40C again needed the second
run of Section 5. Against the CI run of commit 3ad3c55, which ran sfdr and glitch at these same
settings and function and the trim readings at trtol 7, sfdr, glitch, dnl, inl, power, phase
margin, start-up, dip and feedthrough read the same figures. Code error moved by at most 0.0007
LSB (0.1732 at tt), the trim currents by at most 0.25 µA with the same codes, and headroom by at
most 0.35 mV (65.48 mV at ss_1v14_85C).

A second run of the same work, of commit 4bf74c9 (only the study script's help text and the
documents changed), gave the same figure for every row and took 130.8 core-minutes (trim 30.2,
function 23.1, sfdr 55.9, glitch 21.7), 22 minutes in all and 137 minutes of user CPU time. The
sfdr and glitch benches, at the same settings and figures as in the run of commit 3ad3c55, took
46.5 and 18.0 core-minutes in the one run, 55.9 and 21.7 in the other, and 59.1 and 22.4 there.
The time of a bench thus moves by up to a fifth between runs on the same machine, and each total
below is one run.

.. list-table::
   :header-rows: 1

   * - Commit
     - Settings
     - Whole-circuit benches (core-minutes)
     - Whole CI (minutes, user CPU minutes)
   * - cfc3e8b
     - trtol 7 for sfdr, function and trim, glitch at 20 ps and trtol 1
     - about 141 (its trim bench at ff_1v26_m40C stopped early on the operating point of design failures, note 2.6, and is counted at the next run's time)
     - 22, 136
   * - 3ad3c55
     - the same
     - 151.8
     - 24, 159
   * - df97339
     - the same
     - 156.7
     - 25, 163
   * - d9c843d
     - trtol 20 for sfdr, function and trim, glitch at 100 ps and trtol 1 (Section 4 set sfdr and glitch back)
     - 108.3
     - 18, 114
   * - 91071a2
     - Section 1
     - 115.3
     - 19, 120
   * - 4bf74c9
     - Section 1
     - 130.8
     - 22, 137

7.1 The repaired design
-----------------------

The design with the avss grid, the floorplan's wire loads, the balanced clock tree, the
stronger driver pull-up and the larger unit source was run in one whole CI run, of commit
cfad661 (`bash .ci/run` on a clean clone, empty HOME, nothing else on the 8-core machine). It
ended SIGNOFF OPEN for signoff/txdac.toml, every open item a pending row, and SIGNOFF PASS for
signoff/txdac_array.toml. The table gives each whole-circuit bench's wall-clock time as above,
at the settings of Section 1.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
     - Sum (min)
   * - trim
     - 7 min 35 s
     - 7 min 11 s
     - 8 min 26 s
     - 8 min 22 s
     - 31.6
   * - function
     - 6 min 23 s
     - 5 min 43 s
     - 6 min 18 s
     - 6 min 54 s
     - 25.3
   * - sfdr
     - 14 min 0 s
     - 12 min 45 s
     - 13 min 44 s
     - 14 min 3 s
     - 54.6
   * - glitch
     - 4 min 55 s
     - 4 min 34 s
     - 5 min 22 s
     - 5 min 45 s
     - 20.6
   * - Total
     -
     -
     -
     -
     - 132.2

The whole-circuit benches took 132.2 core-minutes, against the 150 aimed at, within the spread
of the earlier runs of Section 7. The whole run took 22 minutes, with 148 minutes of user CPU
time. The latch bench now runs two cells and a bisection of nine short transients for the
setup time, about 50 s a corner, and the cold linearity rows add 20 samples of a few seconds
each.
On a machine with 2 cores the whole-circuit benches alone would take about 66 minutes of CI's
120.

7.2 The model, the decoder's flow and the trim program
------------------------------------------------------

The design with the row-gated decoder, its routed block and the model bench was run in one
whole CI run, of commit 71af626 (`bash .ci/run` on a clean clone, empty HOME, nothing else on
the 8-core machine). Both configurations ended SIGNOFF PASS. The table gives each bench's
wall-clock time as above.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
     - Sum (min)
   * - trim
     - 6 min 1 s
     - 5 min 45 s
     - 6 min 34 s
     - 6 min 46 s
     - 25.1
   * - function
     - 4 min 50 s
     - 4 min 28 s
     - 5 min 10 s
     - 5 min 39 s
     - 20.2
   * - sfdr
     - 11 min 50 s
     - 10 min 34 s
     - 11 min 44 s
     - 12 min 9 s
     - 46.3
   * - glitch
     - 4 min 11 s
     - 3 min 47 s
     - 4 min 37 s
     - 4 min 59 s
     - 17.6
   * - model
     - 2 min 12 s
     - 2 min 1 s
     - 2 min 5 s
     - 2 min 17 s
     - 8.6
   * - Total
     -
     -
     -
     -
     - 117.8

The whole-circuit benches took 109.2 core-minutes, 23 less than in the run of Section 7.1 with
the same netlists and settings; the machine was the same, and no cause was looked for. The
model bench spends about 2 minutes a corner in its one-cell step run of the whole circuit and
seconds in Icarus. The decoder's flow bench (logic_flow) took 4 min 18 s, of which the three
clock tree runs for its SDC take about 2.7 minutes and the stock flow 1.3 minutes on 2 cores;
`make all` runs the same flow once more for the routed block's timing and power (4.3 minutes
of wall time). The planted faults took 4 minutes on 8 cores, most of it the model bench at
four corners for the vcas replica fault. The whole run took 26 minutes; its user CPU time was
not recorded. By the run folders, the benches and faults come to about 145 core-minutes, so on
a machine with 2 cores the run is estimated at 85 to 95 minutes with the build and the tests,
inside the 120-minute limit. It was not run on 2 cores.

7.3 The review of the whole code range
--------------------------------------

The design with the slowed slave clock (failure notes 3.5 and 3.6), the model's level-dependent
switching and bias memory, the row glitch_carries and the model's goals at every corner was run
in one whole CI run of commit 0c8a95f (`time bash .ci/run` on a clean clone, empty HOME, on the
8-core machine with `make crossings` running two jobs beside it). It ended SIGNOFF OPEN for
signoff/txdac.toml, every open item a pending row, and SIGNOFF PASS for
signoff/txdac_array.toml, and exited 0. It took 53.7 minutes of wall time and 271 minutes of
CPU time (269.7 user, 1.3 system), against the 150 minutes aimed at and 176 in the run before
this section's changes. The aim is not met. The table gives each bench's wall-clock time by its
run folder in that run; with up to ten simulations on eight cores these overstate each bench's
CPU time by about half (the glitch bench at ss_1v14_85C took 6.5 minutes alone on the same
sources and 9.9 minutes here).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
     - Sum (min)
   * - trim
     - 13.1
     - 11.6
     - 13.8
     - 13.8
     - 52.3
   * - function
     - 9.1
     - 8.1
     - 9.3
     - 10.6
     - 37.1
   * - sfdr
     - 24.0
     - 22.1
     - 24.7
     - 27.7
     - 98.5
   * - glitch
     - 11.5
     - 9.9
     - 12.0
     - 12.9
     - 46.3
   * - model
     - 11.9
     - 8.5
     - 10.3
     - 11.0
     - 41.8
   * - model_cells
     - 0.1
     - 0.1
     - 0.2
     - 0.2
     - 0.7

What was cut:

- The short trim reading became an operating point of the blocks that carry DC current
  (Section 3), 1.2 s a reading against 12 s, which took about 1 minute a corner off each of the
  trim, function, sfdr, glitch and model benches.
- The cells' output resistance has a bench of its own (model_cells, 15 s a corner), so its row
  and the planted vcas fault no longer run the model bench's step run; the three faults took
  29 s.

What was added:

- Each latch grew from 24 to 30 transistors and a resistor, and its slave clock's slow edge
  (the 21 kOhm RC of failure note 3.5) holds the time step down over a longer part of every
  period. The whole-circuit benches, almost all of their time in the latches, grew by more
  than the device count: the glitch bench at ss_1v14_85C took 4.6 minutes alone on the old
  slice and 6.5 minutes on the new one, with five carries in its sequence in both.
- The glitch sequence holds five carries (28 periods against 24).
- The model bench's step run covers three output levels and a held code for the bias memory (32
  periods at a 20 ps bound, trtol 1), about 6 minutes a corner alone against 2.

On a machine with 2 cores the run would take well over CI's 120 minutes. Bringing it back
needs a slice that keeps the feedthrough low without the slow clock edge, or whole-circuit
benches on a reduced latch netlist; neither was done.

7.4 The run on 2 cores
----------------------

The design of Section 7.3, with the model bench at a 60-minute time-out (failure note 2.8), was
run in one whole CI run of commit 3e2a323 (`bash .ci/run` on a clean clone, empty HOME, under
`taskset -c 0,1` so that it had 2 of the 8 cores of this machine, nothing else running). It
exited 0, with SIGNOFF OPEN for signoff/txdac.toml, every open item a pending row, and SIGNOFF
PASS for signoff/txdac_array.toml. It took 141.2 minutes of wall time and 268 minutes of CPU time
(266.8 user, 1.3 system), of which the build and the tests took 7.3 minutes, the sign-off of
signoff/txdac.toml 132.5 and its planted faults 0.7. It is over CI's 120 minutes by 21 minutes.
The table gives each bench's wall-clock time by its run folder, with two runs at a time on the
two cores, so that these are close to each bench's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
     - Sum (min)
   * - trim
     - 9.6
     - 8.5
     - 9.1
     - 9.4
     - 36.7
   * - function
     - 6.4
     - 5.8
     - 7.2
     - 7.0
     - 26.4
   * - sfdr
     - 17.6
     - 15.4
     - 19.2
     - 23.9
     - 76.1
   * - glitch
     - 9.2
     - 8.6
     - 10.0
     - 10.9
     - 38.7
   * - model
     - 10.8
     - 9.2
     - 10.5
     - 11.1
     - 41.6
   * - latch
     - 2.0
     - 2.2
     - 2.2
     - 2.0
     - 8.4
   * - model_cells
     - 0.2
     - 0.1
     - 0.1
     - 0.2
     - 0.6

The decoder's flow bench (logic_flow) took 10.1 minutes, so the benches in the table and it come
to 238.5 core-minutes, against the 265 that 132.5 minutes on two cores give; the rest is the
short benches and the time that one core stood idle, most of it the 11 minutes in which the model
bench at ff_1v26_m40C ran alone at the end. The model's goals at ff_1v26_m40C, which had no
figure in the project's CI run of commit cd0678b, read an SFDR gap of 0.042 dB and a glitch error
of 0.235 (model 0.4583 pV s against 0.4348 pV s from the transistor schematic with the extracted
array); the other goals read as in the pending list.

Two runs of the same design on the whole 8-core machine, eight runs at a time, took far more CPU
for the same work: the CI run of commit 1cefa58 took 82.6 minutes of wall time and 477 minutes of
CPU time and exited 0, with the model bench at 15.3 to 19.0 minutes a corner against 9.2 to 11.1
here. The project's CI run of commit cd0678b ended after 87 minutes with the model bench stopped
at ff_1v26_m40C (failure note 2.8). Wall time on 2 cores is thus set by the CPU time of this
table, which has to come down by about a fifth, to about 190 core-minutes of benches, for the
run to fit CI's 120 minutes. The ways named at the end of Section 7.3 stand; neither was done.
