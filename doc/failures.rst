======================
TX DAC design failures
======================

1 Failures met in the first whole circuit
=========================================

Each note gives what failed, its cause and the fix. All were met in ngspice runs at the typical
corner unless a note says otherwise.

1.1 Bias copies off by the load voltage
---------------------------------------

I_ref came out 1.0 % low with uncascoded PMOS copies, because the copy drains sat at the
next stage's 0.74 V against 0.4 V on the loop device. The 1 % settling band was never reached.
The second stage and both copies were given cascodes with one resistor-biased gate, so every
upper drain sits at the same voltage whatever the load.

1.2 First-stage offset of the bias op-amp
-----------------------------------------

A plain NMOS mirror load gave 35 dB of first-stage gain and 1.7 mV of systematic offset at tt,
estimated at over 1 % of I_ref at ff_1v26_m40C. A low-voltage cascode mirror raised the loop
gain to 51 dB and brought fb within 0.08 % of vref.

1.3 Input-pair headroom of the bias op-amp at ff
------------------------------------------------

With the second stage at gm/ID 9, the gm/ID tables put its gate at 0.76 V against a tail node
of 0.785 V at ff_1v26_m40C, so one input transistor left saturation. The second stage was moved
to gm/ID 6.5 and the input pair's bodies were tied to avdd.

1.4 Cascode in triode at ss_1v14_85C
------------------------------------

The first cascode bias put the unit sources 170 mV above Vdsat and left the cascode 46 mV
below Vdsat at ss_1v14_85C (static probe at code 255). The triode device of the vcas replica
was widened from 3 um to 5 um, which gives the unit 58 to 89 mV and the cascode 55 to 294 mV
above Vdsat over the four corners.

1.5 Shared slave clock device corrupted the held output
-------------------------------------------------------

When the master flipped while the slave held, a clocked device shared by both sides joined gp
and gn for a moment, so gp fell to 0.95 V and the common node to 0.35 V. Each side was given
its own clocked device.

1.6 Code-dependent blip from the latch's slave stack
----------------------------------------------------

With the slave's clocked PMOS at the rail and the data PMOS at the switch gate, each master flip
shared the data device's charge into the held gate. The whole-circuit run showed a 16 mV output
blip half a period before each capture edge, in proportion to the number of cells that change.
The clocked device was moved next to the gate node. Its clock edge now couples the same charge
into every cell, which moves the output in proportion to the code and adds no distortion; the
lowest common node in the latch bench went from 0.518 V to 0.522 V.

1.7 Drivers crossing too low
----------------------------

A 2 um write stack against a 0.3 um keeper crossed at 0.89 V and pulled the common node down
to 0.34 V. A stronger write stack and a weak 0.15 um by 0.5 um keeper raised the crossing to
1.11 V.

1.8 Slow clock edges at the latches
-----------------------------------

The first tree gave 175 ps edges (10 to 90 %) into 11 fF of clock load per latch. The latch's
clock load was cut to 7.8 fF and the tree re-tapered at a fanout near 3, for 39 ps (20 to 80 %).

1.9 Decoder outputs a period late in d_cosim
--------------------------------------------

d_cosim delays every output by 1 ns unless told otherwise, which put sel on the latches' capture
edge. The model card sets the delay to the decoder's clock-to-sel of 0.28 ns.

1.10 Icarus shim hangs on a port wider than 32 bits
---------------------------------------------------

A 33-bit port hung ngspice, since the shim keeps one 32-bit word per port. The wrapper sends
sel out through three ports of at most 32 bits, which d_cosim joins into one node list.

1.11 Latency read from a clock blip
-----------------------------------

The first latency measurement took the first crossing of the step's midpoint after the step's
edge, and a 16 mV clock blip near mid-scale crossed it at 0.9 ns. The measurement now requires
the output to be within a quarter step of the earlier code before it looks for the crossing.

1.12 Cascode near triode at ss_1v14_85C during transitions
-----------------------------------------------------------

The first full run of the function bench found the smallest Vds - Vdsat of the cascodes at
8.7 mV at ss_1v14_85C, where the common node sat at 0.47 V and dipped about 35 mV at each
crossing. The static probe had shown 55 mV. The switch was widened from 5 um to 8 um and the
cascode from 40 um to 56 um, and the vcas replica's triode device resized, which lifts the common
node by 46 mV and gives the cascode 116 mV in the static probe at that corner.

