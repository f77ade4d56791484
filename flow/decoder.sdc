# =============================================================================================
# decoder.sdc: decoder clock, inputs and sel into the latch row
# =============================================================================================

# capture latency of the latch row, from txdac/insertion.py in the same run
source $::env(DECODER_INSERTION)

set clk_period 2.0

# ---------------------------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.04 [get_ports clk]

# The latch row captures sel on the falling edge of the analog clock tree, which starts at the
# same clk pin. The virtual clock shares clk's waveform, and the tree's insertion delay from
# bench/clktree.sp is its source latency. Setup takes the earlier capture edge of the two slow
# analog corners (ss_1v14_85C, ss_1v14_m40C), paired with the slow Liberty corner where the
# decoder is slowest; hold takes the latest capture edge of all three locked corners. One
# session holds both Liberty corners, so the fast corner is judged against the slow tree too:
# its own tree (ff_1v26_m40C) lands 0.37 ns earlier, while its sel arrives about 0.7 ns
# earlier and the latch needs 0.13 ns less setup.
create_clock -name latch_ck -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]]
set_clock_latency -source -early $latch_latency_setup [get_clocks latch_ck]
set_clock_latency -source -late  $latch_latency_hold  [get_clocks latch_ck]

# clk may be high for 45 to 55 % of the period with 20 ps of peak jitter. The falling edge then
# comes up to 0.12 ns before half a period for setup and up to 0.12 ns after it for hold, which
# the capture clock's uncertainty covers. The decoder's own paths run rising edge to rising
# edge and see the jitter alone.
set clk_duty_shift [expr {0.05 * $clk_period}]
set clk_jitter     0.020

set_clock_uncertainty -setup [expr {$clk_duty_shift + $clk_jitter}] [get_clocks latch_ck]
set_clock_uncertainty -hold  [expr {$clk_duty_shift + $clk_jitter}] [get_clocks latch_ck]
set_clock_uncertainty -setup $clk_jitter [get_clocks clk]

# ---------------------------------------------------------------------------------------------
# sel into the latch row
# ---------------------------------------------------------------------------------------------

# The latch bench's setup_ps runs from 140 ps (ff_1v26_m40C) to 255 ps (ss_1v14_m40C), and its
# hold_ps from -73 ps (ff_1v26_m40C) to -168 ps (ss_1v14_m40C): sel may fall that long ahead of
# the edge and the old value is still captured. Both figures here bound them.
set latch_setup 0.269
set latch_hold  0.050

set_output_delay -clock latch_ck -clock_fall -max $latch_setup [get_ports {sel[*]}]
set_output_delay -clock latch_ck -clock_fall -min [expr {-$latch_hold}] [get_ports {sel[*]}]

# Longest sel line of the floorplan (19 um of Metal5, 2.2 fF) and the latch's sel input
# (3.3 fF of gate), as in flow/decoder_synth.sh
set_load 0.0055 [get_ports {sel[*]}]

# ---------------------------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------------------------

# din and rst_n come from registers on the same clk through a sg13g2_buf_4 and about 20 fF of
# wire: clock to output 0.39 ns at the slow Liberty corner and 0.16 ns at the fast one, plus
# margin for the sender's clock arrival.
set inputs [get_ports {din[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 0.60 $inputs
set_input_delay -clock clk -min 0.15 $inputs

# Reset assertion clears the registers at any time and sets sel to mid-scale; the latch row
# takes whichever value it sees then. Release stays timed by recovery and removal.
set_false_path -from [get_ports rst_n] -to [get_ports {sel[*]}]

# ---------------------------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
