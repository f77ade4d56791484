# =============================================================================================
# model.py: parameters and runs of the real-number model
# =============================================================================================
"""Usage: python3 -m txdac.model --ideal --out FILE
       python3 -m txdac.model --params FILE [--folder DIR]   (prints the model's figures)"""

import argparse
import math
import numbers
import subprocess
import sys
from pathlib import Path

import numpy

from txdac import cellmap, measure

ROOT    = Path(__file__).resolve().parent.parent
RTL     = ROOT / "rtl"
SOURCES = [RTL / name for name in ("tb_txdac_model.sv", "txdac_model.sv", "txdac_decoder.sv", "txdac_cell_map.svh")]
IMAGE   = "tb_txdac_model.vvp"

CELLS           = 65
FULL_SCALE      = 6.0e-3
UNIT            = FULL_SCALE / 255
STEPS           = 256
LSB_1           = 63
LSB_2           = 64

# Timing of the whole-circuit runs (circuit.Run, benches.sfdr_run), copied so that the model
# imports no netlist; tests/test_model.py holds the copies equal.
PERIOD          = measure.PERIOD
FIRST_EDGE      = 1.0e-9
RESET_PERIODS   = 1
LEAD_IN         = 8
LATENCY_PERIODS = 2

# key, numbers on its line, comment written beside it
KEYS = [
    ("period",            1, "s"),
    ("avdd",              1, "V"),
    ("rload",             2, "outp outn, ohm"),
    ("cout",              2, "outp outn, F"),
    ("delay",             2, "on off, latch clock edge to the midpoint of the side's current ramp, s"),
    ("transition",        2, "on off, full duration of the side's linear ramp, s"),
    ("feedthrough",       4, "rise_on rise_off fall_on fall_off, C drawn by a cell at a latch clock edge"),
    ("feedthrough_width", 1, "s"),
]

# A static run holds each code HOLD periods and reads its level STATIC_READ of a period after
# the pin's capture edge of the last.
HOLD        = 2
STATIC_READ = 0.9


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------------------------

def ideal_parameters(avdd=1.2):
    """Nominal currents, no conductance, no delay, no edge, no feedthrough, no pole."""
    cells = [(4 * UNIT, 0.0, 0.0)] * 63 + [(UNIT, 0.0, 0.0), (2 * UNIT, 0.0, 0.0)]
    return {"period": PERIOD, "avdd": avdd, "rload": (50.0, 50.0), "cout": (0.0, 0.0),
            "delay": (0.0, 0.0), "transition": (0.0, 0.0), "feedthrough": (0.0, 0.0, 0.0, 0.0),
            "feedthrough_width": 0.0, "cells": cells}


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def check_parameters(params):
    """A copy of params with every value a float, or ModelError; the ranges are the model's."""
    if not isinstance(params, dict):
        raise ModelError("the parameters must be a dict")
    missing = [key for key, _, _ in KEYS if key not in params] + ([] if "cells" in params else ["cells"])
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing)}")
    unknown = set(params) - {key for key, _, _ in KEYS} - {"cells"}
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(sorted(unknown))}")

    checked = {}
    for key, count, _ in KEYS:
        value = params[key]
        if count == 1:
            checked[key] = _finite(value, key)
            continue
        if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != count:
            raise ModelError(f"{key} takes {count} numbers")
        checked[key] = tuple(_finite(item, key) for item in value)
    cells = params["cells"]
    if isinstance(cells, (str, bytes)) or not hasattr(cells, "__len__") or len(cells) != CELLS:
        raise ModelError(f"the parameters need {CELLS} cells")
    checked["cells"] = []
    for index, cell in enumerate(cells):
        if isinstance(cell, (str, bytes)) or not hasattr(cell, "__len__") or len(cell) != 3:
            raise ModelError(f"cell {index} needs current, conductance and insertion")
        current, conductance, insertion = (_finite(item, f"cell {index}") for item in cell)
        if current < 0 or not 0 <= insertion < checked["period"] / 2:
            raise ModelError(f"cell {index} needs a current not negative and an insertion under half a period")
        checked["cells"].append((current, conductance, insertion))

    period = checked["period"]
    if period <= 0 or checked["avdd"] <= 0:
        raise ModelError("period and avdd must be positive")
    if min(checked["rload"]) <= 0 or min(checked["cout"]) < 0:
        raise ModelError("rload must be positive and cout not negative")
    # a cell's conductance may come out slightly negative, but each node's load stays positive
    negative = -sum(min(cell[1], 0.0) for cell in checked["cells"])
    if negative * max(checked["rload"]) > 0.5:
        raise ModelError("the negative cell conductances add up to half the load's or more")
    for delay, transition in zip(checked["delay"], checked["transition"]):
        if transition < 0 or delay < transition / 2 or delay + transition / 2 > period / 2:
            raise ModelError("each ramp must lie between its capture edge and half a period after it")
    if not 0 <= checked["feedthrough_width"] <= period / 4:
        raise ModelError("feedthrough_width must lie from 0 to a quarter period")
    return checked


