# =============================================================================================
# linearity.py: static transfer of one mismatch sample through the cell map
# =============================================================================================
"""Usage: python3 -m txdac.linearity   (a command bench; one run for each mismatch sample)"""

import os
import sys
from pathlib import Path

import numpy

from txdac import circuit, spice
from txdac.analognet import drain

CELLS = circuit.CELLS
LOAD = 50.0
SWING = 0.300


class LinearityError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Transfer
# ---------------------------------------------------------------------------------------------

def transfer(high, low, avdd, load=LOAD, iterations=20):
    """Differential output of every code from each cell's current at two output voltages.

    high[k] is cell k's current with its output at avdd, low[k] with it at avdd - SWING;
    between them the current is taken as linear in the output voltage, and each output's
    voltage is solved with its load.
    """
    high = numpy.asarray(high, dtype=float)
    low = numpy.asarray(low, dtype=float)
    if high.shape != (CELLS,) or low.shape != (CELLS,):
        raise LinearityError(f"{CELLS} currents are needed at each output voltage")
    if not (numpy.all(numpy.isfinite(high)) and numpy.all(numpy.isfinite(low))) or numpy.any(high <= 0):
        raise LinearityError("a cell current is missing, not a number or not positive")
    slope = (high - low) / SWING

    def current(mask, volts):
        return float(numpy.sum((high + slope * (volts - avdd))[mask]))

    output = []
    for code in range(256):
        on = numpy.asarray(circuit.select_bits(code), dtype=bool)
        positive = negative = avdd
        for _ in range(iterations):
            positive = avdd - load * current(on, positive)
            negative = avdd - load * current(~on, negative)
        output.append(negative - positive)
    return numpy.asarray(output)


def nonlinearity(output):
    """Worst |DNL| and |INL| in LSB against the endpoint line."""
    output = numpy.asarray(output, dtype=float)
    if output.shape != (256,) or not numpy.all(numpy.isfinite(output)):
        raise LinearityError("256 finite output levels are needed")
    lsb = (output[-1] - output[0]) / 255
    if lsb <= 0:
        raise LinearityError("the output does not rise from code 0 to code 255")
    inl = (output - output[0]) / lsb - numpy.arange(256)
    dnl = numpy.diff(output) / lsb - 1
    return float(numpy.max(numpy.abs(dnl))), float(numpy.max(numpy.abs(inl)))


# ---------------------------------------------------------------------------------------------
# Cell currents from the transistors
# ---------------------------------------------------------------------------------------------

def deck(corner, code=circuit.NOMINAL_TRIM):
    """Every cell's current into a bus at avdd - SWING and at avdd, the bias at trim code."""
    netlist = circuit.netlist_text().split(".subckt txdac_analog")[0]
    trims = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    lines = [f"* txdac cell currents at trim code {code}", circuit.header_text(corner), netlist,
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd_digital}",
             f"vvref vrefsrc 0 {circuit.VREF}",
             "rvref vrefsrc vref 1k"]
    lines += [f"vtrim{bit} trim{bit} 0 {circuit.digital_supply(corner) * ((code >> bit) & 1):g}" for bit in range(5)]
    lines += [f"xfsbias vref {trims} iref0 iref1 fb fb avdd 0 txdac_fsbias",
              "xcasbias iref0 iref1 vbn vcas avdd 0 txdac_casbias",
              "xarray " + " ".join(drain(index) for index in range(CELLS)) + " vbn vcas 0 txdac_array",
              "vbus bus 0 {vdd}"]
    for index in range(CELLS):
        lines.append(f"xswitch{index} {drain(index)} dvdd 0 out{index} spare{index} 0 txdac_switch")
        lines.append(f"vcell{index} bus out{index} 0")
        lines.append(f"rspare{index} spare{index} avdd 50")
    low = corner["vdd"] - SWING
    names = " ".join(f"i(vcell{index})" for index in range(CELLS))
    lines += [".control", f"save {names}", f"dc vbus {low:g} {corner['vdd']:g} {SWING:g}",
              f"wrdata cells.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_currents(corner, folder, code=circuit.NOMINAL_TRIM):
    """Each cell's current with its output at avdd and at avdd - SWING."""
    spice.run(deck(corner, code), folder, "cells")
    names = [f"cell{index}" for index in range(CELLS)]
    columns = spice.read_columns(Path(folder) / "cells.txt", names)
    if len(columns["scale"]) != 2:
        raise LinearityError("the sweep gave no two output voltages")
    low = [columns[name][0] for name in names]
    high = [columns[name][1] for name in names]
    return numpy.asarray(high), numpy.asarray(low)


def main():
    corner = circuit.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/linearity/{corner['name']}")
    try:
        high, low = cell_currents(corner, folder)
        dnl, inl = nonlinearity(transfer(high, low, corner["vdd"]))
    except (LinearityError, spice.SimulationError) as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        sys.exit(1)
    unit = high[:63] / 4
    print(f"unit_sigma_pct = {100 * numpy.std(unit) / numpy.mean(unit):.4f}")
    print(f"full_scale_ma = {1e3 * numpy.sum(high):.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    main()
