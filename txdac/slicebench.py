# =============================================================================================
# slicebench.py: one slice's feedthrough and common-node dip at three output levels
# =============================================================================================
"""Usage: python3 -m txdac.slicebench [--corner NAME] [--out FOLDER]"""

import argparse
import re
import sys
from pathlib import Path

from txdac import latchbench, spice

BENCH = spice.ROOT / "bench" / "slice.sp"
PARENT = ".include ../spice/txdac_fsbias.sp"
CELLS = ["txdac_opamp", "txdac_trimres", "txdac_casbias", "txdac_switch", "txdac_latch", "txdac_load", "txdac_fsbias"]
FIGURES = ["feedthrough_uv", "common_dip_mv", "outp_v", "outn_v"]

# code of the output levels, sel held high (1) or low (0), sel stepped at the capture (1)
CASES = [(code, held, step) for code in (0, 127, 255) for held in (1, 0) for step in (0, 1)]


class SliceBenchError(RuntimeError):
    pass


def deck(corner, code, held, step):
    """The slice deck at one corner with its output levels and sel set."""
    title, body = BENCH.read_text().split("\n", 1)
    if body.count(PARENT + "\n") != 1:
        raise SliceBenchError(f"{BENCH.name} does not include txdac_fsbias.sp exactly once")
    for name, value in (("code", code), ("held", held), ("step", step)):
        body, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", body, flags=re.M)
        if count != 1:
            raise SliceBenchError(f"{BENCH.name} sets .param {name} {count} times")
    cells = "\n".join((spice.ROOT / "spice" / f"{name}.sp").read_text() for name in CELLS)
    return "\n".join([title, spice.header(corner), cells, body.replace(PARENT + "\n", "")])


def figures(log):
    """Each figure that the deck echoes, exactly once and as a finite number."""
    return latchbench.figures(log, FIGURES, SliceBenchError)


def main():
    parser = argparse.ArgumentParser(description="slice deck at the code-0, mid-scale and code-255 output levels")
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--out", default="build/slice")
    arguments = parser.parse_args()
    corner = spice.corners()[arguments.corner]
    try:
        for code, held, step in CASES:
            name = f"code{code}_{'high' if held else 'low'}_{'step' if step else 'hold'}"
            log = spice.run(deck(corner, code, held, step), Path(arguments.out) / arguments.corner / name, "slice")
            values = figures(log)
            text = " ".join(f"{key}={value:.4g}" for key, value in values.items())
            print(f"{name}: {text}", flush=True)
    except (SliceBenchError, spice.SimulationError) as error:
        print(f"slice failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