1.13 Endpoint error from cascode-bias kicks
-------------------------------------------

The function bench read a code error of 0.40 LSB at tt and 0.51 LSB at ss_1v14_85C, with codes
0 and 255 off the line of the other codes. Each switching cell dips its common node at the
crossing, and the dip couples into vcas through the cascode's gate-drain capacitance, so the
full-scale steps at the start of the sequence pulled vcas down 5 mV at ss_1v14_85C. The unit
sources' Vds followed, and their current fell 0.2 % while the endpoints were sampled. A clocked
lead-in before the codes changed nothing, which ruled out the operating point. The vcas replica
now runs at four times the cell current (iref1 376 uA) for a faster recovery, and vcas carries
about 25 pF of NMOS capacitance beside its 2 pF MIM, which cut the dip to 2 mV.

1.14 Common-node dip over the limit at ff with the wider switch
---------------------------------------------------------------

With the 8 um switch the common node dipped 52 mV at ff_1v26_m40C in the latch bench, over the
50 mV row. A weaker clocked device made it worse (61 mV at 1.5 um), since the rising gate then
crossed lower. The slave's clocked device went from 2 um to 3 um and its data device from 3 um to
4 um, which gives 37 mV or less at all four corners with the crossing at 1.07 V or more.

1.15 Clock feedthrough in proportion to the code
-------------------------------------------------

The whole-circuit runs showed the differential output moving at every clock edge while the code
held, about -4 LSB at code 255 and little at mid-scale, so the 63-to-64 and 191-to-192 steps
read 5.2 pV·s. The slave's clocked PMOS devices sat on the switch gates (note 1.6) and kicked
both gates at each edge, and an on switch passes its gate's kick through the common node into
its output. The latch bench, clocked from a tree row, read 977 uV of deviation for one held
cell. The slave now writes two inner nodes, and a driver pulls each switch gate up from the
slave and down weakly from the other gate, so the pair still crosses high. One held cell now
reads 41 uV. The cell grew from 18 to 24 devices and its delay from 161 to 222 ps at tt.

1.16 Slow driver behind a PMOS-written slave
--------------------------------------------

The first slave with a driver was written through clocked PMOS devices on ck. The rising switch
gate is pulled up by the slave's falling node, which lagged behind a ratioed pull-down, and the
delay came to 342 ps. The slave is now written low through clocked NMOS devices on a local
inverted clock, so the falling node leads.

1.17 Master and slave open together
-----------------------------------

With the master on ck and the slave on the local inverted clock, the master opened at the
rising edge while the slave stayed transparent for the inverter's delay. A master flip then
raised the output's deviation at that edge from 43 uV to 51 uV. Both latches now run from the
inverted clock, with the master written high through clocked PMOS devices, and the flip edges
read the same as the holds.

1.18 Extracted array three times the schematic's device count
--------------------------------------------------------------

Magic extracts every finger as a device of its own and brings back the 578 shorted dummies
that LVS drops, so the array's extraction held 1,598 devices against the schematic's 320
(130 after the dummies left the schematic). In the whole circuit that would have added about
1,280 PSP devices to every run. The extraction is now reduced before simulation: fingers that
share every terminal, width and length become one device with their summed width and
junctions, and devices with every terminal on one net are dropped, while every capacitor is
kept (txdac/pexreduce.py). The reduced netlist is the one that both configurations sign off,
and signoff checks it against the schematic and Magic's capacitance.

1.19 Nodesets alone left the latches undecided
-----------------------------------------------

The first short trim reading set the latches with nodesets. ngspice fell back to gmin stepping
and left every latch undecided (gp and gn both at 1.08 V, the current split evenly). The latches
are now held by initial conditions, released for 200 ps and checked by check_levels.

1.20 Trim step under its limit at one crossing
----------------------------------------------

