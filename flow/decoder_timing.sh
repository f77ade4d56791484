#!/usr/bin/env bash
# =============================================================================================
# decoder_timing.sh: decoder clock to sel at three Liberty corners
# =============================================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
source flow/decoder_synth.sh

BUILD=${BUILD:-build}
WORK=$BUILD/timing

# a failed run must leave no earlier figures behind
rm -f "$WORK/sel_launch.json" "$WORK/sel_launch.sp"

# ---------------------------------------------------------------------------------------------
# Synthesis with sel buffers, as for the power estimate
# ---------------------------------------------------------------------------------------------

synthesise_decoder "$WORK/synth"

# ---------------------------------------------------------------------------------------------
# Latest sel arrival at each corner
# ---------------------------------------------------------------------------------------------

# Only clk is constrained: rst_n and din reach sel through a register alone, and an
# input delay on rst_n would add its clear arc as a path.
for corner in typical slow fast; do
  case $corner in
    typical) lib=typ_1p20V_25C;   derate=1.0  ;;
    slow)    lib=slow_1p08V_125C; derate=1.05 ;;
    fast)    lib=fast_1p32V_m40C; derate=1.0  ;;
  esac

  cat > "$WORK/sta_$corner.tcl" <<EOF
read_liberty $STDCELL/lib/sg13g2_stdcell_$lib.lib
read_verilog $WORK/synth/txdac_decoder_syn.v
link_design txdac_decoder_buffered

create_clock -name clk -period $PERIOD_NS [get_ports clk]
set_output_delay 0.0 -clock clk [get_ports {sel[*]}]
set_input_transition 0.04 [all_inputs]
set_load $SEL_LOAD_PF [get_ports {sel[*]}]

puts "report underated"
report_checks -path_delay max -to [get_ports {sel[*]}] -format full -digits 4
set_timing_derate -late $derate
puts "report derated"
report_checks -path_delay max -to [get_ports {sel[*]}] -format full -digits 4
EOF

  sta -no_init -no_splash -exit "$WORK/sta_$corner.tcl" > "$WORK/sta_$corner.log" 2>&1
done

python3 -m txdac.seltiming --logs "$WORK" --out "$WORK" --sel-buffer "$SEL_BUFFER" --sel-load-pf "$SEL_LOAD_PF"
