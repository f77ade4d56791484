===================================
TX DAC simulation cost and accuracy
===================================

1 Whole-circuit decks
=====================

Every whole-circuit bench simulates txdac_analog as transistors (about 2,100 PSP devices: the
extracted array reduced to 130 devices, 130 switches, 65 latches of 24 transistors, a
48-transistor clock tree and the bias) with the decoder in Icarus through
d_cosim. Each select bit leaves the decoder through a dac_bridge with 40 ps edges and 1 kΩ of
series resistance in place of the kit's buffer, and each sel line carries 30 fF of estimated
wire capacitance, the load that the power estimate assumes. The KLU solver is used, and only the
nodes that a figure needs are saved. A run is one ngspice thread.

The transient prints every 20 ps, and its largest time step is set apart for each bench from the
study of Section 4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Largest time step
   * - function
     - 100 ps
   * - sfdr
     - 100 ps
   * - glitch
     - 20 ps
   * - trim (clocked readings)
     - 20 ps, not studied

2 Tolerance sensitivity
=======================

The main transient of the sfdr bench (141 periods, the bin-13 record repeated from t = 0) was
run at tt_1v20_27C with trim code 15 and gear integration at three relative tolerances, by
`python3 -m txdac.sensitivity reltol`, on the schematic. The three runs shared the machine with
other simulations, so the times below are wall-clock under load.

.. list-table::
   :header-rows: 1

   * - reltol
     - SFDR (dBc)
     - Time points
     - Cost per period (s)
   * - 1e-3
     - 58.146
     - 25,445
     - 9.6
   * - 1e-4
     - 58.144
     - 47,606
     - 17.0
   * - 1e-5
     - 58.148
     - 95,968
     - 33.5

The three settings agree within 0.005 dB, far inside the 0.5 dB allowed, so the sign-off
configuration uses reltol 1e-3, the loosest setting, at less than a third of the cost of 1e-5.
The largest spurs sit in bins 33, 5 and 39 at -58.1 to -59.4 dBc, the pattern of the record's
own quantisation (58.2 dBc for a perfect zero-order hold). These runs predate the wider switch
and cascode and the stiffer vcas replica of doc/failures.rst, notes 1.12 to 1.14.

3 Trim readings
===============

The trim bench runs the production search of five clocked readings, each a transient with both
pins forced four-wire to avdd - 150 mV, and reads the final code again after 76 periods. The
function, sfdr and glitch benches need only the code at their corner, and find it by the same
search on short readings. A short reading is an operating point at code 255 with sel driven
directly, the clock held low and every latch node held in its state by initial conditions,
followed by 200 ps with the latches released. It fails unless every gp and gn pair then sits at
opposite levels with gp high. Nodesets alone were tried first: the operating point fell back to
gmin stepping and left every latch undecided, gp and gn both at 1.08 V with the current split
evenly between the pins. The trim bench runs both searches at its corner, fails when they pick
different codes, and prints the clocked and the short reading of the final code beside the
recheck.

The table below gives the short search at each corner, run by `find_code_static` on the frozen
netlists of Section 4 outside sign-off, against the code of the clocked search in the CI run of
this revision. A short reading took about 20 s, a short search 83 to 110 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Short search
     - Reading of that code (mA)
     - Clocked search in CI
   * - tt_1v20_27C
     - 15
     - 5.9855
     - 15
   * - ss_1v14_85C
     - 24
     - 6.0107
     - 24
   * - ss_1v14_m40C
     - 23
     - 6.0171
     - 23
   * - ff_1v26_m40C
     - 7
     - 6.0238
     - 7

At tt the clocked readings of codes 16 and 8 (6.0643 and 5.4380 mA after 5 periods) lie within
0.01 % of the short ones. The closest call is code 7 at ff_1v26_m40C, 0.25 % under the
threshold of 6.039 mA.

4 Time step
===========

The largest time step of each main transient was chosen by `python3 -m txdac.sensitivity bound
--netlists build/work/bench/frozen`, at tt_1v20_27C with trim code 15 and no search, against a
reference at reltol 1e-4 with a 10 ps bound. A bound passes when SFDR stays within 0.2 dB, the
code error within 0.02 LSB, and each of the three glitch energies within 0.03 pV·s of the
reference. The runs used a frozen copy of spice/ at commit c903709 (latch, clock tree and array
as of that commit, with the dummy ring), so later netlist changes do not enter the table; the
decks already held the 30 fF sel lines and the glitch bench's longer code list. All figures are
from the schematic. Up to three runs went at a time, beside other simulations on the machine, so
run times are wall-clock under load.

