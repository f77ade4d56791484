# =============================================================================================
# model.py: parameters and runs of the real-number model
# =============================================================================================
"""Usage: python3 -m txdac.model --ideal --out FILE [--model-input]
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
HALF            = STEPS // 2
LSB_1           = 63
LSB_2           = 64

# Timing of the whole-circuit runs (circuit.Run, benches.sfdr_run), copied so that the model
# imports no netlist; tests/test_model.py holds the copies equal.
PERIOD          = measure.PERIOD
FIRST_EDGE      = 1.0e-9
RESET_PERIODS   = 1
LEAD_IN         = 8
LATENCY_PERIODS = 2

# Parameter file, and the model input that the runner writes from it for rtl/txdac_model.sv
VERSION       = 3
INPUT_VERSION = 4
KINDS         = ("unary", "lsb1", "lsb2")
TURNS         = ("on", "off")
FAMILIES      = [(kind, turn) for kind in KINDS for turn in TURNS]
EDGES         = [("rise", "on"), ("rise", "off"), ("fall", "on"), ("fall", "off")]
MOST_LEVELS   = 4
MOST_REACH    = 2 * STEPS

# A static run holds each code HOLD periods and reads its level STATIC_READ of a period after
# the pin's capture edge of the last, 2.9 periods after the code's capture: after the longest
# table (two periods) from the latest latch edge (half a period).
HOLD        = 3
STATIC_READ = 0.9
# Code 0 is held this many periods first, so that the bias memory's kick of the step from the
# reset code (tens of nanoseconds) has died before code 0 is read.
STATIC_LEAD = 32

# Carries whose glitch the model bench prints, those of the glitch bench in its order:
# mid-scale first
GLITCH_CARRIES = measure.glitch_carries()


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------------------------

# A set is a dict:
#   period, avdd               s, V
#   rload, cout                (outp, outn), ohm and F
#   cells                      (current at avdd in A, conductance in S, insertion in s) for each cell
#   switching[(kind, turn)]    [(drop in V, table), ...] at ascending drops; a table gives, for
#                              each step of period / 256 after the cell's latch edge, the current
#                              drawn from the side turning on (rising to 1) or off (falling to -1)
#                              as a share of the cell's own current
#   feedthrough[(edge, side)]  the current in A drawn by one cell from its on side or its off side
#                              in each of the half period's steps after a rising or falling pin edge
#   bias                       {"tau": s, "kicks": [(drop, kick), ...]}: a step that moves current M
#                              onto a side at that drop halfway through it scales every settled
#                              cell's current by 1 + M x kick (kick in 1/A), decaying with tau

def step_of(period=PERIOD):
    return period / STEPS


def ramp_table(delay, transition, reach, sign=1.0, period=PERIOD):
    """A linear ramp from 0 to sign as a switching table: its midpoint `delay` after the latch's
    edge and its full duration `transition`, averaged over each step."""
    step = step_of(period)
    start = delay - transition / 2

    def area(t):
        if t <= start:
            return 0.0
        if transition <= 0 or t >= start + transition:
            return t - start - transition / 2
        return (t - start) ** 2 / (2 * transition)

    return [sign * (area((offset + 1) * step) - area(offset * step)) / step for offset in range(reach)]


def ramp_switching(delay=(0.0, 0.0), transition=(0.0, 0.0), reach=1, period=PERIOD):
    """The same two ramps (on, off) for every kind of cell at one level."""
    tables = {"on": ramp_table(delay[0], transition[0], reach, 1.0, period),
              "off": ramp_table(delay[1], transition[1], reach, -1.0, period)}
    return {(kind, turn): [(0.0, list(tables[turn]))] for kind, turn in FAMILIES}


def ideal_parameters(avdd=1.2):
    """Nominal currents, no conductance, no delay, no edge, no feedthrough, no pole."""
    cells = [(4 * UNIT, 0.0, 0.0)] * 63 + [(UNIT, 0.0, 0.0), (2 * UNIT, 0.0, 0.0)]
    return {"period": PERIOD, "avdd": avdd, "rload": (50.0, 50.0), "cout": (0.0, 0.0), "cells": cells,
            "switching": ramp_switching(), "feedthrough": {edge: [0.0] * HALF for edge in EDGES},
            "bias": no_bias()}


def no_bias(levels=1, tau=10e-9):
    """A bias memory that never moves, with one level a switching level."""
    return {"tau": tau, "kicks": [(0.1 * level, 0.0) for level in range(levels)]}


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(values, count, name):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) != count:
        raise ModelError(f"{name} takes {count} numbers")
    return tuple(_finite(value, name) for value in values)


KEYS = {"period", "avdd", "rload", "cout", "cells", "switching", "feedthrough", "bias"}


def check_parameters(params):
    """A copy of params with every value a float, or ModelError; the ranges are the model's."""
    if not isinstance(params, dict):
        raise ModelError("the parameters must be a dict")
    missing = sorted(KEYS - set(params))
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing)}")
    unknown = sorted(set(params) - KEYS)
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(unknown)}")

    checked = {"period": _finite(params["period"], "period"), "avdd": _finite(params["avdd"], "avdd"),
               "rload": _numbers(params["rload"], 2, "rload"), "cout": _numbers(params["cout"], 2, "cout")}
    period = checked["period"]
    if period <= 0 or checked["avdd"] <= 0:
        raise ModelError("period and avdd must be positive")
    if min(checked["rload"]) <= 0 or min(checked["cout"]) < 0:
        raise ModelError("rload must be positive and cout not negative")

    cells = params["cells"]
    if isinstance(cells, (str, bytes)) or not hasattr(cells, "__len__") or len(cells) != CELLS:
        raise ModelError(f"the parameters need {CELLS} cells")
    checked["cells"] = [_numbers(cell, 3, f"cell {index}") for index, cell in enumerate(cells)]
    for index, (current, _, insertion) in enumerate(checked["cells"]):
        if current < 0 or not 0 <= insertion < period / 2:
            raise ModelError(f"cell {index} needs a current not negative and an insertion under half a period")
    # a cell's conductance may come out slightly negative, but each node's load stays positive
    negative = -sum(min(cell[1], 0.0) for cell in checked["cells"])
    if negative * max(checked["rload"]) > 0.5:
        raise ModelError("the negative cell conductances add up to half the load's or more")

    checked["switching"] = _check_switching(params["switching"])
    feedthrough = params["feedthrough"]
    if not isinstance(feedthrough, dict) or set(feedthrough) != set(EDGES):
        raise ModelError(f"feedthrough needs the tables {EDGES}")
    checked["feedthrough"] = {edge: list(_numbers(feedthrough[edge], HALF, f"feedthrough {edge}")) for edge in EDGES}
    checked["bias"] = _check_bias(params["bias"], len(checked["switching"][FAMILIES[0]]))
    return checked


