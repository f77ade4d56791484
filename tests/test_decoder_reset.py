# =============================================================================================
# test_decoder_reset.py: decoder reset test and logic bench in Icarus
# =============================================================================================

import re
import shutil
import subprocess
from pathlib import Path

from txdac import logic_reset, model

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl"

UNARY_RESET = """    always_ff @(posedge row_clk[index / 8] or negedge rst_n)
      if (!rst_n) sel[SLOT] <= SELECT_MIDSCALE[SLOT];
      else        sel[SLOT] <= select[SLOT];"""

BINARY_RESET = """  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sel[LSB_2:LSB_1] <= SELECT_MIDSCALE[LSB_2:LSB_1];
    else        sel[LSB_2:LSB_1] <= select[LSB_2:LSB_1];"""

LSB_2 = "assign select[LSB_2] = code[1];"


def copy_rtl(folder, *changes):
    """A copy of the decoder's RTL with each (old, new) text replaced."""
    folder.mkdir()
    shutil.copy(RTL / "txdac_cell_map.svh", folder)
    text = (RTL / "txdac_decoder.sv").read_text(encoding="utf-8")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (folder / "txdac_decoder.sv").write_text(text, encoding="utf-8")
    return folder


def logic_bench(build, rtl=RTL):
    image = build / "tb_txdac_decoder.vvp"
    params = build / "model_ideal.txt"
    model.write_model_input(model.ideal_parameters(), params)
    subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-s", "tb_txdac_decoder", "-o", str(image),
                    str(RTL / "tb_txdac_decoder.sv"), str(rtl / "txdac_decoder.sv"), str(RTL / "txdac_model.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+model_input={params}"], check=True, capture_output=True,
                            text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return {name: int(value) for name, value in figures.items()}


# ---------------------------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output(tmp_path):
    figures = logic_reset.run(tmp_path)
    assert figures["samples"] > 20
    assert figures["unknown_outputs"] == 0
    assert figures["reset_value_errors"] == 0


def test_reset_test_sees_unreset_output_register(tmp_path):
    rtl = copy_rtl(tmp_path / "rtl",
                   (UNARY_RESET, "    always_ff @(posedge row_clk[index / 8])\n      sel[SLOT] <= select[SLOT];"),
                   (BINARY_RESET, "  always_ff @(posedge clk)\n    sel[LSB_2:LSB_1] <= select[LSB_2:LSB_1];"))
    figures = logic_reset.run(tmp_path, rtl=rtl)
    assert figures["unknown_outputs"] == 65


# ---------------------------------------------------------------------------------------------
# Logic bench
# ---------------------------------------------------------------------------------------------

def test_logic_bench_passes(tmp_path):
    figures = logic_bench(tmp_path)
    assert figures["checks"] > 4000
    assert figures["failures"] == 0


def test_logic_bench_sees_swapped_binary_bit(tmp_path):
    rtl = copy_rtl(tmp_path / "rtl", (LSB_2, "assign select[LSB_2] = code[0];"))
    figures = logic_bench(tmp_path, rtl)
    assert figures["failures"] > 0
