# =============================================================================================
# latchbench.py: latch bench with clock to sel from the process
# =============================================================================================
"""Usage: python3 -m txdac.latchbench   (a command bench at one corner)"""

import math
import os
import re
import sys
from pathlib import Path

from txdac import circuit, seltiming, spice

BENCH = spice.ROOT / "bench" / "latch.sp"
PARENT = ".include ../spice/txdac_fsbias.sp"
CELLS = ["txdac_opamp", "txdac_trimres", "txdac_casbias", "txdac_switch", "txdac_latch", "txdac_clktree", "txdac_load"]

FIGURES = ["common_min_v", "common_dip_mv", "cross_v", "delay_ps", "delay_near_ps", "delay_far_ps",
           "delay_spread_ps", "energy_fj", "feedthrough_uv", "feedthrough_fvs", "feedthrough_off_uv",
           "feedthrough_off_fvs", "flip_uv", "clock_high_ps", "jitter_ps", "clock_to_sel_ps", "capture_ps",
           "sel_line_ps", "setup_ps", "setup_resolution_ps", "hold_ps", "hold_resolution_ps", "sel_slack_ps"]


class LatchBenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def netlist_text():
    """Leaf cells from the sign-off tool's netlist where it gave one, then the bias parent."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        cells = Path(path).read_text()
    else:
        cells = "\n".join((spice.ROOT / "spice" / f"{name}.sp").read_text() for name in CELLS)
    return cells + "\n" + (spice.ROOT / "spice" / "txdac_fsbias.sp").read_text()


def deck(corner, header, netlist):
    """The latch deck with the decoder's clock to sel at the Liberty corner of the corner's
    process, as the whole-circuit benches launch sel."""
    title, body = BENCH.read_text().split("\n", 1)
    if body.count(PARENT + "\n") != 1:
        raise LatchBenchError(f"{BENCH.name} does not include txdac_fsbias.sp exactly once")
    body = body.replace(PARENT + "\n", "")
    try:
        launch = circuit.clock_to_sel(corner)
    except seltiming.TimingError as error:
        raise LatchBenchError(str(error)) from None
    liberty = seltiming.LIBERTY[seltiming.PROCESS[corner["process"]]]
    lines = [title, header,
             f"* decoder clock to sel at {liberty}, for process {corner['process']}",
             f".param clock_to_sel = {launch * 1e9:.4f}n", "", netlist, body]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------

def figures(log, names=FIGURES, error=LatchBenchError):
    """Each figure that the deck echoes, exactly once and as a finite number."""
    result = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise error(f"{len(found)} {name} lines in the log")
        try:
            value = float(found[0])
        except ValueError:
            raise error(f"{name} {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{name} is {value}")
        result[name] = value
    return result


def main():
    corner = circuit.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/latch/{corner['name']}")
    try:
        log = spice.run(deck(corner, circuit.header_text(corner), netlist_text()), folder, name="latch", minutes=30)
        found = figures(log)
    except (LatchBenchError, spice.SimulationError) as error:
        print(f"latch failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