def _check_bias(bias, levels):
    if not isinstance(bias, dict) or set(bias) != {"tau", "kicks"}:
        raise ModelError("bias needs tau and kicks")
    tau = _finite(bias["tau"], "bias tau")
    if tau <= 0:
        raise ModelError("the bias memory needs a positive tau")
    kicks = bias["kicks"]
    if isinstance(kicks, (str, bytes)) or not hasattr(kicks, "__len__") or len(kicks) != levels:
        raise ModelError(f"bias needs one kick at each of the {levels} switching levels")
    kicks = [_numbers(kick, 2, "bias kick") for kick in kicks]
    if any(later[0] <= earlier[0] for earlier, later in zip(kicks, kicks[1:])):
        raise ModelError("the drops of the bias kicks must rise")
    return {"tau": tau, "kicks": kicks}


def _check_switching(switching):
    if not isinstance(switching, dict) or set(switching) != set(FAMILIES):
        raise ModelError(f"switching needs the families {FAMILIES}")
    checked, shapes = {}, set()
    for family in FAMILIES:
        levels = switching[family]
        if isinstance(levels, (str, bytes)) or not hasattr(levels, "__len__") or not 1 <= len(levels) <= MOST_LEVELS:
            raise ModelError(f"switching {family} needs 1 to {MOST_LEVELS} levels")
        rows = []
        for level in levels:
            if isinstance(level, (str, bytes)) or not hasattr(level, "__len__") or len(level) != 2:
                raise ModelError(f"a level of switching {family} needs its drop and its table")
            drop = _finite(level[0], f"switching {family} drop")
            table = level[1]
            if isinstance(table, (str, bytes)) or not hasattr(table, "__len__") or not 1 <= len(table) <= MOST_REACH:
                raise ModelError(f"a table of switching {family} needs 1 to {MOST_REACH} steps")
            table = list(_numbers(table, len(table), f"switching {family}"))
            end = table[-1] if family[1] == "on" else -table[-1]
            if not 0.5 < end < 1.5:
                raise ModelError(f"switching {family} ends at {table[-1]:.3g}, not near {'1' if family[1] == 'on' else '-1'}")
            rows.append((drop, table))
            shapes.add(len(table))
        if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
            raise ModelError(f"the drops of switching {family} must rise")
        checked[family] = rows
    if len(shapes) != 1 or len({len(rows) for rows in checked.values()}) != 1:
        raise ModelError("every switching table needs the same length and every family the same levels")
    return checked