At the crossing of ss transistors with res and cap bcs, 1.14 V and 85 C, the trim_steps deck
read a step of 0.94 % from code 15 to 16, under the 1.1 % of its row (make crossings). There the
deck's copy at code 16 delivered 97.5 uA against the resistor's 103.4 uA, because each copy
feeds a 4u by 2u diode stand-in in place of its real load, while bias_loop, which carries the
real cascode bias and array, read within 0.3 % at code 16 and 0.5 % at code 31 at the same
crossing. The cause is the stand-in load; why it moves the current that much at this crossing
was not analysed further. Fixed:
every bias bench now loads its copies with the same next stage, txdac_casbias and the array with
its drains held at 0.5 V (bench/next_stage.sp, included by bias_loop, startup and trim_steps).
At the crossing the step now reads 1.288 %, and 1.288 to 1.300 % over all eight crossings
(make crossings, doc/crossings.rst); bias_loop and trim_steps now read the same I_ref at codes
0, 16 and 31.

2 Failures met in the sign-off configuration
=============================================

2.1 Pending rows that covered nothing
-------------------------------------

The first pending list named the stretch rows of the model and items dnl/schematic and
inl/schematic. In a configuration of kind models a stretch row without a bench gives only a
note, and no schematic item exists, so those rows covered nothing and would have failed the
run. They were replaced by rows under keys of the project's own (model, array_layout).

2.2 Deck without avdd refused
-----------------------------

The CI run refused the row decoder_cosim, because its deck never uses {vdd} while the corners set
it. The decoder and its bridges run from vdd_digital alone, and the row now says so in its
reason.

2.3 Planted-fault patch out of date
-----------------------------------

The patch of the fault lsb2_half_current stopped applying once the array's cascodes were widened,
since its context lines held the old widths, and the CI run reported the fault as an error. The
patch was made again from the current array and generator.

2.4 Schematic fault no longer reaching the simulation
-----------------------------------------------------

Once the array's layout key was set, every bench simulated the extraction of the drawn array,
so the fault lsb2_half_current, which patched the array's schematic, would no longer have moved
DNL. It now patches the layout script with the same slip (the 2-LSB cell's second unit left
unconnected). A try that rebuilt the reduced extraction under the fault and aimed it at the dnl
row failed, because signoff writes no extraction of a layout that does not match its
schematic, so the fault sits in the array's configuration and is caught by LVS. The circuit
fault of the converter's configuration is now trim1_branch_length, a trim branch drawn at the
next branch's length, which moves trim_step to 2.3 to 2.6 % at the four corners.

2.5 Linearity bench lost its drain names
----------------------------------------

A clean-up of txdac/circuit.py dropped its import of the drain names, which the linearity bench
still read through it, and the crossing runs failed with an AttributeError at their first
linearity sample. The bench now takes the names from txdac/analognet.py directly.

2.6 Operating point by source stepping alone failed at one reading
------------------------------------------------------------------

The CI run of commit cfc3e8b, the first with source stepping as the whole circuit's
operating-point method, ended SIGNOFF FAIL: at ff_1v26_m40C the trim search's clocked reading
of code 16 stopped with "source stepping failed", a singular matrix at the trim resistor's
node xdut.xfsbias.xres.n0, and a failed transient operating point, so ifs_trimmed had no value
there. The other 105 whole-circuit decks of that CI (30 clocked runs and 75 short readings)
had converged by source stepping. The same deck converged with ngspice's own order (direct Newton, then dynamic
gmin stepping) and with gmin stepping alone, but not with direct Newton followed by source
stepping. A whole-circuit deck now runs once more with ngspice's own order where its log says
that source stepping failed, and keeps the first log beside the second (circuit.run_deck,
tests/test_circuit.py).

2.7 Decoder's flow bench over its time-out
------------------------------------------

The CI run of commit d97d132 ended SIGNOFF FAIL with no value for logic_route, logic_setup and
logic_hold, because signoff stopped the logic_flow bench at its 10-minute time-out at the start
of global route. The CI run of commit e0732cf met the same time-out in clock tree synthesis and
was stopped there. Before the flow the bench simulates the clock tree and latch row at three
corners for the SDC's capture latency. Those runs took about 7 minutes alone on commit d97d132,
against 2.7 minutes in the CI run of commit 71af626, before the latch changes of notes 3.5 and
3.6. The whole bench took 9.3 minutes alone (`signoff sim signoff/txdac.toml logic_flow` on
commit d97d132, the flow 2.4 minutes of it), so beside the whole-circuit benches it ran over.
The bench now has signoff's 30-minute default, and its rows are unchanged. In the CI run of
commit 1cefa58 it took 13.5 minutes.

