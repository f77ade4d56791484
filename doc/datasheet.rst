=====================================================
posttrim_txdac: 8-bit 500 MS/s transmit DAC datasheet
=====================================================

1 Description
=============

The macro is an 8-bit, 500 MS/s current-steering DAC on IHP SG13G2 that drives a 50 Ω
differential load from two on-chip 50 Ω rppd loads. Its 6.0 mA full-scale current is set by a
bias loop that forces vref across a trimmed rppd resistor, and it is trimmed in production by a
five-step search on the differential output current at code 255. The six MSBs drive 63 unary
cells and the two LSBs two binary cells, placed in an 8 × 8 array of cascoded NMOS sources
inside a dummy ring. Unary cells turn on in mirrored pairs (centro-symmetric switching).
The array's ground is a TopMetal1 grid with the same via stack at every site, so its IR drop
is common to every cell. The switch pairs stand along the array's switch edge with their
latches in two rows over them and the clock tree between the rows (Section 9).

Every figure in this document comes from transistor-level ngspice runs with the decoder in
Icarus through d_cosim. The source and cascode array is drawn (txdac/arraylayout.py) and every
bench that holds it simulates its capacitance-only extraction, reduced to the schematic's
devices (txdac/pexreduce.py); the other analog blocks are schematics with the kit's junction
areas and wire loads estimated from the floorplan of Section 9. Each table names the run that
made it and its view.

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
     - Bias, array and loads. avss leaves the array on two TopMetal1 bars, along its bottom
       edge and along its switch edge. Tie both bars to the avss pad: the grid's figures
       (Section 8) hold with both tied, and one bar alone raises the site-to-site spread
       from 47 uV to 78 uV
   * - dvdd, dvss
     - supply
     - Clock tree, retiming latches and drivers (decoder on its own standard-cell supply)
   * - clk
     - input
     - 500 MHz sample clock, CMOS levels on dvdd
   * - rst_n
     - input
     - Asynchronous reset, active low; the output goes to code 128
   * - din[7:0]
     - input
     - Straight binary code, registered on the rising edge of clk
   * - trim[4:0]
     - input
     - Static full-scale trim code; 16 is nominal and a higher code gives more current
   * - vref
     - input
     - 0.400 V reference from an outside bandgap
   * - outp, outn
     - output
     - Current outputs with their on-chip loads; v(outn) - v(outp) rises with the code

3 Performance
=============

The table below gives the specification's rows and the design's own rows with the figure at tt
and the worst figure over the corners, from the whole CI run of commit cfad661 (`signoff run
signoff/txdac.toml` in `bash .ci/run`). Every whole-circuit and linearity figure simulates the
drawn array's reduced extraction (extracted array) with the other blocks as schematics; the
bias rows simulate the bias blocks with the extracted array as their load, and the latch and
clock tree rows their schematics. The whole-circuit benches run at the trim code found at their
corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Specification
     - tt_1v20_27C
     - Worst, corner
   * - Code error against the endpoint line
     - 500 MS/s, sampled at 90 % of the period
     - at most 0.5 LSB
     - 0.142 LSB
     - 0.142 LSB, tt_1v20_27C
   * - Full-scale current after trim
     - five-step search, code 255
     - 5.88 to 6.12 mA
     - 5.988 mA
     - 6.023 mA, ff_1v26_m40C
   * - DNL
     - worst of 20 mismatch samples
     - at most 0.25 LSB
     - 0.102 LSB
     - 0.123 LSB, ss_1v14_m40C (design)
   * - INL
     - worst of 20 mismatch samples
     - at most 0.5 LSB
     - 0.328 LSB
     - 0.407 LSB, ss_1v14_m40C (design)
   * - SFDR
     - bin 13 (50.78 MHz), 128-sample record
     - at least 50 dBc (tt), 46 dBc
     - 55.8 dBc
     - 53.5 dBc, ss_1v14_85C
   * - Glitch energy
     - 127 to 128, worse direction
     - at most 1 pV·s
     - 0.299 pV·s
     - 0.445 pV·s, ss_1v14_85C
   * - Power
     - full-scale bin-13 tone, 500 MS/s
     - at most 25 mW
     - 12.08 mW
     -
   * - Bias loop phase margin
     - trim codes 0, 16 and 31
     - at least 60°
     - 78.7°
     - 77.1°, ff_1v26_m40C
   * - Bias start-up to 1 %
     - supplies ramped in 1 µs, both orders, trim codes 0, 16 and 31
     - at most 5 µs
     - 2.13 µs
     - 2.15 µs, ss_1v14_85C
   * - Stack headroom (Vds - Vdsat)
     - over the function run
     - at least 50 mV (design)
     - 89.0 mV
     - 67.6 mV, ss_1v14_m40C
   * - Glitch energy at 63 to 64 and 191 to 192
     - worse direction
     - at most 1 pV·s (design)
     - 0.429, 0.438 pV·s
     - 0.539 pV·s, ss_1v14_m40C; 0.747 pV·s, ss_1v14_85C
   * - Clock feedthrough, code held
     - codes 0 and 255
     - at most 2 LSB (design)
     - 0.64 LSB
     - 0.75 LSB, ff_1v26_m40C
   * - Settling of the full-scale step
     - midpoint to within 0.5 LSB
     -
     - 0.84 ns
     - 1.07 ns, ss_1v14_85C
   * - Latency
     - registering edge to output midpoint
     -
     - 3.63 ns
     - 3.86 ns, ss_1v14_85C