def centroid(table, period=PERIOD):
    """Time after the latch's edge at which a switching table's charge moves: the area between
    the cell's whole current and the table, over the cell's current."""
    table = numpy.asarray(table, dtype=float)
    return float(numpy.sum(1 - table * numpy.sign(table[-1])) * step_of(period))


def reach_of(params):
    return len(params["switching"][FAMILIES[0]][0][1])


def switching_polynomial(avdd, levels):
    """A family's switching as a polynomial in its side's voltage v through every measured
    level: (centre, half_span, coefficients), where the share in step n is the sum over p of
    coefficients[p][n] x^p at x = (v - centre) / half_span, held to [-1, 1]."""
    voltage = numpy.asarray([avdd - drop for drop, _ in levels])
    tables = numpy.asarray([table for _, table in levels], dtype=float)
    centre = 0.5 * (voltage.max() + voltage.min())
    half_span = 0.5 * (voltage.max() - voltage.min()) or 1.0
    powers = numpy.vander((voltage - centre) / half_span, len(levels), increasing=True)
    return centre, half_span, numpy.linalg.solve(powers, tables)


def switching_share(params, family, voltage):
    """The share table of a family at its side's voltage, as the model evaluates it."""
    params = check_parameters(params)
    centre, half_span, coefficients = switching_polynomial(params["avdd"], params["switching"][family])
    x = min(max((voltage - centre) / half_span, -1.0), 1.0)
    return numpy.polynomial.polynomial.polyval(x, coefficients)


def model_input(params):
    """The values that rtl/txdac_model.sv reads, in its order."""
    params = check_parameters(params)
    values = [params["period"], params["avdd"], *params["rload"], *params["cout"]]
    for cell in params["cells"]:
        values += cell
    values += [reach_of(params), len(params["switching"][FAMILIES[0]])]
    for family in FAMILIES:
        centre, half_span, coefficients = switching_polynomial(params["avdd"], params["switching"][family])
        values += [centre, half_span] + coefficients.ravel().tolist()
    for edge in EDGES:
        values += params["feedthrough"][edge]
    kicks = [(drop, [kick]) for drop, kick in params["bias"]["kicks"]]
    centre, half_span, coefficients = switching_polynomial(params["avdd"], kicks)
    values += [params["bias"]["tau"], centre, half_span] + coefficients.ravel().tolist()
    return values


def write_model_input(params, path):
    values = model_input(params)
    lines = [f"txdac_model_input {INPUT_VERSION} {len(values)}"] + [f"{value!r}" for value in map(float, values)]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_parameters(params, path):
    """The set in its fixed order, one key a line."""
    params = check_parameters(params)
    lines = [f"txdac_model_parameters {VERSION}",
             f"period {params['period']!r}",
             f"avdd {params['avdd']!r}",
             "rload " + " ".join(repr(value) for value in params["rload"]),
             "cout " + " ".join(repr(value) for value in params["cout"])]
    lines += [f"cell {index} {current!r} {conductance!r} {insertion!r}"
              for index, (current, conductance, insertion) in enumerate(params["cells"])]
    lines += [f"reach {reach_of(params)}", f"levels {len(params['switching'][FAMILIES[0]])}"]
    for number, family in enumerate(FAMILIES):
        for drop, table in params["switching"][family]:
            lines.append(f"switching {number} {drop!r} " + " ".join(f"{value:.9g}" for value in table))
    for number, edge in enumerate(EDGES):
        lines.append(f"feedthrough {number} " + " ".join(f"{value:.9g}" for value in params["feedthrough"][edge]))
    lines.append(f"bias {params['bias']['tau']!r}")
    lines += [f"kick {drop!r} {kick!r}" for drop, kick in params["bias"]["kicks"]]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


