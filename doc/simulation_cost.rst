==================================
TX DAC simulation cost and accuracy
==================================

1 Whole-circuit decks
=====================

Every whole-circuit bench simulates txdac_analog as transistors (about 1,900 PSP devices: 256
unit sources, 64 cascodes and 180 dummy devices in the array, 130 switches, 65 latches of 18
transistors, a 48-transistor clock tree and the bias) with the decoder in Icarus through
d_cosim. Each select bit leaves the decoder through a dac_bridge with 40 ps edges and 1 kΩ of
series resistance in place of the kit's buffer, the KLU solver is used, and only the nodes that
a figure needs are saved. A run is one ngspice thread.

2 Tolerance sensitivity
=======================

The main transient of the sfdr bench (141 periods, the bin-13 record repeated from t = 0) was
run at tt_1v20_27C with trim code 15 and gear integration at three relative tolerances, by
`python3 -m txdac.sensitivity`, on the schematic. The three runs shared the machine with other
simulations, so the times below are wall-clock under load.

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

3 Cost of each bench
====================

The table below gives the wall-clock time of each whole-circuit bench in the CI run of this
revision, at reltol 1e-3, with eight runs sharing the machine's eight cores. Every such bench
first runs the five-reading trim search (each reading about 6 periods); the trim bench then reads
the final code again over 76 periods.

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

One sfdr run passes 20 minutes. The measures named for that case are in place (a compact
18-transistor latch, bridges with series resistance in place of kit buffers, only the needed
nodes saved), so the next reductions have to come from the netlist itself, such as the 180
dummy devices of the ring, which carry no current but are evaluated at every step.
