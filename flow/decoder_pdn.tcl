# =============================================================================================
# decoder_pdn.tcl: decoder power grid, dvdd and dvss on Metal1 to Metal5
# =============================================================================================

# The decoder is placed inside the converter's floorplan, so it has no ring and no top metal.
# The converter's dvdd and dvss straps reach its grid on Metal5.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {24.96} -offset {6.00}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.20} -pitch {15.12} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