class _Reader:
    """Words of a parameter file in order, each with its line number."""

    def __init__(self, path):
        self.path = path
        try:
            text = Path(path).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise ModelError(f"cannot open the parameter file {path}: {error}") from None
        self.words = [(number, word) for number, line in enumerate(text.splitlines(), 1) for word in line.split()]
        self.position = 0

    def _next(self, what):
        if self.position >= len(self.words):
            raise ModelError(f"{self.path}: the file ends where {what} should stand")
        number, word = self.words[self.position]
        self.position += 1
        return number, word

    def key(self, expected):
        number, word = self._next(f"'{expected}'")
        if word != expected:
            raise ModelError(f"{self.path}:{number}: '{expected}' expected, '{word}' found")

    def count(self, what):
        number, word = self._next(what)
        if not word.isdigit():
            raise ModelError(f"{self.path}:{number}: {what} '{word}' is not a count")
        return int(word)

    def number(self, what):
        number, word = self._next(what)
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{self.path}:{number}: '{word}' is not a number ({what})") from None
        if not math.isfinite(value):
            raise ModelError(f"{self.path}:{number}: '{word}' is not a finite number ({what})")
        return value

    def numbers(self, count, what):
        return [self.number(what) for _ in range(count)]


def read_parameters(path):
    """The parameter file as a checked dict; ModelError on a missing file, a word out of its
    order, a count or number that does not parse, a short table or a value out of range."""
    reader = _Reader(path)
    reader.key("txdac_model_parameters")
    version = reader.count("the version")
    if version != VERSION:
        raise ModelError(f"{path}: version {version}, the model reads version {VERSION}")
    params = {}
    for key, count in (("period", 1), ("avdd", 1), ("rload", 2), ("cout", 2)):
        reader.key(key)
        values = reader.numbers(count, key)
        params[key] = values[0] if count == 1 else tuple(values)
    params["cells"] = []
    for index in range(CELLS):
        reader.key("cell")
        if reader.count("the cell's index") != index:
            raise ModelError(f"{path}: cell {index} is missing or out of order")
        params["cells"].append(tuple(reader.numbers(3, f"cell {index}")))
    reader.key("reach")
    reach = reader.count("the reach")
    reader.key("levels")
    levels = reader.count("the levels")
    if not 1 <= reach <= MOST_REACH or not 1 <= levels <= MOST_LEVELS:
        raise ModelError(f"{path}: reach {reach} or levels {levels} out of range")
    params["switching"] = {}
    for number, family in enumerate(FAMILIES):
        rows = []
        for _ in range(levels):
            reader.key("switching")
            if reader.count("the family") != number:
                raise ModelError(f"{path}: switching family {number} {family} is missing or out of order")
            drop = reader.number(f"switching {family} drop")
            rows.append((drop, reader.numbers(reach, f"switching {family}")))
        params["switching"][family] = rows
    params["feedthrough"] = {}
    for number, edge in enumerate(EDGES):
        reader.key("feedthrough")
        if reader.count("the table") != number:
            raise ModelError(f"{path}: feedthrough table {number} {edge} is missing or out of order")
        params["feedthrough"][edge] = reader.numbers(HALF, f"feedthrough {edge}")
    reader.key("bias")
    params["bias"] = {"tau": reader.number("bias tau"), "kicks": []}
    for _ in range(levels):
        reader.key("kick")
        params["bias"]["kicks"].append(tuple(reader.numbers(2, "bias kick")))
    reader.key("end")
    if reader.position != len(reader.words):
        number, word = reader.words[reader.position]
        raise ModelError(f"{path}:{number}: '{word}' stands after the end")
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


def start_run(params, codes, periods, folder, raster=False, points=64, start=0.0, name="run", launch=0.0):
    """Writes the inputs of one run and starts vvp; finish_run waits for it. sel reaches the
    latches `launch` seconds after the decoder's register edge."""
    params = read_parameters(params) if isinstance(params, (str, Path)) else check_parameters(params)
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
    if not 0 <= launch < PERIOD:
        raise ModelError("sel must reach the latches within one period of its edge")

    folder = Path(folder)
    image = compile_bench(folder)
    code_file = folder / f"{name}_codes.hex"
    sample_file = folder / f"{name}_samples.txt"
    input_file = folder / f"{name}_input.txt"
    write_model_input(params, input_file)
    code_file.write_text("".join(f"{code:02x}\n" for code in codes))
    sample_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+codes={code_file}", f"+periods={periods}",
               f"+model_input={input_file}", f"+model_samples={sample_file}", f"+model_points={points}",
               f"+model_start={start!r}", f"+model_stop={stop!r}", f"+sel_launch={launch * 1e12!r}"]
    command += ["+RASTER"] if raster else []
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


