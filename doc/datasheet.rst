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

Every figure in this document comes from the schematic: transistor-level ngspice runs of every
analog block with estimated wire loads and the kit's junction areas, with the decoder in Icarus
through d_cosim. No block is drawn or extracted yet. Each table names the run that made it.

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
     - Bias, array and loads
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

PERFORMANCE

4 Trim
======

The search sets one bit per step from trim[4] down and keeps a bit while the differential
current at code 255 stays at or below 6.039 mA (6.0 mA plus half a nominal step). Each reading
holds outp and outn at avdd - 150 mV through four-wire forcing, with the sense at the pins and
1 Ω and 2 Ω of unequal force-path resistance, so the load currents cancel in the difference. A
reading is a clocked transient from valid latch levels, lengthened until two successive period
averages agree within 0.1 %, and fails unless every switch pair sits at opposite levels. The
trim bench reads the final code again after 76 periods (152 ns).

TRIM

5 Operation
===========

The decoder registers din on the rising edge of clk and its output register launches the 65
select bits one period later. Each cell's latch captures its bit on the falling edge of the
tree clock, which arrives 0.38 ns after clk at tt, and its driver crosses the switch gates high
(1.07 V or more at every corner) so that one switch of each pair always conducts. The latency
from the registering edge to the output's midpoint is about 3.6 ns (1.5 periods, the tree and
the cell).

6 Spectrum
==========

The plot below is the output spectrum of the sfdr bench at tt_1v20_27C.

.. image:: spectrum_tt.png

SPECTRUM_RUN