.. list-table::
   :header-rows: 1

   * - Bench
     - reltol, bound
     - Figure
     - Time points
     - Run time (s)
     - Verdict
   * - sfdr
     - 1e-4, 10 ps
     - 55.680 dBc
     - 53,605
     - 2,421
     - reference
   * - sfdr
     - 1e-3, 20 ps
     - 55.779 dBc
     - 25,325
     - 1,156
     - pass
   * - sfdr
     - 1e-3, 50 ps
     - 55.627 dBc
     - 21,919
     - 1,140
     - pass
   * - sfdr
     - 1e-3, 100 ps
     - 55.550 dBc
     - 21,486
     - 1,109
     - pass
   * - function
     - 1e-4, 10 ps
     - 0.1442 LSB
     - 29,209
     - 1,300
     - reference
   * - function
     - 1e-3, 20 ps
     - 0.1443 LSB
     - 13,837
     - 649
     - pass
   * - function
     - 1e-3, 50 ps
     - 0.1449 LSB
     - 11,849
     - 578
     - pass
   * - function
     - 1e-3, 100 ps
     - 0.1452 LSB
     - 11,590
     - 561
     - pass
   * - glitch
     - 1e-4, 10 ps
     - 0.2186, 5.248, 5.257 pV·s
     - 9,457
     - 494
     - reference
   * - glitch
     - 1e-3, 5 ps
     - 0.2191, 5.215, 5.223 pV·s
     - 10,645
     - 392
     - 63 to 64 off by 0.034
   * - glitch
     - 1e-3, 20 ps
     - 0.2131, 5.267, 5.260 pV·s
     - 4,449
     - 229
     - pass
   * - glitch
     - 1e-3, 50 ps
     - 0.2090, 5.293, 5.361 pV·s
     - 3,763
     - 193
     - 191 to 192 off by 0.105
   * - glitch
     - 1e-3, 100 ps
     - 0.2112, 5.318, 5.482 pV·s
     - 3,651
     - 191
     - 191 to 192 off by 0.225

The glitch energies are given at 127 to 128, 63 to 64 and 191 to 192. The 127-to-128 figure
alone stays within 0.01 pV·s at every bound. The other two are about 5.2 pV·s because each
window holds the clock feedthrough of Section 5, whose sharp edges need the finer step. The
feedthrough figures move by 0.28 to 0.37 LSB of about 19 LSB from 20 ps up. The 5 ps run misses
the 63-to-64 figure by 0.004 pV·s more than allowed, which is within the reference's own step
error, and costs 1.7 times the 20 ps run.

The bounds gain less than the step count suggests. Going from 20 ps to 100 ps cuts the time
points by 15 to 18 % but the run time by only 4 % (sfdr) and 14 % (function), because the clock
and data edges of every period force short steps whatever the bound.

5 Clock feedthrough
===================

The glitch run holds codes 0 and 255 for four periods each and reads the third period of each
from a quarter period ahead of its capture edge, so both edges of the tree clock fall inside and
the code is neither changed nor launched. At tt on the frozen netlists the differential output
moved by 18.9 LSB (44 mV) from its settled level at both ends of the range, in spikes of 0.2 to
0.4 ns after each edge of ck, and by about 9 LSB around codes 63 and 191. Around mid-scale the
spikes appear alike at outp and outn and cancel in the difference, so neither the 127-to-128
energy nor SFDR, whose bins end at half the clock frequency, shows them.

The latch that now clocks both of its stages from ckb alone removes most of it. A `signoff sim`
run of the glitch bench at tt_1v20_27C on that latch and on the array without its dummy ring
read 0.64 and 0.65 LSB of feedthrough at codes 0 and 255, 0.200 pV·s at 127 to 128 and
0.360 pV·s at 63 to 64 and at 191 to 192, in 7 min 10 s. The time-step study of Section 4 was
not repeated on those netlists, and its glitch bound was set by the two energies that the old
latch's feedthrough dominated.

6 Cost of each bench
====================

