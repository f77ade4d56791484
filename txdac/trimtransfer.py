# =============================================================================================
# trimtransfer.py: full-scale current against trim code
# =============================================================================================
# Caption: Full-scale current I(outp) - I(outn) at code 255 against trim code at the locked
# corners, both outputs held at avdd - 150 mV. Operating points of the bias loop, cascode bias,
# array and switches (no latches), schematic blocks and schematic array, from
# `python3 -m txdac.trimtransfer` on the commit named in the printed caption.
"""Usage: python3 -m txdac.trimtransfer [--corner NAME ...] [--jobs 2] [--out FOLDER] --plot FILE"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from txdac import circuit, spice, trim
from txdac.analognet import drain

CODES = 1 << trim.BITS
FORCED = 0.150
FOLDER = spice.ROOT / "build" / "trimtransfer"


class TransferError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Deck of one trim code
# ---------------------------------------------------------------------------------------------

def deck(code, corner):
    """Bias loop at a trim code feeding the cascode bias and array, every cell steered to outp
    as at code 255, both pins forced to avdd - 150 mV through their sense sources."""
    digital = circuit.digital_supply(corner)
    netlist = circuit.netlist_text().split(".subckt txdac_analog")[0]
    low = corner["vdd"] - FORCED
    lines = [f"* txdac full-scale current at trim code {code}", spice.header(corner), netlist,
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd_digital}",
             f"vvref vrefsrc 0 {circuit.VREF}",
             "rvref vrefsrc vref 1k"]
    lines += [f"vtrim{bit} trim{bit} 0 {digital * ((code >> bit) & 1):g}" for bit in range(trim.BITS)]
    lines += ["xfsbias vref trim4 trim3 trim2 trim1 trim0 iref0 iref1 fb fb avdd 0 txdac_fsbias",
              "xcasbias iref0 iref1 vbn vcas avdd 0 txdac_casbias",
              "xarray " + " ".join(drain(index) for index in range(circuit.CELLS)) + " vbn vcas 0 txdac_array"]
    lines += [f"xswitch{index} {drain(index)} dvdd 0 outp outn 0 txdac_switch" for index in range(circuit.CELLS)]
    lines += [f"vforcep forcep 0 {low:g}", "vsensep forcep outp 0",
              f"vforcen forcen 0 {low:g}", "vsensen forcen outn 0",
              ".control", "save i(vsensep) i(vsensen)", "op",
              "wrdata point.txt i(vsensep) i(vsensen)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(corner, folder, jobs=2):
    """Runs the 32 decks of a corner, jobs at a time, each in a folder of its own."""
    def one(code):
        spice.run(deck(code, corner), Path(folder) / f"code{code}", "point", minutes=10)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, range(CODES)))


# ---------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------

def read_point(path):
    """I(outp) - I(outn) in A from one operating point's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise TransferError(f"{path} is missing")
    columns = spice.read_columns(path, ["p", "n"])
    if len(columns["p"]) != 1:
        raise TransferError(f"{path}: expected one operating point, read {len(columns['p'])} rows")
    current = columns["p"][0] - columns["n"][0]
    if not numpy.isfinite(current) or current <= 0:
        raise TransferError(f"{path}: no positive differential current ({current})")
    return current


def read_corner(folder):
    """Full-scale current of codes 0 to 31 from a corner's folders."""
    return numpy.asarray([read_point(Path(folder) / f"code{code}" / "point.txt") for code in range(CODES)])


def figures(currents):
    """Range of codes 0 and 31 and the least and largest step, in % of code 16."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise TransferError(f"{CODES} currents are needed")
    nominal = currents[circuit.NOMINAL_TRIM]
    steps = 100 * numpy.diff(currents) / nominal
    return {"code16_ma": 1e3 * nominal,
            "low_pct": 100 * (currents[0] / nominal - 1),
            "high_pct": 100 * (currents[-1] / nominal - 1),
            "step_min_pct": float(steps.min()),
            "step_max_pct": float(steps.max())}


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

def plot(transfers, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    codes = numpy.arange(CODES)
    figure, axes = pyplot.subplots(figsize=(6.0, 3.5), dpi=100)
    axes.axhspan(1e3 * trim.FLOOR, 1e3 * trim.THRESHOLD, color="0.85", linewidth=0, label="6.0 mA ± half a step")
    for name, currents in transfers.items():
        axes.plot(codes, 1e3 * numpy.asarray(currents), marker=".", markersize=4, linewidth=1, label=name)
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("full-scale current (mA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def main():
    corners = spice.corners()
    parser = argparse.ArgumentParser(description="full-scale current against trim code")
    parser.add_argument("--corner", action="append", choices=list(corners), help="locked corner (default: all)")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args()

    transfers = {}
    try:
        for name in arguments.corner or list(corners):
            folder = Path(arguments.out) / name
            run_corner(corners[name], folder, arguments.jobs)
            transfers[name] = read_corner(folder)
            found = figures(transfers[name])
            print(f"{name}: code 16 {found['code16_ma']:.4f} mA, code 0 {found['low_pct']:+.2f} %, "
                  f"code 31 {found['high_pct']:+.2f} %, steps {found['step_min_pct']:.3f} to {found['step_max_pct']:.3f} %")
    except (TransferError, spice.SimulationError) as error:
        print(f"trimtransfer failed: {error}", file=sys.stderr)
        sys.exit(1)
    plot(transfers, arguments.plot)
    view = "extracted array" if circuit.extracted() else "schematic array"
    print(f"Caption: Full-scale current I(outp) - I(outn) at code 255 against trim code at {', '.join(transfers)}, "
          f"both outputs held at avdd - 150 mV. Operating points of the bias loop, cascode bias, array and switches "
          f"(no latches), schematic blocks and {view}, from `python3 -m txdac.trimtransfer` on commit {commit()}.")


if __name__ == "__main__":
    main()
