# =============================================================================================
# decoder_cts.tcl: row clock gates drive their registers through one buffer
# =============================================================================================

# Each row's clock gate drives its eight output registers through one buffer, since the cell
# map spreads a row's registers across the block. A tree under each gate put 0.3 ns onto the
# half-period path to the latch row at the slow corner, so the tree builder leaves both nets
# of every gate alone.
set gated {}
for {set row 0} {$row < 8} {incr row} {
  foreach pin {icg/GCLK driver/X} {
    lappend gated [get_full_name [get_nets -of_objects [get_pins "decoder.row_gate\\\[$row\\\].gate.$pin"]]]
  }
}
set_cts_config -skip_nets $gated
