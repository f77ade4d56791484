# =============================================================================================
# decoder_keep.tcl: sel buffers and row clock drivers kept as synthesised
# =============================================================================================

# The buffer on each sel is sized for the wire to the latch row, and the power and timing
# views assume it, so the resizer may neither remove nor resize it. The same holds for the
# buffer behind each row's clock gate; the gate itself stays free, since the tree builder
# connects its clock pin. Set after the power grid, because global_connect skips an instance
# that is marked do not touch.
for {set index 0} {$index < 65} {incr index} {
  set buffer [get_cells "sel_buffer\\\[$index\\\].buffer"]
  set output [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == output"]]
  if { [get_name [get_lib_cells -of_objects $buffer]] ne "sg13g2_buf_2"
       || [get_full_name $output] ne "sel\[$index\]" } {
    error "sel\[$index\] is not driven by its sg13g2_buf_2"
  }
  set_dont_touch $buffer
}

for {set row 0} {$row < 8} {incr row} {
  set driver [get_cells "decoder.row_gate\\\[$row\\\].gate.driver"]
  set gate [get_cells "decoder.row_gate\\\[$row\\\].gate.icg"]
  if { [llength $driver] != 1 || [llength $gate] != 1 } {
    error "row $row has no clock gate and driver"
  }
  set_dont_touch $driver
}
puts "kept: 65 sel buffers and 8 row clock drivers"
