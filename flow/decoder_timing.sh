#!/usr/bin/env bash
# =============================================================================================
# decoder_timing.sh: routed decoder's clock to sel and din timing at three Liberty corners
# =============================================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
source flow/decoder_synth.sh

BUILD=${BUILD:-build}
WORK=$BUILD/timing

# a failed run must leave no earlier figures behind
rm -f "$WORK/sel_launch.json" "$WORK/sel_launch.sp" "$WORK/din_timing.txt"
mkdir -p "$WORK"
routed_block "${FLOW_WORK:-$BUILD/flow}"

# ---------------------------------------------------------------------------------------------
# Latest sel arrival, and din setup and hold at the pins, at each corner
# ---------------------------------------------------------------------------------------------

# The routed block's own clock tree and clock gates lie between the clk pin and the output
# registers, so the clock is propagated and the wires carry their extracted parasitics. For
# sel only clk is constrained: rst_n and din reach sel through a register alone. Clock to sel
# takes the late derate of the slow corner alone.
#
# With din arriving at the clk edge (input delay 0), din must arrive one period less the setup
# slack ahead of the edge, and may change the hold slack after it; a negative hold time lets
# din change before the edge. The late derate holds for setup and the early one for hold, at
# the slow and fast corners.
for corner in typical slow fast; do
  case $corner in
    typical) lib=typ_1p20V_25C;   derate=1.0;  late=1.0;  early=1.0  ;;
    slow)    lib=slow_1p08V_125C; derate=1.05; late=1.05; early=0.95 ;;
    fast)    lib=fast_1p32V_m40C; derate=1.0;  late=1.05; early=0.95 ;;
  esac

  { routed_design "$STDCELL/lib/sg13g2_stdcell_$lib.lib"; cat <<EOT; } > "$WORK/sta_$corner.tcl"

create_clock -name clk -period $PERIOD_NS [get_ports clk]
set_propagated_clock [get_clocks clk]
set_output_delay 0.0 -clock clk [get_ports {sel[*]}]
set_input_transition 0.04 [all_inputs]
set_load $SEL_LOAD_PF [get_ports {sel[*]}]

puts "report underated"
report_checks -path_delay max -to [get_ports {sel[*]}] -format full -digits 4
set_timing_derate -late $derate
puts "report derated"
report_checks -path_delay max -to [get_ports {sel[*]}] -format full -digits 4

set_input_delay 0.0 -clock clk [get_ports {din[*]}]
set_timing_derate -late $late
set_timing_derate -early $early
set setup [get_property [lindex [find_timing_paths -from [get_ports {din[*]}] -path_delay max] 0] slack]
set hold  [get_property [lindex [find_timing_paths -from [get_ports {din[*]}] -path_delay min] 0] slack]
puts [format "din_setup_${corner}_ns = %.4f" [expr {$PERIOD_NS - \$setup}]]
puts [format "din_hold_${corner}_ns = %.4f" [expr {-\$hold}]]
EOT

  sta -no_init -no_splash -exit "$WORK/sta_$corner.tcl" > "$WORK/sta_$corner.log" 2>&1
done

python3 -m txdac.seltiming --logs "$WORK" --out "$WORK" --sel-buffer "$SEL_BUFFER" --sel-load-pf "$SEL_LOAD_PF"

for corner in typical slow fast; do
  for name in setup hold; do
    grep -E "^din_${name}_${corner}_ns = -?[0-9]+\.[0-9]+$" "$WORK/sta_$corner.log" >> "$WORK/din_timing.txt" \
      || { echo "error: no din $name time at the $corner corner, see $WORK/sta_$corner.log"; exit 1; }
  done
done
cat "$WORK/din_timing.txt"