2.8 Model bench over its time-out
---------------------------------

The project's CI run of commit cd0678b ended SIGNOFF FAIL after 87 minutes: signoff stopped the
model bench at ff_1v26_m40C at its 20-minute time-out, so the goals model_sfdr_gap_ff_db and
model_glitch_error_ff had no figure. The bench's whole-circuit step run grew with the final slice
from about 2 minutes a corner alone to about 6 (32 periods at trtol 1, three output levels; TX DAC
simulation cost and accuracy, Section 7.2), but the bench kept the 20 minutes set for the shorter
run. In the CI run of commit 1cefa58 on the 8-core machine the bench took 15.3 to 19.0 minutes a
corner, 17.3 of the 19.0 at ff_1v26_m40C in the step run. The bench now has the 60 minutes of the
other whole-circuit benches, and its step run the 60-minute ngspice time-out of the other
whole-circuit runs in place of 30. Its rows and goals are unchanged. In the CI run of commit
3e2a323 on 2 cores it took 9.2 to 11.1 minutes a corner and gave every goal a figure (TX DAC
simulation cost and accuracy, Section 7.4).

3 Failures met in the review repairs
====================================

3.1 Far latch row behind the near row
-------------------------------------

The floorplan puts the latches in two rows over the switch row, so each cell's gp and gn wires
are 6 um (near row) or 22 um (far row) of Metal3, 0.627 fF or 2.300 fF. With the driver's 2 um
pull-up the far row ran 10.7 ps behind the near row at ss_1v14_85C (latch bench), over the 10 ps
of the row latch_delay_spread. A pull-down of 0.2 um in place of 0.15 um took only 0.2 ps off
that spread and raised the common-node dip at ff_1v26_m40C from 29 to 35 mV, because the delay
to the current's midpoint is set by the rising gate. The pull-up went from 2 um to 2.5 um, with
the pull-down back at 0.15 um: the spread is 7.8 ps at ss_1v14_85C and the dip falls at every
corner (14.5 to 24.7 mV), for 3 ps more delay and 3 fJ more energy a transition.

3.2 Full-scale step settling read through the clock's feedthrough
-----------------------------------------------------------------

The first settling measurement held the full-scale step's output against its final level up
to the next clock edge. At tt the output was still 0.85 LSB away there, on the tail of the
common node's recovery, and the rising clock edge's own feedthrough (0.68 LSB at code 255)
would have ended any longer window. The output is now held against its own waveform two
periods later, while code 255 still holds, so the clock's feedthrough at the same phase
cancels and only the step's own settling is read (measure.step_settling, with tests).

3.3 INL tail at the cold corner
-------------------------------

With the 12 um2 unit the fixed 20 samples at ss_1v14_m40C met the rows dnl_cold and inl_cold
(INL 0.473 LSB), but a 200-sample run of the linearity bench there read INL up to 0.522 LSB,
with 2 of 200 samples over the 0.5 LSB limit, because the unit's mismatch grows at -40 C. The
unit was scaled by 1.25 in W and L to 15u/1.25u, which keeps its overdrive and cuts its
mismatch by 1/1.25: 200 samples at the same corner now read INL up to 0.447 LSB.

3.4 vcas replica's triode device scaled with the unit
-----------------------------------------------------

The first try at the larger unit also scaled the vcas replica's triode device, to 27.5u/1.25u.
Its lower threshold pulled vcas, and so the units' source node, down by 11 mV, and the stack's
headroom at tt fell from 88.5 to 77.7 mV in the function bench. The triode device stays at
22u/1u, which keeps the unit's Vds - Vdsat margin at every corner, since the new unit's Vdsat is
within 1 mV of the old one's in the nmos tables.

3.5 Clock feedthrough at both ends of the code range
----------------------------------------------------

