# =============================================================================================
# carryplot.py: glitch energy against the code, model and transistors
# =============================================================================================
# Caption: Glitch energy of every step k to k + 1 (the worse direction) from the model's record
# over all 255 steps at each corner (make model_records), with the LSB-to-unary carries of the
# transistor sweep (make carry_sweep) as marks.
"""Usage: python3 -m txdac.carryplot --model CORNER=carries.txt ... [--transistors CORNER=carries_CORNER.txt ...] --plot FILE"""

import argparse
import math
import sys
from pathlib import Path

import numpy


class PlotError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------

def read_table(path, first=0, last=254):
    """(lower code, pV s) pairs of a table with '#' comments and an optional header row; every
    code must lie in first..last and appear once, and every energy must be a number of zero or
    more."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or words[0] == "k":
            continue
        try:
            low, energy = int(words[0]), float(words[1])
        except (ValueError, IndexError) as error:
            raise PlotError(f"{path}: unreadable line {line!r}") from error
        if len(words) != 2 or not first <= low <= last or not math.isfinite(energy) or energy < 0:
            raise PlotError(f"{path}: line {line!r} is not a code from {first} to {last} and an energy")
        if low in rows:
            raise PlotError(f"{path}: code {low} appears twice")
        rows[low] = energy
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def named_paths(items):
    """CORNER=PATH arguments as (corner, path) pairs."""
    pairs = []
    for item in items or []:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise PlotError(f"{item!r} is not CORNER=PATH")
        pairs.append((corner, path))
    return pairs


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

def plot(models, transistors, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, path in models:
        rows = read_table(path)
        codes = numpy.asarray(sorted(rows))
        axes.plot(codes, [rows[code] for code in codes], linewidth=0.8, label=f"model, {corner}")
    for corner, path in transistors:
        rows = read_table(path)
        codes = numpy.asarray(sorted(rows))
        axes.plot(codes, [rows[code] for code in codes], marker="x", markersize=5, linestyle="none",
                  label=f"transistors, {corner}")
    axes.axhline(1.0, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 255)
    axes.set_xlabel("lower code k of the step k to k + 1")
    axes.set_ylabel("glitch energy (pV s)")
    axes.set_title("Glitch energy against the code", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="glitch energy against the code")
    parser.add_argument("--model", nargs="+", required=True, help="CORNER=PATH of the model's carries.txt")
    parser.add_argument("--transistors", nargs="*", help="CORNER=PATH of a carry sweep table")
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args(arguments)
    try:
        plot(named_paths(arguments.model), named_paths(arguments.transistors), arguments.plot)
    except (PlotError, OSError) as error:
        print(f"carry plot failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