def run(params, codes, periods, folder, raster=False, points=64, start=0.0, name="run", launch=0.0):
    """Codes from t = 0 through the decoder (or the raster reference) into the model; returns
    time and v(outn) - v(outp) at `points` a period from start to the run's stop.

    params is a dict or the path of a parameter file; either is checked, and the model reads
    the checked set as model input in the run's folder.
    """
    return finish_run(start_run(params, codes, periods, folder, raster, points, start, name, launch))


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
    """Latency measured in the run, and the start of the last whole record before the run's
    stop, as the sfdr bench takes it."""
    # a low carrier has no step of 16 codes, so its largest step is taken
    steps = [abs(later - earlier) for earlier, later in zip(record, record[1:])]
    delay = measure.latency(time, values, record, edge(0), least_step=min(16, max(steps, default=0)) or 1)
    start = stop_time(periods) - len(record) * PERIOD
    if start < edge(LEAD_IN) + delay:
        raise measure.MeasureError("the window starts inside the lead-in and latency")
    return delay, start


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
    return numpy.asarray([edge(STATIC_LEAD + HOLD * code + HOLD - 1) + (1.5 + STATIC_READ) * PERIOD
                          for code in range(256)])


def _static_inputs(params):
    params = check_parameters(params)
    codes = [0] * STATIC_LEAD + [code for code in range(256) for _ in range(HOLD)]
    return params, codes, len(codes) + LATENCY_PERIODS + 1


def start_static(params, folder, raster=False, name="static"):
    params, codes, periods = _static_inputs(params)
    return start_run(params, codes, periods, folder, raster, points=16, name=name)


def finish_static(started):
    time, values = finish_run(started)
    return measure.settled_levels_at(time, values, static_read_times())


def static_levels(params, folder, raster=False, name="static"):
    """Output of every code 0 to 255, each held HOLD periods and read late in the last."""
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
# Glitch energy
# ---------------------------------------------------------------------------------------------

# The glitch bench's sequence: codes 0 and 255 held, the first carry low, high, low, high and
# every other carry low, high, low
GLITCH_POINTS = 256
HELD_CODES    = [0, 255]
HOLD_PERIODS  = 4


def glitch_steps(carries):
    """Codes of a glitch run and, for each carry, the indices of its up and its down steps."""
    codes = [code for code in HELD_CODES for _ in range(HOLD_PERIODS)]
    steps = {}
    for order, low in enumerate(carries):
        first = len(codes)
        codes += [low, low + 1] * 2 if order == 0 else [low, low + 1, low]
        indices = range(first + 1, len(codes))
        steps[low] = ([index for index in indices if codes[index] > codes[index - 1]],
                      [index for index in indices if codes[index] < codes[index - 1]])
    return codes, steps


def start_glitch(params, folder, carries=GLITCH_CARRIES, name="glitch"):
    """Starts the run of glitch_energies; finish_glitch waits for it."""
    params = check_parameters(params)
    carries = [int(low) for low in carries]
    if not carries or any(not 0 <= low < 255 for low in carries) or len(set(carries)) != len(carries):
        raise ModelError("each carry's lower code must lie from 0 to 254, each once")
    codes, steps = glitch_steps(carries)
    periods = len(codes) + LATENCY_PERIODS + 2
    started = start_run(params, codes, periods, folder, points=GLITCH_POINTS, name=name)
    capture = numpy.asarray([edge(index) + 1.5 * PERIOD + params["cells"][0][2] for index in range(len(codes))])
    return started, steps, capture


def finish_glitch(started):
    run_started, steps, capture = started
    time, values = finish_run(run_started)
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)
    return {low: max(measure.glitch_energy(time, values, capture[chosen], levels[[index - 1 for index in chosen]],
                                           levels[chosen]) for chosen in directions)
            for low, directions in steps.items()}


def glitch_energies(params, folder, carries=GLITCH_CARRIES, name="glitch"):
    """Glitch energy in V s of each carry low to low + 1, the worse direction, measured as the
    glitch bench measures it: each step from its capture edge (the pin's falling edge plus
    cell 0's insertion) over one period, against levels read 0.9 of a period after it."""
    return finish_glitch(start_glitch(params, folder, carries, name))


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
    parser.add_argument("--model-input", action="store_true", help="write the set as the model's input")
    parser.add_argument("--params", help="parameter file whose figures are printed")
    parser.add_argument("--folder", default="build/model/figures", help="folder of the runs")
    args = parser.parse_args(argv)

    try:
        if args.ideal:
            if not args.out:
                parser.error("--ideal needs --out")
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            (write_model_input if args.model_input else write_parameters)(ideal_parameters(), args.out)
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
