=====================================================
posttrim_txdac: 8-bit 500 MS/s transmit DAC datasheet
=====================================================

1 Description
=============

The macro is an 8-bit, 500 MS/s current-steering DAC on IHP SG13G2 that drives a 50 Ω
differential load from two on-chip 50 Ω rppd loads. Its 6.0 mA full-scale current is set by a
bias loop that forces vref across a trimmed rppd resistor, and it is trimmed in production by a
five-step search on the differential output current at code 255 (Section 5). The six MSBs
drive 63 unary cells and the two LSBs two binary cells, placed in an 8 × 8 array of cascoded
NMOS sources inside a dummy ring. Unary cells turn on in mirrored pairs (centro-symmetric
switching), so a linear gradient cancels within each pair. A decoder on sg13g2_stdcell
registers the code, forms the row and column thermometers and the cell map, and registers the
65 select bits. A latch in each cell retimes its bit on the falling edge of an analog clock
tree and drives an NMOS switch pair whose gates cross high, so one switch of each pair always
conducts.

.. code-block:: text

   din[7:0], rst_n ─►┌─────────────────────┐ sel[64:0]  ┌──────────────┐ gp,gn ┌─────────────┐──► outp ◄── 50 Ω ── avdd
           clk ─┬───►│ txdac_decoder (SV)  │───────────►│ 65 x latch   │──────►│ 65 x switch │──► outn ◄── 50 Ω ── avdd
                │    │ reg, thermometer,   │            │ and driver   │       │ pair        │
                │    │ cell map, reg       │            └──────▲───────┘       └──────▲──────┘
                │    └─────────────────────┘                   │ clk (falling)        │ d[64:0]
                └──► txdac_clktree ────────────────────────────┘              ┌───────┴────────┐
   vref, trim[4:0] ► txdac_fsbias ── iref ──► txdac_casbias ── vbn, vcas ────►│ txdac_array    │
                     (loop, trimmed rppd)                                     │ 8 x 8, dummies │
                                                                              └────────────────┘

Every figure in this document names the run that made it and its view. The views are:

- extracted array: the source and cascode array drawn by txdac/arraylayout.py, simulated from
  its capacitance-only extraction reduced to the schematic's devices (txdac/pexreduce.py),
  with every other analog block as a schematic with the kit's junction areas and wire loads
  from the floorplan of Section 12;
- schematic: every analog block as a schematic;
- model: the real-number SystemVerilog model of Section 9, with parameters from block runs of
  the extracted array at the same corner;
- routed block: the decoder after the kit's stock OpenROAD flow, timed and estimated in
  OpenSTA with its extracted wires.

Whole-circuit benches run with the decoder's RTL in Icarus through d_cosim, at the trim code
that the search finds at their own corner, and launch sel at the routed decoder's clock to sel.

2 Pins
======

The macro has the pins below. Both supplies run from 1.14 to 1.26 V over -40 to 85 °C.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - Bias, array and loads. avss is two TopMetal2 straps, one over the array's bottom edge
       and one over its switch edge, each on the TopMetal1 bar below it through 950 TopVia2
       cuts. The chip's ground must land on both ends of both straps (the array's four
       corners). The grid's figures (Section 11) hold with that tie, and with one strap alone
       tied at its ends the site-to-site spread rises from 59 µV to 86 µV
   * - dvdd, dvss
     - supply
     - Clock tree, retiming latches and drivers, and the decoder's standard cells
   * - clk
     - input
     - 500 MHz sample clock, CMOS levels on dvdd
   * - rst_n
     - input
     - Asynchronous reset, active low; the output goes to code 128
   * - din[7:0]
     - input
     - Straight binary code, registered on the rising edge of clk (Section 4)
   * - trim[4:0]
     - input
     - Static full-scale trim code; 16 is nominal and a higher code gives more current
   * - vref
     - input
     - 0.400 V reference from an outside bandgap
   * - outp, outn
     - output
     - Current outputs with their on-chip loads; v(outn) - v(outp) rises with the code, and
       I(outp) - I(outn) at code 255 is the full-scale current. The dynamic figures of
       Section 3 hold with 0.5 pF of pad capacitance on each

3 Electrical characteristics
============================