On the extracted array at ss_1v14_85C the glitch bench read 1.0 to 1.09 pV·s at the
LSB-to-unary carries near codes 0 and 255, against 0.50 at 127 to 128. At tt it read 0.74 pV·s
at 3 to 4 and 0.68 at 251 to 252 against 0.30 at 127 to 128, with 0.68 LSB of clock
feedthrough at codes 0 and 255, 0.34 pV·s of it in every period. Each cell's kick does not
depend on the output level: a slice held at the code-0, mid-scale and code-255 levels read 42
to 45 uV at each (bench/slice.sp, tt). Its sum cancels only where half of the cells sit on each
side, so it adds in full to every carry near either end. The kick came from the slave's clocked
NMOS devices. At each edge of their clock their channel charge moved t and tb by 66 and 50 mV,
the low node's share reached the on switch's gate through the driver pull-up's channel (3 mV on
gp), and the common node followed the gate, so its capacitance was charged through the on
switch from the output. With the slave's clocked gates tied high the kick fell to 2 uV. A
half-size dummy on ck made it worse, since ck leads the inverted clock by the inverter's delay,
and a keeper of twice the width took off only 3 uV, since the edge is faster than the keeper.
The slave's clocked devices now take their clock through 21 kOhm of rhigh, so on the slow edge
most of the channel charge drains through the open device and the data device. The master
still closes on the fast inverted clock, and a buffer of the slow one opens it about 130 ps
after the slave has closed, because at ff_1v26_m40C sel reaches the latch about 70 ps after the
rising edge and would otherwise pass the still open slave. A wide device at the master's rail
keeps the setup at 197 ps. One held cell reads 12.9 uV in the latch bench (45.6 before) and
10 to 11 uV in the slice deck. The glitch bench at tt now reads 0.21 and 0.20 LSB of
feedthrough at codes 0 and 255 and 0.57 pV·s at 3 to 4, 0.52 at 251 to 252 and 0.33 at 127 to
128 (0.30 before). The latch's delay went from 229 to 374 ps and its energy from 82 to 120 fJ a transition,
and the cell from 24 to 30 transistors and a resistor in a 4.1 um wide outline. The rest of each
end carry's excess is the transition itself (3.6).

3.6 Late handover onto the loaded output
----------------------------------------

With the slave clock of 3.5 the glitch bench at tt still read 0.57 pV·s at 3 to 4 and 0.52 at
251 to 252 against 0.33 at 127 to 128, and the end carries at ss_1v14_85C reached 1.03 pV·s.
A deck with the carry's unary cell and both binary cells on transistors at the output levels of
codes 3, 127 and 251 (bench/carry.sp, make carry) reads each group's differential drain
current. It gave 0.42 pV·s at the ends and 0.23 at mid-scale at tt, so it holds the level
dependence. After the gates cross at about 1.16 V, the falling gate came down at about 2 mV/ps,
because its pull-up stays partly on until the slowly rising slave node turns it off and only
31 uA pulled it down. The current moved over about 150 ps. The switch onto the loaded output
(0.9 V) needs about 20 mV more gate than the one onto the light output (1.2 V), and 18 mV at
L 0.25 um, so on that slope the group steering onto the loaded output took its current late
and the other group early. The binary cells' midpoint came 20 ps after the unary cell's at
mid-scale, and 60 and -35 ps after it at code 3 (up and down). Each group's charge left
behind its own midpoint (3.6 fC unary and 3.9 fC binary at mid-scale) cancels at mid-scale,
since the groups move in opposite directions. At code 3 it came to 1.0 fC and 6.3 fC in the
worse direction. The common node's own settling to a level 20 to 24 mV apart is a small part.
The slow slave clock of 3.5 added 0.04 to 0.06 pV·s to every carry in the deck (0.18 to 0.22
at mid-scale) through the later, slower handover. Its skew and the groups' charges hardly
moved, and the window's second half, with the rising clock edge, held 0.01 pV·s.

The driver's pull-down went from 0.15/0.5 um to 0.15/0.3 um (42 uA). The pair now crosses at
1.149 V and the falling gate comes down faster, so the handover is shorter. The skew became
+55 and -15 ps at code 3 and +25 ps at mid-scale, and the worst carry in the deck 0.32 pV·s at
both ends and 0.22 at mid-scale. No device was added. A wider switch only moved the excess
from one direction to the other (12/0.18 um: 0.38 and 0.27 pV·s at 3 to 4, against 0.26 and
0.42). A longer switch raised the common node without a smaller gate difference. A stronger
slave cross pull-up delayed the write by up to 260 ps, and a raised low level through a shared
diode left the following handover 190 to 690 ps late. In the glitch bench the end carries came
down by 0.03 and 0.10 pV·s, but 191 to 192 rose by 0.05 pV·s and is now the third largest. The
tt figures before and after the change are in the table below.

