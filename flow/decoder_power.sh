#!/usr/bin/env bash
# =============================================================================================
# decoder_power.sh: routed decoder's power at 500 MHz, typical Liberty
# =============================================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
source flow/decoder_synth.sh

BUILD=${BUILD:-build}
WORK=$BUILD/decoder_power
CELLS="$STDCELL/verilog/sg13g2_stdcell.v $STDCELL/verilog/sg13g2_udp.v"
LIB=$SYNTH_LIB

LEAD_PERIODS=8
RECORD_PERIODS=512                         # four passes of the 128-code record

mkdir -p "$WORK"
# the routed block of `make flow`, which the benches find beside the sources
routed_block "${FLOW_WORK:-$ROOT/build/flow}"
NETLIST=$RESULTS/6_final.v

# ---------------------------------------------------------------------------------------------
# Activity from the SFDR record
# ---------------------------------------------------------------------------------------------

python3 - "$WORK/record.hex" <<'EOF'
import math
import sys

with open(sys.argv[1], "w", encoding="ascii") as handle:
    for n in range(128):
        handle.write(f"{round(127.5 + 127.5 * math.sin(2 * math.pi * 13 * n / 128)):02x}\n")
EOF

cat > "$WORK/tb_decoder_power.sv" <<EOF
\`timescale 1ps/1ps

module tb_decoder_power;

  \`include "txdac_cell_map.svh"

  localparam int PERIOD_PS = $(python3 -c "print(round($PERIOD_NS * 1000))");

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic [7:0]  din   = 8'd128;
  logic [64:0] sel;
  logic [7:0]  record [0:127];
  logic [7:0]  launched = 8'd128;
  logic [7:0]  captured = 8'd128;
  int          failures = 0;

  txdac_decoder_buffered dut (.clk(clk), .rst_n(rst_n), .din(din), .sel(sel));

  always #(PERIOD_PS / 2) clk = ~clk;

  always @(posedge clk) begin
    launched <= din;
    captured <= launched;
  end

  function automatic logic [64:0] expected(input logic [7:0] code);
    logic [64:0] bits;
    bits = '0;
    for (int index = 0; index < int'(code[7:2]); index++)
      bits[UNARY_SLOT[index*SLOT_BITS +: SLOT_BITS]] = 1'b1;
    bits[63] = code[0];
    bits[64] = code[1];
    return bits;
  endfunction

  initial begin
    \$readmemh("$WORK/record.hex", record);

    #1 rst_n = 1'b0;
    #(PERIOD_PS / 2) rst_n = 1'b1;

    // Record from the first falling edge; the dump leaves out the lead-in
    for (int n = 0; n < $LEAD_PERIODS + $RECORD_PERIODS; n++) begin
      @(negedge clk);
      if (n >= 2 && sel !== expected(captured))
        failures++;
      din = record[n % 128];
      if (n == $LEAD_PERIODS) begin
        \$dumpfile("$WORK/decoder_power.vcd");
        \$dumpvars(0, dut);
      end
    end
    @(negedge clk);
    \$display("netlist_failures = %0d", failures);
    \$finish;
  end

endmodule
EOF

iverilog -g2012 -Irtl -s tb_decoder_power -o "$WORK/tb_decoder_power.vvp" \
  "$WORK/tb_decoder_power.sv" "$NETLIST" $CELLS 2> "$WORK/iverilog.log" \
  || { grep -v 'sorry: ifnone' "$WORK/iverilog.log"; exit 1; }
vvp -n "$WORK/tb_decoder_power.vvp" | tee "$WORK/vvp.log" | grep ' = '

# ---------------------------------------------------------------------------------------------
# Power and clock to sel in OpenSTA
# ---------------------------------------------------------------------------------------------

# The routed block's clock tree, clock gates and wires count: the clock is propagated and the
# nets carry their extracted parasitics.
{ routed_design "$LIB"; cat <<EOF; } > "$WORK/power.tcl"

create_clock -name clk -period $PERIOD_NS [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay 0.0 -clock clk [get_ports {rst_n din[*]}]
set_output_delay 0.0 -clock clk [get_ports {sel[*]}]
set_input_transition 0.04 [all_inputs]
set_load $SEL_LOAD_PF [get_ports {sel[*]}]

read_vcd -scope tb_decoder_power/dut $WORK/decoder_power.vcd
report_activity_annotation
report_power -digits 6
report_checks -path_delay max -to [get_ports {sel[*]}] -format full -digits 4
EOF

sta -no_init -no_splash -exit "$WORK/power.tcl" > "$WORK/sta.log" 2>&1

python3 - "$WORK" <<'EOF'
import re
import sys

work = sys.argv[1]
log = open(f"{work}/sta.log", encoding="utf-8").read()

total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.MULTILINE)
clock = re.search(r"^Clock\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.MULTILINE)
arrival = re.search(r"^\s*(\S+)\s+data arrival time", log, re.MULTILINE)
annotated = re.search(r"^vcd\s+(\d+)", log, re.MULTILINE)
unannotated = re.search(r"^unannotated\s+(\d+)", log, re.MULTILINE)
if total is None or clock is None or arrival is None:
    sys.exit(f"no power total or arrival time in {work}/sta.log")

# Pins left out of the VCD would fall back to a default activity
if annotated is None or int(annotated.group(1)) == 0 or unannotated is None or int(unannotated.group(1)) != 0:
    sys.exit(f"activity from the VCD does not cover every pin, see {work}/sta.log")

internal, switching, leakage, overall = (1e3 * float(value) for value in total.groups())
print(f"decoder_mw = {overall:.4f}")
print(f"decoder_internal_mw = {internal:.4f}")
print(f"decoder_switching_mw = {switching:.4f}")
print(f"decoder_leakage_mw = {leakage:.6f}")
print(f"decoder_clock_mw = {1e3 * float(clock.group(4)):.4f}")
print(f"clk_to_sel_ns = {float(arrival.group(1)):.4f}")
EOF

grep -q '^netlist_failures = 0$' "$WORK/vvp.log"
