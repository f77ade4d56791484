# =============================================================================================
# nonlinplot.py: INL and DNL of the worst mismatch sample
# =============================================================================================
# Caption: INL and DNL against code, endpoint line, of the mismatch sample with the largest
# |INL| among the samples of a linearity run (`signoff sim signoff/txdac.toml linearity
# --corner CORNER --samples N`); the printed caption names the corner, the sample, its figures
# and the array's view (extracted or schematic) in that run.
"""Usage: python3 -m txdac.nonlinplot --runs FOLDER --plot FILE"""

import argparse
import re
import sys
from pathlib import Path

import numpy

from txdac import circuit, linearity, spice

# the reduced extraction (txdac/pexreduce.py) names its devices by their nets
EXTRACTED_MARK = "xvbn_xs00_s_avss"
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------------------------

def parameters(folder):
    """The .param values of a run's header.spice, by name."""
    path = Path(folder) / "header.spice"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    found = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.M))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise PlotError(f"{path}: unreadable parameter ({error})") from None


def printed(folder):
    """The figures that a command bench printed in its command.log, by name."""
    path = Path(folder) / "command.log"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def view(folder):
    path = Path(folder) / "cells.spice"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return "extracted array" if EXTRACTED_MARK in path.read_text() else "schematic array"


# ---------------------------------------------------------------------------------------------
# Nonlinearity of each sample
# ---------------------------------------------------------------------------------------------

def read_cells(path):
    """Each cell's current with its output at avdd and at avdd - 300 mV, from cells.txt."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    names = [f"cell{index}" for index in range(circuit.CELLS)]
    columns = spice.read_columns(path, names)
    if len(columns["scale"]) != 2:
        raise PlotError(f"{path}: expected two output voltages, read {len(columns['scale'])}")
    return numpy.asarray([columns[name][1] for name in names]), numpy.asarray([columns[name][0] for name in names])


def profile(output):
    """INL of every code and DNL of every step into a code, in LSB, against the endpoint line."""
    output = numpy.asarray(output, dtype=float)
    # fails on a missing level or a falling output
    linearity.nonlinearity(output)
    lsb = (output[-1] - output[0]) / 255
    return (output - output[0]) / lsb - numpy.arange(256), numpy.diff(output) / lsb - 1


def sample_profile(folder):
    high, low = read_cells(Path(folder) / "cells.txt")
    avdd = parameters(folder).get("vdd")
    if avdd is None:
        raise PlotError(f"{folder}: its header sets no vdd")
    try:
        return profile(linearity.transfer(high, low, avdd))
    except linearity.LinearityError as error:
        raise PlotError(f"{folder}: {error}") from None


def samples(runs):
    """Sample folders of a linearity run, by sample number; every one must hold its cells."""
    runs = Path(runs)
    if not runs.is_dir():
        raise PlotError(f"{runs} is not a folder")
    found = {}
    for folder in runs.iterdir():
        match = SAMPLE.match(folder.name)
        if folder.is_dir() and match:
            found[int(match["number"])] = folder
    if not found:
        raise PlotError(f"{runs} holds no sample folders (CORNER_sample_N)")
    return dict(sorted(found.items()))


def worst(runs):
    """Sample number, folder, INL and DNL of the sample with the largest |INL|."""
    profiles = {number: (folder, *sample_profile(folder)) for number, folder in samples(runs).items()}
    number = max(profiles, key=lambda key: numpy.max(numpy.abs(profiles[key][1])))
    return number, *profiles[number], len(profiles)


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

def plot(inl, dnl, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 3.5), dpi=100, sharex=True)
    upper.plot(numpy.arange(256), inl, linewidth=0.8, color="tab:blue")
    upper.set_ylabel("INL (LSB)")
    lower.plot(numpy.arange(1, 256), dnl, linewidth=0.8, color="tab:red")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 255)
    for axes in (upper, lower):
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="INL and DNL of the worst mismatch sample")
    parser.add_argument("--runs", required=True, help="folder of a linearity run's sample folders")
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args()
    try:
        number, folder, inl, dnl, count = worst(arguments.runs)
        corner = SAMPLE.match(folder.name)["corner"]
        bench = printed(folder)
        # the bench's own figures of the same sample
        for name, value in (("inl_lsb", numpy.max(numpy.abs(inl))), ("dnl_lsb", numpy.max(numpy.abs(dnl)))):
            if name not in bench or abs(bench[name] - value) > 1e-3:
                raise PlotError(f"{folder}: {name} reads {value:.4f} here against {bench.get(name)} in command.log")
        shown = view(folder)
    except (PlotError, spice.SimulationError) as error:
        print(f"nonlinplot failed: {error}", file=sys.stderr)
        sys.exit(1)
    peak_inl, peak_dnl = float(numpy.max(numpy.abs(inl))), float(numpy.max(numpy.abs(dnl)))
    plot(inl, dnl, f"{corner}, sample {number} of {count}, {shown}: "
                   f"|INL| {peak_inl:.3f} LSB, |DNL| {peak_dnl:.3f} LSB", arguments.plot)
    print(f"Caption: INL and DNL against code, endpoint line, of sample {number}, the largest |INL| of {count} "
          f"mismatch samples at {corner} (|INL| {peak_inl:.3f} LSB, |DNL| {peak_dnl:.3f} LSB), from the linearity "
          f"bench of `signoff sim signoff/txdac.toml linearity --corner {corner} --samples {count}` "
          f"(runs in {arguments.runs}), {shown}.")


if __name__ == "__main__":
    main()