Power at tt is 9.32 mW from avdd and dvdd in the transistor run and 2.76 mW for the decoder from
OpenSTA's report_power on its Yosys netlist (sg13g2_stdcell, typical Liberty) at the record's
activity. The real-number model and the decoder's flow are not built yet, so the model's rows
and the logic flow's rows have no figure. The settling time and the latency are read by the
glitch bench; the settling time counts from the output's midpoint crossing until it stays
within 0.5 LSB of its own waveform two periods later, so the clock's feedthrough at the same
phase is left out of it.

4 Trim
======

The search sets one bit per step from trim[4] down and keeps a bit while the differential
current at code 255 stays at or below 6.039 mA (6.0 mA plus half a nominal step). Each reading
holds outp and outn at avdd - 150 mV through four-wire forcing, with the sense at the pins and
1 Ω and 2 Ω of unequal force-path resistance, so the load currents cancel in the difference. A
reading is a clocked transient from valid latch levels, lengthened until two successive period
averages agree within 0.1 %, and fails unless every switch pair sits at opposite levels. The
trim bench reads the final code again after 76 periods (152 ns).

The table below gives the code that the search found and the current read again after 76
periods in the trim bench of the CI run of commit cfad661 (extracted array).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Current after trim
   * - tt_1v20_27C
     - 15
     - 5.988 mA
   * - ss_1v14_85C
     - 24
     - 6.021 mA
   * - ss_1v14_m40C
     - 23
     - 6.020 mA
   * - ff_1v26_m40C
     - 7
     - 6.023 mA

The trim step at mid-range is 1.296 to 1.300 % at the four corners, and the range runs from
-20.8 % to +19.5 % of code 16 at tt (bench trim_steps, each bias loop copy loading its own
cascode bias and extracted array, CI run of commit cfad661).

5 Operation
===========

The decoder registers din on the rising edge of clk and its output register launches the 65
select bits one period later. OpenSTA on the decoder's netlist gives its clock to sel as 0.279 ns
at the typical Liberty corner, 0.461 ns at the slow corner with a 5 % late derate and 0.190 ns at
the fast corner (`make timing`), and the benches launch sel at the figure that matches their
corner. Each cell's latch captures its bit on the falling edge of the tree clock, which arrives
0.27 to 0.51 ns after clk with 0.19 to 0.27 ps of skew and 30.5 to 50.0 ps edges (20 to 80 %).
The latch needs sel 140 to 269 ps ahead of that edge, which leaves 742 to 920 ps of slack. Its
driver crosses the switch gates high (1.108 V at ss_1v14_m40C to 1.219 V at ff_1v26_m40C), so
that one switch of each pair always conducts, and the far latch row's longer gate wires cost 3.3
to 7.8 ps. These figures come from the clktree and latch benches in the CI run of commit cfad661
(schematic). The latency from the registering edge to the output's midpoint is 3.63 ns at tt
and 3.47 to 3.86 ns over the corners (glitch bench, same CI run, extracted array): 1.5 periods,
the tree and the cell.

6 Spectrum
==========

The plot below is the output spectrum of the sfdr bench at tt_1v20_27C.

.. image:: spectrum_tt.png

The spectrum was drawn by the main job (`make sim`, the sfdr bench at tt with trim code 15 on
commit ed7f6e4), which simulates the schematic array: it reads 55.7 dBc there, against 55.8 dBc
with the extracted array in the CI run of commit cfad661. The largest spur is the third harmonic
in bin 39. That run took 15 minutes while other runs shared the machine.

7 Array layout
==============

The plot below is the drawn source and cascode array, 193.4 um by 190.0 um (36,752 um2 from
LVS). It holds the 8 x 8 sites of 18.5 um by 18.7 um inside a ring of dummy sites tied to avss
and a substrate tap ring. Every unit device (W 15 um, L 1.25 um in two fingers) has the same
orientation, vbn and vcas run along the rows and are strapped from both sides, and each cell's
drain runs on Metal3 to the switch edge with the same length (170.3 um) between equal
neighbours, so each unary drain carries 23.0 to 24.4 fF (19.1 and 21.0 fF for the binary
cells) in the reduced extraction. The array passes the kit's KLayout DRC deck with no error
and matches its schematic in LVS (Magic and netgen), in `signoff run
signoff/txdac_array.toml`.

.. image:: array_layout.png

The plot was drawn by `python3 -m txdac.layoutplot` from build/gds/txdac_array.gds.

8 Ground grid
=============

All 6.0 mA of full scale flow into the array's avss grid at every code, so its drop is a static
error of each cell. Each site, dummies included, has the same via stack from its Metal1 rail
and Metal2 strap to a 16.5 um TopMetal1 strap over its column (48 cuts a level from Via1 to
Via4 and 14 TopVia1 cuts), and the straps end on the two avss bars. The capacitance-only
extraction does not see this grid, so it is solved from the drawn geometry with the kit's
typical sheet and via resistances by txdac/irdrop.py (`make irdrop`, doc/irdrop.rst). The
table below gives its figures with both bars tied, at full scale.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - Site-to-site spread of the drop
     - 46.8 uV
     - at most 0.1 mV
   * - Mean drop
     - 120 uV
     -
   * - Cell current spread, four corners
     - 0.06 to 0.08 %
     -
   * - INL and DNL from the grid alone
     - at most 0.0067 and 0.0026 LSB
     - at most 0.02 LSB each
   * - Full scale lost to the mean drop
     - 0.14 to 0.21 %
     - at most 1 %

9 Floorplan
===========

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