======================================  ============  ============
Figure (tt_1v20_27C)                    before        after
======================================  ============  ============
glitch 3 to 4 (pV·s)                    0.570         0.470
glitch 63 to 64 (pV·s)                  0.414         0.382
glitch 127 to 128 (pV·s)                0.327         0.340
glitch 191 to 192 (pV·s)                0.383         0.436
glitch 251 to 252 (pV·s)                0.515         0.483
feedthrough at code 0, 255 (LSB)        0.205, 0.198  0.196, 0.190
worst carry, carry deck (pV·s)          0.424         0.315
mid-scale carry, carry deck (pV·s)      0.229         0.222
crossing (V)                            1.165         1.149
common-node dip (mV)                    19.9          27.1
delay, spread (ps)                      374, 4.9      365, 4.9
setup (ps)                              196.8         196.8
transistors a latch                     30            30
======================================  ============  ============

4 Failures met in the model, the decoder's flow and the trim program
====================================================================

4.1 sel launched from an ideal clock
------------------------------------

`make timing` timed the synthesised decoder with an ideal clock, so the benches launched sel
0.279 ns (typical), 0.461 ns (slow, derated) and 0.190 ns (fast) after the clk pin. The routed
block has its own clock tree and, since the row clock gating of 4.2, a clock gate and driver in
front of each row of output registers. With the clock propagated through them and the
extracted wires, clock to sel is 0.695, 1.135 and 0.471 ns (OpenSTA on the routed block), so
the latch bench's sel slack and the benches' launch were optimistic by 0.3 to 0.7 ns. `make
timing` now runs the stock flow (`make flow`) and times its routed block, and the decoder's
own setup against the latch row is judged by the logic_flow bench with the same clock tree.

4.2 Decoder power over its budget line
--------------------------------------

The decoder took 2.76 mW against the 2.0 mW line of the power budget, most of it the clock
power of its 73 flip-flops. The output register is now clocked one thermometer row at a time
(eight groups of consecutive unary indices, each behind the kit's sg13g2_lgcp_1 and a
sg13g2_buf_8), since a sine moves consecutive indices and most rows hold from one code to the
next. With the sel load taken from the floorplan (5.5 fF) in place of a 30 fF bound, the
synthesised estimate fell to 1.67 mW. Without the buffer after each clock gate, sel missed its
setup to the latch row by 0.07 ns at the slow corner, and a clock tree built under each gate
missed it by 0.39 ns, so the tree builder leaves the gated nets alone. The estimate counted no
clock tree, and the routed block with its clock tree and extracted wires took 2.45 mW, 0.79 mW
of it in the clock network (2.44 and 0.78 mW on the present block, datasheet Section 7). A
clock tree of sg13g2_buf_2 and sg13g2_buf_4 in place of sg13g2_buf_8 gave 2.25 mW but left 42
ps of setup slack against 104 ps, so it was not taken. The line stays open in signoff/pending,
and the power row (12.90 mW against 25 mW) is met.

4.3 Model's third harmonic 1.1 dB above the transistors'
--------------------------------------------------------

The model put the third harmonic of the bin-13 record at -54.9 dBc against the transistors'
-56.0 dBc. After a unary step of the step run, the side that carries the array's current sat a
few hundredths of a percent off its settled level for tens of nanoseconds, since every
cell's current follows the array's shared bias lines as they recover from the step. The
extraction read that offset as switching current and took it out as a drift that grows from
the latch's edge, which left a different part of it in the shares at each level, so the
switching's level dependence came out too strong. The model now carries a bias memory, a kick
per ampere moved at each level that decays with a time constant read from the held last code,
and the extraction takes the memory of every earlier step out of each step's reference period
before it reads the shares. The model reads 55.80 dBc against 55.84 dBc on the transistors at
the glitch bench's solver settings.

5 Failures met in the review of the whole code range
====================================================

5.1 Capture edge with no room for duty cycle or jitter
------------------------------------------------------

