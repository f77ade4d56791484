# =============================================================================================
# arraybench.py: static DNL and INL of the array alone
# =============================================================================================
"""Usage: python3 -m txdac.arraybench   (a command bench; one run for each corner and sample)"""

import os
import re
import sys
from pathlib import Path

import numpy

from txdac import circuit, spice
from txdac.analognet import drain
from txdac.linearity import LinearityError, nonlinearity

CELLS = circuit.CELLS
UNITS = 255
UNIT = 6.0e-3 / UNITS                # 23.53 uA
REFERENCE = 4 * UNIT                 # I_ref, one unary cell
COARSE = (0.20, 0.90, 0.010)         # vbn sweep that finds the target
FINE = (0.010, 0.0005)               # half window and step around it
SWING = 0.150                        # switch output below avdd, mid-swing


class ArrayBenchError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------------------------

def crossing(sweep, totals, target):
    """The sweep value where the total current reaches target, by linear interpolation."""
    sweep = numpy.asarray(sweep, dtype=float)
    totals = numpy.asarray(totals, dtype=float)
    if sweep.shape != totals.shape or sweep.size < 2 or not numpy.all(numpy.isfinite(totals)):
        raise ArrayBenchError("the sweep and its currents are missing or unreadable")
    above = numpy.nonzero(totals >= target)[0]
    if not above.size or above[0] == 0:
        raise ArrayBenchError(f"the total current does not cross {target * 1e3:.4g} mA inside the sweep")
    high = above[0]
    low = high - 1
    share = (target - totals[low]) / (totals[high] - totals[low])
    return float(sweep[low] + share * (sweep[high] - sweep[low]))


def currents_at(sweep, columns, point):
    """Each cell's current at one point of the sweep."""
    return numpy.asarray([numpy.interp(point, sweep, column) for column in columns])


def levels(currents):
    """Sum of the selected cells' currents for every code, through the cell map."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (CELLS,):
        raise ArrayBenchError(f"{CELLS} cell currents are needed, not {currents.size}")
    if not numpy.all(numpy.isfinite(currents)) or numpy.any(currents <= 0):
        raise ArrayBenchError("a cell current is missing, not a number or not positive")
    return numpy.asarray([numpy.dot(circuit.select_bits(code), currents) for code in range(256)])


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def array_netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    return Path(path).read_text() if path else (spice.ROOT / "spice" / "txdac_array.sp").read_text()


def source_nodes(netlist):
    """Unit drain nodes of every cell, as the schematic or the flat extraction names them."""
    flat = "xs00_s" in netlist
    sites = [(row, column) for row in range(8) for column in range(8) if (row, column) != (3, 3)]
    names = [f"xs{row}{column}_s" if flat else f"xs{row}{column}.s" for row, column in sites]
    names += ["xs33_s0", "xs33_s1"] if flat else ["xs33.s0", "xs33.s1"]
    return [f"xarray.{name}" for name in names]


def deck(corner, netlist):
    drains = [drain(index) for index in range(CELLS)]
    sources = source_nodes(netlist)
    lines = ["* txdac array cell currents", circuit.header_text(corner), netlist,
             (spice.ROOT / "spice" / "txdac_casbias.sp").read_text(),
             (spice.ROOT / "spice" / "txdac_switch.sp").read_text(), ""]
    lines += ["* supplies",
              "vavdd    avdd     0        {vdd}",
              "vdvdd    dvdd     0        {vdd_digital}", ""]
    # vcas comes from the circuit's own generator on an ideal I_ref, so the unit sources sit
    # at the Vds that the circuit gives them at each corner. Its vbn replica is left on a node
    # of its own: vbn is swept, and the run is read where the 255 units carry 6.0 mA in total,
    # so the unit runs at its nominal 23.53 uA at every corner and in every sample.
    lines += ["* cascode bias",
              f"iref0    avdd     iref0    {REFERENCE:.6g}",
              f"iref1    avdd     iref1    {4 * REFERENCE:.6g}",
              "xcasbias iref0    iref1    vbnreplica vcas avdd 0 txdac_casbias",
              "vvbn     vbn      0        0.5", ""]
    # The drains sit where a switch pair holds them: one switch at the cell current with its
    # gate at vdd_digital and its output mid-swing, copied onto every drain.
    lines += ["* common node",
              "xswitch  common   dvdd     0        out      spare    0        txdac_switch",
              f"vout     out      0        {{vdd-{SWING}}}",
              f"vspare   spare    0        {{vdd-{SWING}}}",
              f"icell    common   0        {REFERENCE:.6g}",
              "ecommon  rail     0        common   0        1",
              "vtotal   rail     bus      0"]
    lines += [f"vd{name:<6} bus      {name:<8} 0" for name in drains]
    lines += ["", "xarray " + " ".join(drains) + " vbn vcas 0 txdac_array", ""]
    saves = ["i(vtotal)"] + [f"i(vd{name})" for name in drains] + ["v(vcas)", "v(common)"] + [f"v({node})" for node in sources]
    start, stop, step = COARSE
    window, fine = FINE
    lines += [".control",
              "save i(vtotal)",
              f"dc vvbn {start} {stop} {step}",
              f"meas dc vbnhit when i(vtotal)={UNITS * UNIT:.6g} rise=1",
              "let low = vbnhit - " + f"{window}",
              "let high = vbnhit + " + f"{window}",
              "save " + " ".join(saves),
              f"dc vvbn $&low $&high {fine}",
              "wrdata cells.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def run(corner, folder):
    """Cell currents, vbn and the bias voltages where the array carries its nominal current."""
    netlist = array_netlist()
    text, saves = deck(corner, netlist)
    log = spice.run(text, folder, "array")
    if not re.search(r"^vbnhit\s*=\s*\S", log, re.M):
        raise ArrayBenchError("the coarse sweep did not reach the nominal current; see array.log")
    columns = spice.read_columns(Path(folder) / "cells.txt", saves)
    sweep = numpy.asarray(columns["scale"])
    point = crossing(sweep, columns["i(vtotal)"], UNITS * UNIT)
    currents = currents_at(sweep, [columns[f"i(vd{drain(index)})"] for index in range(CELLS)], point)
    sources = currents_at(sweep, [columns[name] for name in saves[CELLS + 3:]], point)
    return {"currents": currents, "vbn": point, "vcas": float(numpy.mean(columns["v(vcas)"])),
            "common": float(numpy.mean(columns["v(common)"])), "sources": sources}


def main():
    corner = circuit.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/array/{corner['name']}")
    try:
        found = run(corner, folder)
        dnl, inl = nonlinearity(levels(found["currents"]))
    except (ArrayBenchError, LinearityError, spice.SimulationError) as error:
        print(f"array bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    unary = found["currents"][:63]
    print(f"unit_ua = {1e6 * numpy.sum(found['currents']) / UNITS:.4f}")
    print(f"unit_sigma_pct = {100 * numpy.std(unary) / numpy.mean(unary):.4f}")
    print(f"vbn_v = {found['vbn']:.4f}")
    print(f"vcas_v = {found['vcas']:.4f}")
    print(f"common_v = {found['common']:.4f}")
    print(f"source_min_v = {numpy.min(found['sources']):.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    main()