The table below gives the specification's rows and the design's own rows, with the figure at
tt and the worst figure over the corners, from the whole CI run of commit 0c8a95f (`signoff run
signoff/txdac.toml` in `bash .ci/run`). The view column gives what each bench simulated. The
bias rows simulate the bias blocks with the extracted array as their load, and the latch and
clock tree rows their schematics. DNL and INL are the worst of 20 fixed-seed mismatch samples.
In the function, sfdr and glitch benches each output carries its on-chip load and 0.5 pF of pad
capacitance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Specification
     - tt_1v20_27C
     - Worst, corner
     - View
   * - Code error against the endpoint line
     - 500 MS/s, sampled 90 % of a period after the latches' capture edge (the falling edge
       of clk plus the clock tree's insertion)
     - at most 0.5 LSB
     - 0.142 LSB
     - 0.151 LSB, ss_1v14_85C
     - extracted array
   * - Full-scale current after trim
     - five-step search, code 255
     - 5.88 to 6.12 mA
     - 5.988 mA
     - 6.023 mA, ff_1v26_m40C
     - extracted array
   * - DNL
     - 20 samples
     - at most 0.25 LSB
     - 0.102 LSB
     - 0.123 LSB, ss_1v14_m40C (design's row)
     - extracted array
   * - INL
     - 20 samples
     - at most 0.5 LSB
     - 0.328 LSB
     - 0.407 LSB, ss_1v14_m40C (design's row)
     - extracted array
   * - SFDR
     - bin 13 (50.78 MHz), 128-sample record
     - at least 50 dBc (tt), 46 dBc
     - 56.9 dBc
     - 54.6 dBc, ss_1v14_85C
     - extracted array
   * - Glitch energy
     - 127 to 128, worse direction
     - at most 1 pV·s
     - 0.340 pV·s
     - 0.395 pV·s, ss_1v14_85C
     - extracted array
   * - Power
     - full-scale bin-13 tone, 500 MS/s
     - at most 25 mW
     - 12.90 mW
     - 
     - extracted array and routed block (Section 7)
   * - Bias loop phase margin
     - trim codes 0, 16 and 31
     - at least 60°
     - 78.7°
     - 77.1°, ff_1v26_m40C
     - schematic bias, extracted array
   * - Bias start-up to 1 %
     - supplies ramped in 1 µs, both orders, trim codes 0, 16 and 31
     - at most 5 µs
     - 2.13 µs
     - 2.15 µs, ss_1v14_85C
     - schematic bias, extracted array
   * - Model SFDR, bin 13
     - 128-point record
     - within 3 dB of the transistors at tt (goal)
     - 56.65 dBc (0.27 dB below)
     - 58.65 dBc at ss_1v14_85C, 4.09 dB above (open)
     - model
   * - Model SFDR, bin 409 (199.7 MHz)
     - 1024-point record
     - at least 55 dBc (stretch)
     - 64.1 dBc
     - 
     - model
   * - Model INL under a 4 % gradient
     - 0.5 % a site pitch, worst direction
     - at most 0.25 LSB (stretch)
     - 0.099 LSB (raster order 1.277 LSB)
     -
     - model
   * - Decoder route, setup and hold
     - stock OpenROAD flow, slow and fast Liberty, 5 % derate
     - no violation, no negative slack
     - 0 violations, 0.104 ns setup, 0.122 ns hold
     -
     - routed block
   * - Stack headroom (Vds - Vdsat)
     - over the function run
     - at least 50 mV (design)
     - 88.4 mV
     - 66.8 mV, ss_1v14_85C
     - extracted array
   * - Unary cell output resistance
     - outputs at avdd and avdd - 0.3 V
     - at least 2.0 MΩ (design)
     - 5.81 MΩ
     - 5.07 MΩ, ss_1v14_85C
     - extracted array
   * - Glitch energy at 63 to 64 and 191 to 192
     - worse direction
     - at most 1 pV·s (design)
     - 0.382, 0.436 pV·s
     - 0.392 pV·s, ss_1v14_85C; 0.621 pV·s, ss_1v14_85C
     - extracted array
   * - Glitch energy over the code range (glitch_carries)
     - carries 3-4, 63-64, 127-128, 191-192, 251-252, worse direction
     - at most 1 pV·s (design)
     - 0.483 pV·s
     - 0.869 pV·s (3 to 4), ss_1v14_85C
     - extracted array
   * - Clock feedthrough, code held
     - codes 0 and 255
     - at most 2 LSB (design)
     - 0.20 LSB
     - 0.21 LSB, ss_1v14_85C
     - extracted array
   * - Settling of the full-scale step
     - midpoint to within 0.5 LSB
     -
     - 0.68 ns
     - 0.88 ns, ss_1v14_85C
     - extracted array
   * - Latency
     - registering edge to output midpoint
     -
     - 3.99 ns
     - 4.35 ns, ss_1v14_m40C
     - extracted array

The remaining rows of the design were met in the same run: common-node dip at most 32.7 mV
(ff_1v26_m40C, at most 50), far-to-near latch delay spread at most 7.1 ps (ss_1v14_85C, at
most 10), sel slack to the latch's setup with a 45 % clock and 20 ps of jitter at least 212.8 ps
(ss_1v14_m40C, at least 0), clock skew at most 0.26 ps (at most 5), trim step 1.296 to 1.300 %
(1.1 to 1.5) and loads 45.2 to 55.0 Ω. The settling time counts from the output's midpoint
crossing until it stays within 0.5 LSB of its own waveform two periods later, so the clock's
feedthrough at the same phase is left out of it.

3.1 Glitch over the code range
------------------------------

The row glitch_carries takes the worst glitch over the LSB-to-unary carries 3 to 4, 63 to 64,
127 to 128, 191 to 192 and 251 to 252, both ends of the code range included. The set was
chosen from a sweep of all 63 carries on transistors at ss_1v14_85C (`make carry_sweep
CORNER=ss_1v14_85C`, sources of commit e6ba025, the slice before the driver's pull-down of
failure note 3.6, extracted array). The sweep's largest energies fall next to both ends and its
smallest near mid-scale, so the set holds the carry that the sweep found worst.

.. list-table::
   :header-rows: 1

   * - Carry
     - Energy, ss_1v14_85C
   * - 3 to 4 (worst of the sweep)
     - 1.028 pV·s
   * - 243 to 244
     - 0.998 pV·s
   * - 239 to 240
     - 0.982 pV·s
   * - 15 to 16
     - 0.966 pV·s
   * - 251 to 252
     - 0.929 pV·s
   * - 111 to 112 (least of the sweep)
     - 0.344 pV·s

With the final slice (commit fdb3e6b) the glitch bench at ss_1v14_85C reads 0.869 pV·s at 3 to
4, 0.392 at 63 to 64, 0.395 at 127 to 128, 0.621 at 191 to 192 and 0.786 at 251 to 252, with
0.21 LSB of clock feedthrough at codes 0 and 255. The sweep was not repeated on that slice, so
a carry outside the set, such as 243 to 244, was not shown to stay below 3 to 4 there. The
glitch-against-code plot of Section 10 gives the model's record of every step k to k + 1 at
each corner with the transistors' sweep as marks.

4 Timing
========

din is registered on the rising edge of clk. The decoder's output register launches the 65
select bits one period later, and each cell's latch captures its bit on the falling edge of
the analog clock tree, half a period after that. The output then follows after the latch,
driver and switch.

clk must meet the requirements below. The decoder's SDC and the latch bench hold the design to
them at every corner (Section 4.1).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Requirement
   * - Frequency
     - 500 MHz
   * - Levels
     - CMOS, rail to rail on dvdd (1.14 to 1.26 V)
   * - Duty cycle, at the 50 % crossing
     - 45 to 55 %
   * - Peak jitter, of the period and of the falling edge against the rising edge before it
     - at most 20 ps
   * - Edges, 0 to 100 %
     - 40 ps or faster, from a 50 Ω source (as simulated)
   * - Input load
     - about 3 fF, the first inverter of the clock tree (estimate)

4.1 Timing figures
------------------

The table below gives din's setup and hold times at the pins and the decoder's clock to sel,
from OpenSTA on the routed decoder with its own clock tree, clock gates and extracted wires
(`make timing`, flow/decoder_timing.sh, on commit fdb3e6b; the decoder has not changed since
commit e70d4d8). Clock to sel takes a 5 % late derate at the slow corner, and din's times take
5 % late and early derates at the slow and fast corners. A negative hold time lets din change
that long ahead of the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - din setup to the rising edge of clk
     - 0.283 ns
     - 0.535 ns
     - 0.213 ns
   * - din hold after the rising edge of clk
     - -0.141 ns
     - -0.168 ns
     - -0.060 ns
   * - Rising edge of clk to sel at the latch row
     - 0.720 ns
     - 1.180 ns
     - 0.483 ns

The analog clock tree reaches the 65 latches 0.43 ns (ff_1v26_m40C) to 0.82 ns (ss_1v14_85C)
after clk, with at most 0.27 ps of skew (clktree bench, commit e70d4d8, schematic). Its chain
of thirteen fanout-1 inverters sets most of that delay, so that the falling edge captures sel
with a 45 % high time and 20 ps of jitter. The tree's edge at the latches is 50.0 ps at
ss_1v14_85C, at the end of the 30 to 50 ps that the architecture budgets; no row judges it.

The latch bench runs a 45 % clock, launches sel at the routed block's clock to sel of the
process's Liberty corner and takes 20 ps of jitter off the slack. With the slice of commit
fdb3e6b it reads the figures below (schematic latch and tree).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27C
     - ss_1v14_m40C
     - ff_1v26_m40C
   * - Setup time of the latch
     - 196.8 ps
     - 261.0 ps
     - 133.7 ps
   * - Hold time of the latch
     - -143.2 ps
     - -123.4 ps
     - -103.1 ps
   * - sel slack to the setup time (row sel_setup_slack, at least 0)
     - 529.0 ps
     - 212.8 ps
     - 672.0 ps
   * - Delay from the latch's clock edge to the switch crossing
     - 365 ps
     - 525 ps
     - 298 ps

The decoder's flow (`logic_flow` bench) constrains every sel output against the capture edge
with the tree's insertion as capture latency, 269 ps of setup, 50 ps of hold and 0.12 ns of
clock uncertainty for the duty cycle and jitter; the routed block meets it with 0.155 ns of
setup and 0.122 ns of hold slack and no route violation (commit e70d4d8).

The latency from the registering edge of din to the output's midpoint is 3.99 ns at tt and
3.75 to 4.35 ns over the corners (glitch bench on commit fdb3e6b, extracted array): 1.5
periods, the tree, the latch, driver and switch, and the output pole. The full-scale step
settles to within 0.5 LSB in at most 0.88 ns from its midpoint crossing (ss_1v14_85C).

5 Trim procedure
================

The full-scale current is trimmed once, in production, by `python3 -m txdac.trim`. The program
calls the tester's reading as a function of the trim code and sets one bit per step from
trim[4] down: a bit is kept while the reading stays at or below 6.039 mA (6.0 mA plus half a
nominal step of 1.3 %). After five readings it reads the final code again and prints each
step, the final code, the final reading and the residual in mA, % and nominal steps. It stops
with an error on a missing or non-finite reading, on a reading that falls as the code rises,
and on a part whose residual at code 0 or 31 lies outside half a step (out of the trim range).

Each reading is taken as follows:

1. Set trim[4:0] to the trial code and hold din at 255 with clk running at 500 MHz.
2. Force outp and outn each to avdd - 150 mV through a four-wire force and sense, so that the
   load currents cancel in the difference and path resistance does not enter the reading.
3. Wait for the current to settle, then read I(outp) - I(outn) averaged over at least one
   clock period. In the simulated tester the average over a period agreed with the one
   before it within 0.1 % after 5 periods (10 ns) at every corner, and the final code read
   again after 76 periods (152 ns) moved by less than 0.01 %.

The procedure takes six readings in all. The table below gives the search at each corner
from the trim bench of the CI run of commit 71af626 (extracted array, the whole circuit as
the tester).

.. list-table::
   :header-rows: 1

   * - Corner
     - Readings (code: mA; kept codes in bold)
     - Final code
     - Final reading
     - Residual
   * - tt_1v20_27C
     - 16: 6.0667, **8**: 5.4393, **12**: 5.7530, **14**: 5.9098, **15**: 5.9882
     - 15
     - 5.9882 mA
     - -0.20 % (-0.15 steps)
   * - ss_1v14_85C
     - **16**: 5.4571, **24**: 6.0213, 28: 6.3028, 26: 6.1620, 25: 6.0916
     - 24
     - 6.0213 mA
     - +0.36 % (+0.27 steps)
   * - ss_1v14_m40C
     - **16**: 5.5211, 24: 6.0921, **20**: 5.8065, **22**: 5.9492, **23**: 6.0204
     - 23
     - 6.0204 mA
     - +0.34 % (+0.26 steps)
   * - ff_1v26_m40C
     - 16: 6.8149, 8: 6.1113, **4**: 5.7591, **6**: 5.9351, **7**: 6.0231
     - 7
     - 6.0231 mA
     - +0.39 % (+0.30 steps)

The plot below gives the full-scale current against trim code at the four corners, from
operating points of the bias loop, cascode bias, array and switches with both outputs at
avdd - 150 mV (`make plots`, txdac/trimtransfer.py, schematic, on the sources of commit
39e71b5). Code 0 gives -20.7 % and code 31 +19.4 % of code 16 at every corner, in steps of
1.29 to 1.30 %, so the range covers the ±10 % of rppd's sheet resistance and its drift over temperature.

.. image:: trim_transfer.png

6 Offsets after trim
====================

The table below gives the full-scale error after trim at each corner and the differential
output halfway between codes 127 and 128 (ideally zero), from the trim and function benches
of the CI run of commit 71af626 (extracted array, no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale after trim (recheck at 76 periods)
     - Error
     - Differential output at mid-scale
   * - tt_1v20_27C
     - 5.988 mA
     - -0.20 %
     - 0.000 mV
   * - ss_1v14_85C
     - 6.021 mA
     - +0.35 %
     - 0.001 mV
   * - ss_1v14_m40C
     - 6.020 mA
     - +0.34 %
     - 0.000 mV
   * - ff_1v26_m40C
     - 6.023 mA
     - +0.38 %
     - 0.000 mV

The residual of the search is within half a nominal step (±0.65 %) by construction. Mismatch
of the two loads (rppd, 1.5 % relative sigma of sheet resistance) adds a differential offset
that these runs leave out: with the loads 1 % apart, half the full scale (3 mA) through each
gives 1.5 mV, or 0.64 LSB, at mid-scale.

7 Power by supply
=================

The table below gives the power at 500 MS/s with the full-scale bin-13 tone, from the sfdr
bench at the four corners in the CI run of commit 1cefa58 (`bash .ci/run`, exit 0). That commit
has the circuits, the decoder and the sfdr bench of the run of Section 3 (commit 0c8a95f), and
its sfdr bench reads the same SFDR there (56.9 dBc at tt, 54.6 dBc at ss_1v14_85C) and the same
12.90 mW at tt. avdd and dvdd come from the transistor-level run (extracted array). The
decoder's standard cells are estimated by OpenSTA's report_power on the routed block with its
extracted wires, at typical Liberty and the activity of the same record simulated on its
netlist in Icarus (flow/decoder_power.sh), and the bench adds that estimate at every corner.

.. list-table::
   :header-rows: 1

   * - Supply
     - Part
     - tt_1v20_27C
     - Range over the corners
   * - avdd
     - Output current, bias loop and cascode bias
     - 7.88 mW
     - 7.52 to 8.33 mW
   * - dvdd
     - Clock tree, latches and drivers
     - 2.58 mW
     - 2.20 to 2.95 mW
   * - dvdd
     - Decoder (routed block, typical Liberty)
     - 2.44 mW
     - 2.44 mW, typical Liberty at every corner
   * - Total
     -
     - 12.90 mW
     - 12.16 to 13.72 mW

The decoder's line exceeds its 2.0 mW line of the power budget, and 0.78 mW of it is its clock
tree and clock gates (failure note 4.2, signoff/pending). The power row sets 25 mW at tt.

8 Area
======

The drawn source and cascode array takes 193.4 µm by 190.0 µm, 36,752 µm² (LVS in
`signoff run signoff/txdac_array.toml`). The macro's estimate from the floorplan of Section
12, with the switch row, two latch rows, the clock tree, the decoder (5,646 µm² of cells at
70 % utilisation, 148 µm by 57 µm), the bias blocks and the loads, is 278 µm by 289 µm, about
0.080 mm². The decoder's routed block is 150.2 µm by 59.2 µm (flow/decoder_config.mk).

9 Real-number model
===================

rtl/txdac_model.sv is a real-number SystemVerilog model of the converter for an SoC's own
simulations. It takes clk and the decoder's sel[64:0] and gives v(outp) and v(outn). Each latch
captures its sel bit at the clk pin's falling edge plus its own tree insertion, as the latches
do, so a sel bit that settles after the pin's edge but before its latch's edge is taken in the
same period. A settled cell draws its current from its side with the output conductance of that
side, I = I0 - g (avdd - V). A cell that changes sides draws, in each step of 1/256 of a period
after its latch's edge, a share of its current from the side it turns on to and from the side it
leaves. Each share is a polynomial in that side's voltage halfway through the step, through the
shares measured at three output levels and held beyond the outermost, so that the cell's delay,
edge rates and charge follow the output level. One period after its latch's edge the cell holds
its settled current. A step also disturbs the array's shared bias lines, so every settled cell's
current is scaled by 1 + b. Each step adds to b the current that it moves onto a side times a
kick per ampere, a polynomial in that side's voltage halfway through the step through the kicks
measured at three levels, and b decays with its own time constant. At every clock edge each cell
draws its feedthrough from its sides, and each output obeys C dV/dt = (avdd - V)/R - I, stepped
exactly over each step. The model runs in Icarus (`iverilog -g2012`), uses no continuous-time
construct, and writes the differential output at a fixed number of points a period.

The parameter set is a text file with one key a line: the period, avdd, each load's R and C,
each cell's current, conductance and insertion, the shares of each kind of cell (unary, 1-LSB
and 2-LSB) turning on and off at each measured level, the feedthrough of one cell after each
clock edge, and the bias memory's time constant and its kick at each level. The model bench
(`model`) first trims the part at its corner with the short trim search and then takes every
parameter from the trimmed part in three block runs: each cell's current with its output at avdd
and at avdd - 0.3 V, the loads at 3 mA, and a run of the whole circuit in which the 1-LSB cell,
the 2-LSB cell and four unary cells turn on in turn at low, middle and high output, code 0 is
held and code 255 is held for six periods at the end. The decay of outp from one of these
periods to the next gives the bias memory's time constant. Each unary step's kick is fitted to
the late part of its shares, after the memory of every earlier step has been taken out of the
period that the step is read against, and the fitted memory is then taken out of every share.
txdac/model.py checks a set and writes it as the model's input, a line with the version and the
count and then the values in the model's order, so the model reads it without parsing. A
missing, short or garbled input stops the model. An SoC team compiles rtl/txdac_model.sv with
its own bench, drives clk and the decoder's sel (or rtl/txdac_decoder.sv with din), and passes
the input with +model_input=FILE. `python3 -m txdac.model --ideal --model-input --out FILE`
writes the ideal set as input.

The table below gives the model's figures at tt from the model bench, beside the transistors'
figures of the sfdr and glitch benches and of the carry sweep at the same corner (transistor
runs on the sources of commit 9fc4a74, extracted array). The sfdr bench was also run once with
the glitch bench's solver settings, a 20 ps bound and trtol 1, in place of its own 100 ps and 7.
Each glitch energy is the worse direction of its step, each in its own bench's code sequence.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - SFDR, bin 13 of the 128-point record
     - 55.80 dBc
     - 56.00 dBc (sfdr bench), 55.84 dBc (20 ps and trtol 1); gap 0.20 dB, goal at most 3 dB
   * - Third harmonic (bin 39) of the same record
     - -55.80 dBc
     - -56.00 dBc (sfdr bench), -55.84 dBc (20 ps and trtol 1)
   * - SFDR, bin 409 of the 1024-point record
     - 64.09 dBc (at least 55)
     - not run
   * - Glitch energy, 127 to 128
     - 0.304 pV·s
     - 0.298 pV·s (glitch bench)
   * - Glitch energy, 3 to 4
     - 0.666 pV·s
     - 0.735 pV·s (carry sweep)
   * - Glitch energy, 63 to 64
     - 0.429 pV·s
     - 0.425 pV·s (glitch bench)
   * - Glitch energy, 191 to 192
     - 0.428 pV·s
     - 0.433 pV·s (glitch bench)
   * - Glitch energy, 251 to 252
     - 0.672 pV·s
     - 0.671 pV·s (carry sweep)
   * - INL under a 4 % gradient, cell map
     - 0.099 LSB (at most 0.25)
     -
   * - INL under the same gradient, raster order
     - 1.273 LSB
     -

The parameters at tt were: trim code 15, an output time constant of 84 ps (1.68 pF on each
50.0 Ω load), tree insertion 597.3 ps with 0.20 ps of spread and unary cell output resistance
5.81 MΩ. A unary cell's current moves onto its new side 167, 199 and 220 ps after its latch's
edge at drops of that side of 13, 168 and 290 mV, and off its old side 191, 195 and 196 ps
after it at drops of 9, 132 and 286 mV. The bias memory decays with 11.7 ns, and its kick is
+1027, +19 and -1148 ppm for each milliampere moved onto a side at drops of 13, 168 and 290 mV.

The model's spectrum of the bin-13 record lies within 0.1 dB of the transistors' at every
large spur, the third harmonic (bin 39) included. The third harmonic comes from the level
dependence of the switching and from the bias memory. A kick that changes sign across the
output range rises and falls at twice the tone's frequency, and it scales the difference of the
two sides' currents, so it lands on the third harmonic. Without the bias memory, and with the
step run's late offsets read as a drift of the solver, the model read -54.9 dBc there. The
sfdr bench's solver settings move the transistors' third harmonic by 0.16 dB against the glitch
bench's.

The model's latency, 3.858 ns on the glitch bench's sequence, lies within 2 ps of the glitch
bench's 3.856 ns. On the bin-13 record it reads 3.863 ns against the sfdr bench's 3.900 ns, a
bench that runs with a 100 ps bound and trtol 7 against the glitch bench's 20 ps and 1. With
the glitch bench's settings the sfdr bench reads 3.863 ns as well. Those settings took the sfdr
bench 28 minutes at tt against about 14 minutes, so CI keeps its own.

The second period after a latch's edge is left out of the measured shares because its reading,
within a few tenths of a percent of the cell's current, lies at the solver's error. A half-scale
step moves 32 cells, so that error would go into the next code's glitch. With that period kept,
a trial at tt read the glitch at 127 to 128 after code 255 is held 0.42 pV·s against the
transistors' 0.30, and the SFDR 55.14 dBc.

`make model_records` runs the model bench at one corner and then the model over every carrier
bin from 1 to 63 of the 128-point record and over every step k to k + 1. At tt (sources of
commit 9fc4a74) the SFDR reads at least 54.20 dBc at every odd bin and 48.52 dBc at its worst,
bin 48, where the record repeats every eight samples and its harmonics fold onto few bins. The
largest glitch energies, 1.09 to 1.11 pV·s, fall on the steps k to k + 1 for even k from 0 to 8
and from 246 to 254. There the clock feedthrough crosses the midpoint of the 1 LSB step about
40 ps after the capture edge, ahead of the cells, so the reference step of the measure moves
early. Without the feedthrough the step from 0 to 1 reads 0.37 pV·s. Every step with k from 10
to 244 reads at most 0.61 pV·s.

Records too long for CI were also run on the earlier model of commit 39e71b5, whose cells
switched as two ramps independent of the output level (`make model_sweep`, `make
model_montecarlo` and `make model_tone6`, with the model bench's parameter files at tt and
ss_1v14_85C). The SFDR of the 128-point record stays at or above
54.1 dBc for every odd carrier bin from 1 to 63 at both corners. Over 1,000 mismatch
samples at the unit sigma of the 20-sample linearity run at tt (1.27 % a unit source), INL reads at most 0.367 LSB (median
0.167, 99th percentile 0.317) and DNL at most 0.138 LSB; the worst of 20 samples has a median
INL of 0.285 LSB. The -6 dBFS bin-13 tone reads 52.52 dBc, against 52.50 dBc for the ideal parameter set.

10 Plots
========

The plots below come from committed scripts. Their runs are named under each.

The output spectrum of the sfdr bench at tt_1v20_27C:

.. image:: spectrum_tt.png

It was drawn from the sfdr bench's run at tt in the whole CI run of commit 0c8a95f (trim code
15, extracted array, `python3 -m txdac.plots WAVE tt_1v20_27C doc/spectrum_tt.png "extracted
array"`): 56.9 dBc. The largest spur is the third harmonic in bin 39.

INL and DNL of the sample with the largest INL of the 40 mismatch samples of the CI run of
commit 71af626 (sample 2 at ss_1v14_m40C, extracted array, `python3 -m txdac.nonlinplot`):

.. image:: inl_dnl.png

The differential output around the 127 to 128 step at tt, the worse of the run's two such
steps, from the glitch bench of the CI run of commit 71af626 (extracted array, `python3 -m
txdac.glitchplot`):

.. image:: glitch_127_128.png

SFDR of the 128-point record against output frequency from the model at the four corners, with
the transistors' bin-13 figures of the sfdr bench marked (`python3 -m txdac.modelrecords
records` on the model bench's parameter files of runs on commit fdb3e6b, extracted array, and
`python3 -m txdac.modelrecords plot`; the sfdr bench runs on the same sources). The model
follows the transistors at tt (56.65 against 56.92 dBc) and ff_1v26_m40C (58.10 against
58.14 dBc), but not at the slow corners (58.65 against 54.56 and 57.19 dBc), which stay open
in signoff/pending (failure note 5.7).

.. image:: model_sfdr.png

Glitch energy of every step k to k + 1 from the model at the four corners (the same records),
with the transistors' sweep of all 63 LSB-to-unary carries at ss_1v14_85C marked (Section 3.1,
commit e6ba025; `python3 -m txdac.carryplot`). At tt and ff_1v26_m40C the model's carries lie
within 0.05 pV·s of the glitch bench's. At the slow corners the model reads about 0.75 pV·s at
every step and up to 1.8 pV·s where a thermometer row changes (32, 64, 96, 160, 192), against
0.34 to 1.03 pV·s on the transistors, the same open item.

.. image:: glitch_carries.png

The drawn source and cascode array:

.. image:: array_layout.png

It is 193.4 µm by 190.0 µm (36,752 µm² from LVS) and holds the 8 x 8 sites of 18.5 um by 18.7 um inside a ring of dummy sites tied to avss
and a substrate tap ring. Every unit device (W 15 um, L 1.25 um in two fingers) has the same
orientation, vbn and vcas run along the rows and are strapped from both sides, and each cell's
drain runs on Metal3 to the switch edge with the same length (170.3 um) between equal
neighbours, so each unary drain carries 23.0 to 24.4 fF (19.1 and 21.0 fF for the binary
cells) in the reduced extraction. The array passes the kit's KLayout DRC deck with no error
and matches its schematic in LVS (Magic and netgen), in `signoff run
signoff/txdac_array.toml`.

The plot was drawn by `python3 -m txdac.layoutplot` from build/gds/txdac_array.gds.

11 Ground grid
==============

All 6.0 mA of full scale flow into the array's avss grid at every code, so its drop is a static
error of each cell. Each site, dummies included, has the same via stack from its Metal1 rail
and Metal2 strap to a 16.5 um TopMetal1 strap over its column (48 cuts a level from Via1 to
Via4 and 14 TopVia1 cuts), and the straps end on the two avss bars. A TopMetal2 strap over each
bar, on 950 TopVia2 cuts, is the macro's avss pin, and the chip's ground lands on its two ends.
The capacitance-only extraction does not see this grid, so it is solved from the drawn geometry
with the kit's typical sheet and via resistances by txdac/irdrop.py (`make irdrop`,
doc/irdrop.rst), with each pin strap held at 0 V at its two ends alone. The table below gives
its figures with both straps tied, at full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - Site-to-site spread of the drop
     - 58.9 uV
     - at most 0.1 mV
   * - Mean drop
     - 153 uV
     -
   * - Cell current spread, four corners
     - 0.07 to 0.11 %
     -
   * - INL and DNL from the grid alone
     - at most 0.0074 and 0.0034 LSB
     - at most 0.02 LSB each
   * - Full scale lost to the mean drop
     - 0.18 to 0.27 %
     - at most 1 %

12 Floorplan
============

The floorplan below places the blocks of the macro and gives every wire load that the
netlists estimate (txdac/floorplan.py, `make floorplan`). It is a figure, not a layout. The 65
switch pairs stand in drain-track order along the array's switch edge, the latches and drivers
in two rows over them, each latch over its own switch, and the clock tree is a balanced binary
tree in the channel between the two rows, with eight leaf drivers of nine loads each. The
decoder sits beyond the second latch row, the bias blocks at the array's left side and the
loads at the right end of the switch row's output bus.

.. image:: floorplan.png

The table below gives the wire loads taken from it, with the kit's nominal capacitance per um
(area, fringe and sidewall values of its Magic extraction rules).

.. list-table::
   :header-rows: 1

   * - Wire
     - Length and metal
     - Capacitance
   * - gp and gn, near latch row
     - 6.0 um, Metal3 0.2 um, partner 1.0 um away
     - 0.627 fF each
   * - gp and gn, far latch row
     - 22.0 um, the same
     - 2.300 fF each
   * - sel, decoder to latch
     - 2.1 to 19.1 um, Metal5 with a Metal4 jog
     - 0.22 to 2.05 fF
   * - Drain, array edge to switch
     - 1.0 um of Metal3 and a jog of up to 1.94 um
     - 0.12 to 0.23 fF
   * - outp and outn bus
     - 148.8 um, TopMetal1 5 um wide, 1.64 um apart
     - 27.5 fF each, 0.54 ohm, 1.64 mV at full scale
   * - Clock tree, root to each leaf
     - 64.75 um of Metal4 0.5 um, and a 76.5 um feed
     - 77 fF in all