def write_parameters(params, path):
    params = check_parameters(params)
    lines = ["# Parameters of txdac_model, written by txdac/model.py", ""]
    for key, count, comment in KEYS:
        values = [params[key]] if count == 1 else list(params[key])
        lines.append(f"{key:<18} {' '.join(repr(value) for value in values):<48} # {comment}")
    lines += ["", "# k, current at V = avdd (A), conductance (S), clk pin edge to the cell's latch clock (s)"]
    for index, (current, conductance, insertion) in enumerate(params["cells"]):
        lines.append(f"cell {index:<2} {current!r} {conductance!r} {insertion!r}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise ModelError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{token}' is not a finite number")
    return value


def read_parameters(path):
    """The parameter file as a dict; ModelError on a missing file, an unknown or repeated key, a
    line that does not parse, a missing key or cell, or a value out of range."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from None
    counts = {key: count for key, count, _ in KEYS}
    params = {}
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        key = tokens[0]
        if key == "cell":
            if len(tokens) != 5 or not tokens[1].isdigit():
                raise ModelError(f"{where}: a cell line needs an index and three numbers")
            index = int(tokens[1])
            if index >= CELLS:
                raise ModelError(f"{where}: cell {index} is outside 0 to {CELLS - 1}")
            if index in cells:
                raise ModelError(f"{where}: cell {index} is given twice")
            cells[index] = tuple(_number(token, where) for token in tokens[2:])
            continue
        if key not in counts:
            raise ModelError(f"{where}: unknown key '{key}'")
        if key in params:
            raise ModelError(f"{where}: '{key}' is given twice")
        if len(tokens) != counts[key] + 1:
            raise ModelError(f"{where}: '{key}' takes {counts[key]} numbers")
        values = tuple(_number(token, where) for token in tokens[1:])
        params[key] = values[0] if counts[key] == 1 else values
    for key in counts:
        if key not in params:
            raise ModelError(f"{path}: no '{key}' line")
    for index in range(CELLS):
        if index not in cells:
            raise ModelError(f"{path}: no line for cell {index}")
    params["cells"] = [cells[index] for index in range(CELLS)]
    return check_parameters(params)


def scaled_currents(params, factors):
    """params with cell k's current multiplied by factors[k]."""
    params = check_parameters(params)
    params["cells"] = [(current * float(factor), conductance, insertion)
                       for (current, conductance, insertion), factor in zip(params["cells"], factors)]
    return params


def with_currents(params, currents):
    """params with the cell currents replaced."""
    params = check_parameters(params)
    if len(currents) != CELLS:
        raise ModelError(f"{CELLS} currents are needed")
    params["cells"] = [(float(current), conductance, insertion)
                       for current, (_, conductance, insertion) in zip(currents, params["cells"])]
    return check_parameters(params)


def cell_site(index):
    """Site of cell k: unary cells by slot, both binary cells at the binary site."""
    return cellmap.BINARY_SITE if index in (LSB_1, LSB_2) else cellmap.site_of_slot(index)


# ---------------------------------------------------------------------------------------------
# Runs in Icarus
# ---------------------------------------------------------------------------------------------

def edge(index):
    """Rising clock edge at the pin that registers code index (as circuit.Run)."""
    return FIRST_EDGE + (index + RESET_PERIODS) * PERIOD


def stop_time(periods):
    return FIRST_EDGE + (periods + RESET_PERIODS) * PERIOD


