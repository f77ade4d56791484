# =============================================================================================
# carrybench.py: one carry's glitch split into its cells' timing and tails
# =============================================================================================
"""Usage: python3 -m txdac.carrybench [--corner NAME] [--out FOLDER]"""

import argparse
import re
import sys
from pathlib import Path

import numpy

from txdac import measure, slicebench, spice

BENCH = spice.ROOT / "bench" / "carry.sp"
PARENT = slicebench.PARENT
COLUMNS = ["outp", "outn", "d_unary", "d_bit0", "d_bit1",
           "unary_p", "unary_n", "bit0_p", "bit0_n", "bit1_p", "bit1_n"]
CARRIES = [3, 127, 251]
CAPTURES = {"up": 5.5e-9, "down": 7.5e-9}
PERIOD = 2e-9
AHEAD = 0.05e-9


class CarryBenchError(RuntimeError):
    pass


def deck(corner, carry):
    """The carry deck at one corner with its lower code set."""
    title, body = BENCH.read_text().split("\n", 1)
    if body.count(PARENT + "\n") != 1:
        raise CarryBenchError(f"{BENCH.name} does not include txdac_fsbias.sp exactly once")
    body, count = re.subn(r"^\.param carry = .*$", f".param carry = {carry}", body, flags=re.M)
    if count != 1:
        raise CarryBenchError(f"{BENCH.name} sets .param carry {count} times")
    cells = "\n".join((spice.ROOT / "spice" / f"{name}.sp").read_text() for name in slicebench.CELLS)
    return "\n".join([title, spice.header(corner), cells, body.replace(PARENT + "\n", "")])


def _midpoint(time, values, first, last):
    middle = 0.5 * (first + last)
    side = numpy.sign(values - middle) == numpy.sign(last - first)
    if last == first or not side.any():
        raise CarryBenchError("a cell's current never crosses its midpoint")
    index = numpy.argmax(side)
    if index == 0:
        return time[0]
    fraction = (middle - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def split(columns, capture):
    """Glitch energy of one step and its cells' parts.

    Each group's differential current (outn side less outp side) gets a step at its own
    midpoint. Its lag is the charge left behind that step, positive where the group arrives
    late, and the skew is the binary group's midpoint less the unary cell's.
    """
    time = numpy.asarray(columns["scale"], dtype=float)
    data = {name: numpy.asarray(columns[name], dtype=float) for name in COLUMNS}
    if not all(numpy.all(numpy.isfinite(values)) for values in data.values()) or not numpy.all(numpy.isfinite(time)):
        raise CarryBenchError("a waveform holds a value that is not a number")
    if time[0] > capture - AHEAD or time[-1] < capture + PERIOD:
        raise CarryBenchError(f"the run does not cover the step at {capture * 1e9:.2f} ns")
    window = (time >= capture) & (time <= capture + PERIOD)
    before, after = capture - AHEAD, capture + PERIOD - AHEAD

    output = data["outn"] - data["outp"]
    levels = [numpy.interp(at, time, output) for at in (before, after)]
    result = {"energy_pvs": measure.glitch_energy(time, output, [capture], [levels[0]], [levels[1]], PERIOD) * 1e12}

    groups = {"unary": data["unary_n"] - data["unary_p"],
              "binary": data["bit0_n"] - data["bit0_p"] + data["bit1_n"] - data["bit1_p"]}
    for name, current in groups.items():
        first, last = (numpy.interp(at, time, current) for at in (before, after))
        t, i = time[window], current[window]
        middle = _midpoint(t, i, first, last)
        step = numpy.where(t < middle, first, last)
        result[f"{name}_ps"] = (middle - capture) * 1e12
        result[f"{name}_lag_fc"] = float(numpy.trapezoid(i - step, t)) * numpy.sign(first - last) * 1e15
    result["skew_ps"] = result["binary_ps"] - result["unary_ps"]

    for name, node in (("unary", "d_unary"), ("binary", "d_bit1")):
        first, last = (numpy.interp(at, time, data[node]) for at in (before, after))
        result[f"common_{name}_mv"] = (last - first) * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description="one carry's glitch split at the code-0, mid-scale and code-255 levels")
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--out", default="build/carry")
    arguments = parser.parse_args()
    corner = spice.corners()[arguments.corner]
    try:
        for carry in CARRIES:
            folder = Path(arguments.out) / arguments.corner / f"carry{carry}"
            spice.run(deck(corner, carry), folder, "carry")
            columns = spice.read_columns(folder / "carry.txt", COLUMNS)
            for direction, capture in CAPTURES.items():
                values = split(columns, capture)
                text = " ".join(f"{key}={value:.4g}" for key, value in values.items())
                print(f"carry {carry} {direction}: {text}", flush=True)
    except (CarryBenchError, measure.MeasureError, spice.SimulationError) as error:
        print(f"carry failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
