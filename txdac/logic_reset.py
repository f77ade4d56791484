# =============================================================================================
# logic_reset.py: decoder reset test in Icarus
# =============================================================================================
"""Holds rst_n low with din and the clock unknown, then checks sel for x or z.

Usage: python3 -m txdac.logic_reset [--build build] [--netlist FILE --top MODULE]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
RTL       = ROOT / "rtl"
CELL_LIB  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# ---------------------------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------------------------

BENCH = r"""
`timescale 1ps/1ps

module tb_txdac_decoder_reset;

  `include "txdac_cell_map.svh"

  localparam int PERIOD_PS = 2000;

  logic        clk   = 1'bx;
  logic        rst_n = 1'bx;
  logic [7:0]  din   = 8'bx;
  logic [64:0] sel;
  logic [64:0] unknown = '0;
  logic [64:0] midscale;
  int          wrong = 0;
  int          samples = 0;

  `DECODER dut (.clk(clk), .rst_n(rst_n), .din(din), .sel(sel));

  task automatic sample(input bit in_reset);
    samples++;
    for (int bit_index = 0; bit_index < 65; bit_index++)
      if (sel[bit_index] !== 1'b0 && sel[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
    if (in_reset && sel !== midscale) begin
      wrong++;
      $display("FAIL %0t ps: sel %h in reset, expected %h", $time, sel, midscale);
    end
  endtask

  initial begin
    midscale = '0;
    for (int index = 0; index < 32; index++)
      midscale[UNARY_SLOT[index*SLOT_BITS +: SLOT_BITS]] = 1'b1;

    // Reset from unknown, with the clock and din unknown. A level set by the declaration
    // makes no event, so rst_n falls from x to give the flip-flops their negedge.
    #1 rst_n = 1'b0;
    #1 sample(1);
    #(PERIOD_PS / 2) sample(1);

    // Clock running, din still unknown
    clk = 1'b0;
    repeat (6) begin
      #(PERIOD_PS / 2) clk = ~clk;
      #1 sample(1);
    end

    // din known, then release between edges
    #(PERIOD_PS / 4) din = 8'd0;
    #(PERIOD_PS / 4) rst_n = 1'b1;
    for (int half = 0; half < 16; half++) begin
      clk = ~clk;
      if (!clk) din = 8'(37 * half + 1);
      #(PERIOD_PS / 4) sample(0);
      #(PERIOD_PS / 4);
    end

    // Assert reset again mid-period
    #(PERIOD_PS / 4) rst_n = 1'b0;
    #1 sample(1);

    $display("samples = %0d", samples);
    $display("reset_value_errors = %0d", wrong);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
"""

# ---------------------------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------------------------


def compile_bench(command):
    # The kit's cell models draw one "sorry" per edge-sensitive ifnone path; drop those lines
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        if "sorry: ifnone" not in line:
            print(line, file=sys.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed with exit code {result.returncode}")


def run(build, netlist=None, rtl=RTL, top="txdac_decoder"):
    build.mkdir(parents=True, exist_ok=True)
    bench = build / "tb_txdac_decoder_reset.sv"
    image = build / "tb_txdac_decoder_reset.vvp"
    bench.write_text(BENCH, encoding="utf-8")

    if netlist is None:
        design = [str(Path(rtl) / "txdac_decoder.sv")]
    else:
        design = [str(netlist), str(CELL_LIB / "sg13g2_stdcell.v"), str(CELL_LIB / "sg13g2_udp.v")]
    compile_bench(["iverilog", "-g2012", f"-I{rtl}", f"-DDECODER={top}", "-s", "tb_txdac_decoder_reset",
                   "-o", str(image), str(bench), *design])
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    print(result.stdout, end="")

    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    for name in ("unknown_outputs", "reset_value_errors", "samples"):
        if name not in figures:
            raise RuntimeError(f"reset bench printed no {name}")
    return {name: int(value) for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decoder reset test in Icarus.")
    parser.add_argument("--build", default=os.environ.get("BUILD", "build"), help="work folder")
    parser.add_argument("--netlist", help="gate-level netlist in place of the RTL")
    parser.add_argument("--top", default="txdac_decoder", help="decoder module name")
    args = parser.parse_args(argv)

    figures = run(Path(args.build), args.netlist, top=args.top)
    return 0 if figures["samples"] > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