def compile_bench(folder):
    """The bench's image in folder, compiled again only where a source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    if image.exists() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
        return image
    done = subprocess.run(["iverilog", "-g2012", f"-I{RTL}", "-s", "tb_txdac_model", "-o", str(image)]
                          + [str(source) for source in SOURCES if source.suffix == ".sv"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        image.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def start_run(params, codes, periods, folder, raster=False, points=64, start=0.0, name="run"):
    """Writes the inputs of one run and starts vvp; finish_run waits for it."""
    if not isinstance(params, (str, Path)):
        params = check_parameters(params)
        if abs(params["period"] - PERIOD) > 1e-6 * PERIOD:
            raise ModelError(f"the bench's clock runs at {PERIOD * 1e9:g} ns, the parameters give "
                             f"{params['period'] * 1e9:g} ns")
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code <= 255 for code in codes):
        raise ModelError("the codes must be a list of values from 0 to 255")
    if isinstance(points, bool) or not isinstance(points, int) or points <= 0 or STEPS % points:
        raise ModelError(f"points must divide {STEPS}")
    stop = stop_time(periods)
    if not 0 <= start < stop:
        raise ModelError("the sample window must start inside the run")

    folder = Path(folder)
    image = compile_bench(folder)
    code_file = folder / f"{name}_codes.hex"
    sample_file = folder / f"{name}_samples.txt"
    if isinstance(params, (str, Path)):
        parameter_file = Path(params)
    else:
        parameter_file = folder / f"{name}_params.txt"
        write_parameters(params, parameter_file)
    code_file.write_text("".join(f"{code:02x}\n" for code in codes))
    sample_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+codes={code_file}", f"+periods={periods}",
               f"+model_params={parameter_file}", f"+model_samples={sample_file}", f"+model_points={points}",
               f"+model_start={start!r}", f"+model_stop={stop!r}"] + (["+RASTER"] if raster else [])
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return process, sample_file, round((stop - start) / PERIOD * points) + 1


def finish_run(started):
    process, sample_file, expected = started
    output, _ = process.communicate()
    (sample_file.parent / (sample_file.stem.removesuffix("_samples") + ".log")).write_text(output)
    if process.returncode != 0:
        raise ModelError(f"vvp failed with exit code {process.returncode}:\n{output[-2000:]}")
    try:
        table = numpy.loadtxt(sample_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the samples {sample_file}: {error}") from None
    if table.shape[1:] != (2,) or table.shape[0] < expected:
        raise ModelError(f"{sample_file} holds {table.shape[0]} samples of {expected}")
    time, values = table[:, 0], table[:, 1]
    if not (numpy.all(numpy.isfinite(table)) and numpy.all(numpy.diff(time) > 0)):
        raise ModelError(f"{sample_file} holds a value that is not a number or a time out of order")
    return time, values


def run(params, codes, periods, folder, raster=False, points=64, start=0.0, name="run"):
    """Codes from t = 0 through the decoder (or the raster reference) into the model; returns
    time and v(outn) - v(outp) at `points` a period from start to the run's stop.

    params is a dict, or the path of a parameter file that goes to the model unread.
    """
    return finish_run(start_run(params, codes, periods, folder, raster, points, start, name))


# ---------------------------------------------------------------------------------------------
# SFDR
# ---------------------------------------------------------------------------------------------

def sine_record(length, carrier, amplitude=127.5):
    """code(n) = round(127.5 + amplitude sin(2 pi carrier n / length)), halves rounded up."""
    return [int(math.floor(127.5 + amplitude * math.sin(2 * math.pi * carrier * n / length) + 0.5))
            for n in range(length)]


def record_periods(length):
    return LEAD_IN + LATENCY_PERIODS + length + 2


def sfdr_window(time, values, record, periods):
    """Latency measured in the run, and the start of the last whole record of the output.

    The window starts at the output's midpoint crossing for one code, so a sample taken once
    a period lands in the middle of each code.
    """
    # a low carrier has no step of 16 codes, so its largest step is taken
    steps = [abs(later - earlier) for earlier, later in zip(record, record[1:])]
    delay = measure.latency(time, values, record, edge(0), least_step=min(16, max(steps, default=0)) or 1)
    first = math.floor((stop_time(periods) - delay - len(record) * PERIOD - edge(0)) / PERIOD + 1e-9)
    if first < LEAD_IN:
        raise measure.MeasureError("the window starts inside the lead-in and latency")
    return delay, edge(first) + delay


def sfdr_of_run(time, values, record, periods, carrier, points=32):
    delay, start = sfdr_window(time, values, record, periods)
    return measure.sfdr(time, values, start, periods=len(record), carrier=carrier, points=points)


def sfdr(params, folder, length=128, carrier=13, points=32, amplitude=127.5, name="sfdr"):
    """SFDR in dBc of the coherent record, resampled at `points` a period."""
    record = sine_record(length, carrier, amplitude)
    periods = record_periods(length)
    time, values = run(params, record, periods, folder, name=name)
    return sfdr_of_run(time, values, record, periods, carrier, points)


# ---------------------------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------------------------

def static_read_times():
    """Read time of every code: STATIC_READ into the period after the pin's capture edge of
    its second period, just before the next code is captured."""
    return numpy.asarray([edge(HOLD * code + HOLD - 1) + (1.5 + STATIC_READ) * PERIOD for code in range(256)])


def _static_inputs(params):
    params = check_parameters(params)
    latest = max(insertion for _, _, insertion in params["cells"])
    ramps = [delay + transition / 2 for delay, transition in zip(params["delay"], params["transition"])]
    busy = max(ramps + [params["feedthrough_width"]])
    if latest + busy >= STATIC_READ * PERIOD:
        raise ModelError("a cell is still switching or drawing feedthrough when the static level is read")
    codes = [code for code in range(256) for _ in range(HOLD)]
    return params, codes, len(codes) + LATENCY_PERIODS + 1


def start_static(params, folder, raster=False, name="static"):
    params, codes, periods = _static_inputs(params)
    return start_run(params, codes, periods, folder, raster, points=16, name=name)


def finish_static(started):
    time, values = finish_run(started)
    return measure.settled_levels_at(time, values, static_read_times())


def static_levels(params, folder, raster=False, name="static"):
    """Output of every code 0 to 255, each held two periods and read late in the second."""
    return finish_static(start_static(params, folder, raster, name))


def select_matrix(raster=False):
    """sel of every code, one row a code: unary cells through the map or in slot order."""
    order = list(range(63)) if raster else cellmap.slots()
    rows = numpy.zeros((256, CELLS))
    for code in range(256):
        rows[code, order[:code >> 2]] = 1
        rows[code, LSB_1], rows[code, LSB_2] = code & 1, (code >> 1) & 1
    return rows


def static_transfer(params, raster=False):
    """The same levels from the model's settled equations: each output's drop solves
    drop = R (sum of I_k - g_k drop) over the cells on that side."""
    params = check_parameters(params)
    current = numpy.asarray([cell[0] for cell in params["cells"]])
    conductance = numpy.asarray([cell[1] for cell in params["cells"]])
    return settled_levels(current[None, :], conductance, params["rload"], raster)[0]


def settled_levels(currents, conductance, rload, raster=False):
    """Static transfer of many current sets at once: currents has one row a sample."""
    on = select_matrix(raster)
    conductance = numpy.asarray(conductance, dtype=float)
    positive = (currents @ on.T) / (1 / rload[0] + on @ conductance)
    negative = (currents @ (1 - on).T) / (1 / rload[1] + (1 - on) @ conductance)
    return positive - negative


def inl_of(levels):
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (256,) or not numpy.all(numpy.isfinite(levels)):
        raise ModelError("256 finite levels are needed")
    lsb = (levels[-1] - levels[0]) / 255
    if lsb <= 0:
        raise ModelError("the output does not rise from code 0 to code 255")
    return (levels - levels[0]) / lsb - numpy.arange(256)


def gradient_sets(params, per_pitch):
    """params under the linear gradient along x (0 degrees) and along y (90 degrees)."""
    sets = []
    for angle in (0.0, 90.0):
        errors = cellmap.gradient_errors(per_pitch, angle)
        sets.append(scaled_currents(params, [1 + errors[cell_site(index)] for index in range(CELLS)]))
    return sets


def worst_inl(along_x, along_y):
    """Largest length of the (x, y) INL vector over the codes."""
    return float(numpy.max(numpy.hypot(along_x, along_y)))


def inl_gradient(params, folder, per_pitch=0.005, raster=False):
    """Worst |INL| in LSB under a linear gradient in the worst direction: the length of the
    (x, y) INL vector at each code, as cellmap.inl_under_gradient takes it."""
    along_x, along_y = gradient_sets(params, per_pitch)
    tag = "raster" if raster else "map"
    started = [start_static(along_x, folder, raster, f"gradient_{tag}_x"),
               start_static(along_y, folder, raster, f"gradient_{tag}_y")]
    inl_x, inl_y = (inl_of(finish_static(item)) for item in started)
    return worst_inl(inl_x, inl_y)


# ---------------------------------------------------------------------------------------------
# Figures of a parameter set
# ---------------------------------------------------------------------------------------------

def figures(params, folder):
    """The model rows' figures and the raster figure beside the map's."""
    folder = Path(folder)
    return {"sfdr_dbc": sfdr(params, folder),
            "sfdr_bin409_dbc": sfdr(params, folder, length=1024, carrier=409, name="sfdr_bin409"),
            "inl_gradient_lsb": inl_gradient(params, folder),
            "inl_gradient_raster_lsb": inl_gradient(params, folder, raster=True)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ideal parameter set or print a set's figures.")
    parser.add_argument("--ideal", action="store_true", help="write the ideal parameter set to --out")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--params", help="parameter file whose figures are printed")
    parser.add_argument("--folder", default="build/model/figures", help="folder of the runs")
    args = parser.parse_args(argv)

    try:
        if args.ideal:
            if not args.out:
                parser.error("--ideal needs --out")
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            write_parameters(ideal_parameters(), args.out)
            return 0
        if not args.params:
            parser.error("give --ideal --out FILE or --params FILE")
        results = figures(read_parameters(args.params), args.folder)
    except (ModelError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