The table below gives the wall-clock time of each whole-circuit bench in the CI run of this
revision, at reltol 1e-3, with eight runs sharing the machine's eight cores. Every such bench
then ran the five-reading clocked trim search (each reading about 6 periods); the trim bench then
read the final code again over 76 periods.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods after the search
     - tt_1v20_27C
     - ss_1v14_85C
   * - trim
     - 77 (recheck)
     - 22 min 48 s
     - 19 min 42 s
   * - function
     - 79
     - 23 min 50 s
     - 20 min 24 s
   * - sfdr
     - 141
     - 30 min 49 s
     - 27 min 29 s
   * - glitch
     - 11, at most 5 ps a step
     - 11 min 33 s
     - 10 min 37 s

The table below gives each bench as it stands now, run once at tt_1v20_27C on the frozen
netlists of Section 4 (`python3 -m txdac.benches BENCH` with the netlist folder pointed at the
copy), beside other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Search
     - Main transient
     - Total
     - Figures
   * - trim
     - 5 min 20 s clocked, 1 min 29 s short
     - 11 min 16 s (recheck, 77 periods at 20 ps)
     - 18 min 9 s
     - code 15 from both searches, 5.9856 mA (clocked reading 5.9860, short 5.9855)
   * - function
     - 1 min 27 s
     - 10 min 47 s (77 periods at 100 ps)
     - 12 min 17 s
     - 0.1452 LSB, 87.64 mV, iref_ratio 3.994
   * - sfdr
     - 1 min 45 s
     - 18 min 56 s (141 periods at 100 ps)
     - 20 min 42 s
     - 55.550 dBc, 12.33 mW
   * - glitch
     - 1 min 19 s
     - 4 min 32 s (25 periods at 20 ps)
     - 5 min 48 s
     - 0.2131 pV·s; 5.267 and 5.260 pV·s; 18.67 and 18.65 LSB

The four benches at four corners are estimated from CI's own times per corner (trim 11.5 to
13.2 min, function 12.3 to 14.4, sfdr 23.0 to 26.7 and glitch 8.3 to 9.3, about 238 core-minutes
in all, with 5.5 min of clocked search in each) and the ratios measured on this machine: a short
search takes 0.28 of a clocked one, the function and sfdr main transients 0.86 and 0.96 of their
20 ps runs, and the longer glitch run at 20 ps 1.33 of the old 11-period run at 5 ps (taken at
the 5 ps run's cost per period). The
estimate below adds the short search to the trim bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Per corner (min)
     - Four corners (core-min)
   * - trim
     - 13.9
     - 56
   * - function
     - 8.3
     - 33
   * - sfdr
     - 20.1
     - 80
   * - glitch
     - 6.0
     - 24
   * - Total
     -
     - 193

On a 2-core machine these four benches alone would take about 97 minutes of CI's 120. These
estimates are on the frozen netlists, which still hold the dummy ring (about a tenth of the
devices). Further cost can come from the netlist, from one ngspice session for the five short
readings (each reading spends about 6 s of its 20 s reading the netlist), and from a studied bound
on the trim bench's recheck, which was left at 20 ps.

7 Whole CI run of commit 1dd4276
================================

The table below gives the wall-clock time of each whole-circuit run in the one CI run of commit
1dd4276 (`bash .ci/run` on a clean clone, extracted array, new latch), read from the run
folders' file times. For its first 25 minutes the crossing runs shared the machine, so up to
twelve ngspice processes ran on eight cores, and these times are high by an unknown factor of
up to about 1.5; they are not a measure of the benches alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27C
     - ss_1v14_85C
     - ss_1v14_m40C
     - ff_1v26_m40C
   * - trim
     - 27 min 40 s
     - 26 min 54 s
     - 28 min 14 s
     - 29 min 21 s
   * - function
     - 21 min 40 s
     - 22 min 33 s
     - 22 min 36 s
     - 23 min 27 s
   * - sfdr
     - 23 min 32 s
     - 23 min 42 s
     - 24 min 55 s
     - 24 min 55 s
   * - glitch
     - 5 min 57 s
     - 5 min 17 s
     - 5 min 54 s
     - 5 min 48 s

They sum to about 322 core-minutes under that load. The estimate from runs on a quieter machine
is about 193 core-minutes, so the 150 core-minutes aimed at are not reached, and the item stays
in signoff/pending. The whole run took 49 minutes, over the 30 minutes aimed at on this machine.