sel is launched on the rising edge of clk and captured on the falling edge plus the clock tree's
insertion, so it has half a period. The decoder's SDC and the latch bench assumed an exact 50 %
clock with no jitter, and the latch bench read 82 ps of sel slack at ss_1v14_m40C. A 45 % high
time moves the capture edge 100 ps earlier and 20 ps of peak jitter another 20 ps, which that
slack does not cover. The SDC now gives the latch clock 0.12 ns of setup and hold uncertainty
and clk 20 ps, the latch bench drives clk with a 900 ps high time and takes the 20 ps off its
slack, and the clock tree's delay chain grew from five to thirteen inverters at fanout 1, which
moves every capture edge 0.22 to 0.31 ns later. The latch bench read 207.2 ps of sel slack at
ss_1v14_m40C and 231.2 ps at ss_1v14_85C on commit e70d4d8, and 212.8 ps at ss_1v14_m40C with
the slice of notes 3.5 and 3.6. A full-period path (capture on the next rising edge)
was weighed and not taken, because its hold check would need clock to sel later than the slow
tree's insertion.

5.2 Latch bench timed with the library of the supply
----------------------------------------------------

The latch bench chose the decoder's Liberty corner from dvdd, since a deck sees its supplies and
temperature but not its process. A fast die at 1.14 V was then timed with the slow library and a
slow die at 1.26 V with the fast one, which is wrong both ways at the crossings. The bench is now
run by txdac/latchbench.py, which reads the process of the corner and passes the matching clock
to sel into the deck.

5.3 avss bars solved as ideal ground
------------------------------------

The first analysis of the array's avss grid held each TopMetal1 bar at 0 V over its whole area,
which only a strap over the bar would give, and none was drawn. Tied at one end, a bar gives a
spread of about 0.2 mV, twice the 0.1 mV target. A TopMetal2 strap, labelled avss, now lies over
each bar on 950 TopVia2 cuts, and the analysis ties each strap at its two ends alone: the spread
is 58.9 uV with both straps tied and 85.9 uV with one (irdrop analysis of the drawn geometry,
`make irdrop`).

5.4 Trim readings in the wrong unit
-----------------------------------

The trim program took a tester's readings written in mA as amperes and reported every part as
outside the trim range. A reading outside 1 to 20 mA, far from any part's full scale, now fails
with a message that names the unit.

5.5 Model captured at the clk pin's edge
----------------------------------------

The model read sel at the clk pin's falling edge, while the latches capture about 0.5 to 0.8 ns
later, after the clock tree. At the slow Liberty corner the routed decoder's clock to sel is
1.135 ns, later than the pin's edge, so a model driven by the timed decoder took a mix of old
and new bits. Each cell now captures at the pin's edge plus its own insertion from the step
run. A test launches sel 1.18 ns after the rising edge, and a planted copy that captures at the
pin takes every code a period late there while it passes at 0.72 ns.

5.6 Model parameters from an untrimmed part
-------------------------------------------

The model bench took its parameters from a part at trim code 16, which is 13.5 % over full
scale at ff_1v26_m40C and 9 % under at ss_1v14_85C, so every current, drop and level of the
model was off at those corners. The bench now runs the short trim search at its corner first
and takes every parameter from the trimmed part.

5.7 Model at the slow corners
-----------------------------

With the slice of notes 3.5 and 3.6 (commit fdb3e6b), the model bench read 1.58 to 1.96 pV·s
of glitch at the five carries of the glitch bench at ss_1v14_85C and 1.59 to 1.96 pV·s at
ss_1v14_m40C, against 0.39 to 0.87 and 0.32 to 0.45 pV·s on the transistors, and an SFDR of
58.65 dBc at both, against 54.56 and 57.19 dBc. At tt and ff_1v26_m40C it agrees within
0.3 dB and 0.05 pV·s. In the glitch bench's sequence the model's output drifts by about 2 LSB
over the period after the step from code 255 to 127, which the transistors do not show, and its
record of every step reads about 0.75 pV·s everywhere with peaks of 1.8 pV·s where a
thermometer row changes. Neither the bias memory of note 4.3 with its kicks set to zero nor
switching tables scaled to end at the cell's full current moved the figures at ss_1v14_85C,
so the cause is not found. The four goals that compare the model with the transistors at the
slow corners stay open in signoff/pending.
