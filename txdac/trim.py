# =============================================================================================
# trim.py: production full-scale trim program and its readings
# =============================================================================================
"""Usage: python3 -m txdac.trim (--corner NAME | --table FILE)"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from txdac import circuit, spice

TARGET = 6.0e-3
STEP_NOMINAL = 0.013 * TARGET
THRESHOLD = TARGET + STEP_NOMINAL / 2
FLOOR = TARGET - STEP_NOMINAL / 2
# Readings are in amperes. No part's full scale lies outside this span over the trim range
# and the corners, so a reading beyond it is a unit slip (mA read as A) or a broken contact.
PLAUSIBLE = (1e-3, 20e-3)
BITS = 5
# a reading is settled once two successive period averages agree this closely
AGREEMENT = 1e-3
FIRST_PERIODS = 5
MOST_PERIODS = 64
# the final code is read again after this long
RECHECK_PERIODS = 76
# largest time step and trtol of the clocked readings (TX DAC simulation cost and accuracy,
# Section 4)
BOUND = 100e-12
XTRTOL = 20


class TrimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------------------------

def search(read, bits=BITS, threshold=THRESHOLD):
    """Binary search from the top bit down; a bit stays set while the current stays at or below
    threshold. Returns the code and the readings {code: current} in the order taken."""
    code, readings = 0, {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        current = read(trial)
        if current is None or not math.isfinite(current):
            raise TrimError(f"no reading at code {trial}")
        readings[trial] = current
        if current <= threshold:
            code = trial
    ordered = sorted(readings.items())
    for (low_code, low), (high_code, high) in zip(ordered, ordered[1:]):
        if high <= low:
            raise TrimError(f"the current falls from code {low_code} ({low:.6g}) to code {high_code} ({high:.6g})")
    return code, readings


# ---------------------------------------------------------------------------------------------
# Production program
# ---------------------------------------------------------------------------------------------

@dataclass
class Step:
    number: int
    bit: int
    code: int
    current: float
    kept: bool


@dataclass
class Result:
    steps: list
    code: int
    current: float

    @property
    def readings(self):
        return {step.code: step.current for step in self.steps}

    @property
    def residual(self):
        return self.current - TARGET

    @property
    def at_end(self):
        return all(step.kept for step in self.steps) or not any(step.kept for step in self.steps)

    @property
    def in_range(self):
        return not self.at_end or FLOOR <= self.current <= THRESHOLD


def checked(current, code):
    if current is None:
        raise TrimError(f"no reading at code {code}")
    if not math.isfinite(current):
        raise TrimError(f"the reading at code {code} is not a number ({current})")
    if not PLAUSIBLE[0] <= current <= PLAUSIBLE[1]:
        raise TrimError(f"the reading at code {code} is {current:.6g} A, outside {PLAUSIBLE[0] * 1e3:g} to "
                        f"{PLAUSIBLE[1] * 1e3:g} mA: readings are in amperes (6.0 mA is 6.0e-3)")
    return float(current)


def program(read, final=None, show=print):
    """The tester's procedure: the search, then the final code read once more by final (read
    where none is given). Each step is shown as it is taken. A part out of the trim range is
    returned with in_range false; a missing reading or a falling current raises."""
    steps = []

    def step(code):
        current = checked(read(code), code)
        bit = (code & -code).bit_length() - 1
        steps.append(Step(len(steps) + 1, bit, code, current, current <= THRESHOLD))
        if len(steps) == 1:
            show(f"{'step':>4}  {'bit':>3}  {'code':>4}  {'reading':>10}  result")
        show(f"{steps[-1].number:4d}  {bit:3d}  {code:4d}  {current * 1e3:7.4f} mA  {'kept' if steps[-1].kept else 'dropped'}")
        return current

    code, _ = search(step)
    current = checked((final or read)(code), code)
    for taken in steps:
        if (taken.code < code and taken.current >= current) or (taken.code > code and taken.current <= current):
            raise TrimError(f"the current falls between codes {min(taken.code, code)} and {max(taken.code, code)} "
                            f"({taken.current * 1e3:.4f} mA at {taken.code}, {current * 1e3:.4f} mA at {code})")
    return Result(steps, code, current)


def report(result):
    residual = result.residual
    lines = [f"final code {result.code}",
             f"final reading {result.current * 1e3:.4f} mA",
             f"residual {residual * 1e3:+.4f} mA, {100 * residual / TARGET:+.3f} %, "
             f"{residual / STEP_NOMINAL:+.3f} nominal steps"]
    if not result.in_range:
        lines.append(f"out of the trim range: code {result.code} leaves more than half a nominal step "
                     f"({STEP_NOMINAL / 2 * 1e3:.4f} mA)")
    return lines


# ---------------------------------------------------------------------------------------------
# Table of readings
# ---------------------------------------------------------------------------------------------

def read_table(path):
    """Readings {code: current in A} from lines of `code current`; # starts a comment."""
    readings = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            code, current = words
            code, current = int(code), float(current)
        except ValueError:
            raise TrimError(f"{path}:{number}: expected `code current`, read {line.strip()!r}") from None
        if not 0 <= code < 1 << BITS:
            raise TrimError(f"{path}:{number}: code {code} is outside 0 to {(1 << BITS) - 1}")
        if code in readings:
            raise TrimError(f"{path}:{number}: code {code} is read twice")
        readings[code] = current
    if not readings:
        raise TrimError(f"{path}: no readings")
    return readings


# ---------------------------------------------------------------------------------------------
# Reading on the whole circuit
# ---------------------------------------------------------------------------------------------

def period_averages(time, current, first_edge, periods, period=circuit.PERIOD):
    """Average of the current over each clock period [edge k, edge k + 1)."""
    time = numpy.asarray(time)
    current = numpy.asarray(current)
    averages = []
    for index in range(periods):
        start = first_edge + index * period
        mask = (time >= start) & (time <= start + period)
        if mask.sum() < 3:
            raise TrimError(f"period {index} holds too few points")
        averages.append(float(numpy.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0])))
    return averages


def check_levels(columns, digital):
    """Every gp and gn pair must sit at opposite levels at the end of a reading, gp high."""
    wrong = []
    for index in range(circuit.CELLS):
        high, low = columns[f"xdut.gp{index}"][-1], columns[f"xdut.gn{index}"][-1]
        if high - low < 0.5 * digital:
            wrong.append(index)
    if wrong:
        raise TrimError(f"gp and gn are not at opposite levels in cells {wrong[:8]}{' ...' if len(wrong) > 8 else ''}")


def reading_run(code, periods, bound=BOUND):
    """Clocked run at code 255, trim code code, both pins forced four-wire."""
    saves = [f"xdut.gp{index}" for index in range(circuit.CELLS)] + [f"xdut.gn{index}" for index in range(circuit.CELLS)]
    return circuit.Run(codes=[255], periods=periods, trim=code, forced=True, saves=saves, bound=bound, xtrtol=XTRTOL)


def reading_averages(run, columns, corner):
    """Period averages of the differential pin current; fails unless every latch holds."""
    check_levels(columns, circuit.digital_supply(corner))
    difference = numpy.asarray(columns["i(vsensep)"]) - numpy.asarray(columns["i(vsensen)"])
    return period_averages(columns["time"], difference, run.edge(0), run.periods)


def read_current(corner, folder, code, periods=FIRST_PERIODS, settle=True):
    """Differential current at code 255 with both pins forced to avdd - 150 mV, averaged over
    the last period. With settle, the run is lengthened until two period averages agree."""
    while True:
        run = reading_run(code, periods)
        columns, _ = circuit.simulate(run, corner, folder)
        averages = reading_averages(run, columns, corner)
        if not settle or abs(averages[-1] - averages[-2]) <= AGREEMENT * abs(averages[-1]):
            return averages[-1], averages
        if periods >= MOST_PERIODS:
            raise TrimError(f"code {code}: the current has not settled to {AGREEMENT:.1%} after {periods} periods")
        periods *= 2


def simulated_tester(corner, folder):
    """Readings of the whole circuit at a corner, each in a folder of its own. The search's
    readings run until they settle; the final reading runs RECHECK_PERIODS, so a slow gate
    bias cannot pass."""
    def read(code):
        current, averages = read_current(corner, Path(folder) / f"code{code}", code)
        print(f"reading: code {code:2d}, {current * 1e3:.4f} mA after {len(averages)} periods", flush=True)
        return current

    def final(code):
        current, averages = read_current(corner, Path(folder) / "recheck", code, periods=RECHECK_PERIODS, settle=False)
        drift = abs(averages[-1] - averages[-2]) / abs(averages[-1])
        print(f"recheck: code {code}, {current * 1e3:.4f} mA after {len(averages)} periods, last step {drift:.2e}", flush=True)
        if drift > AGREEMENT:
            raise TrimError(f"the recheck has not settled: {drift:.2e}")
        return current

    return read, final


# ---------------------------------------------------------------------------------------------
# Short reading from an operating point
# ---------------------------------------------------------------------------------------------

def static_current(corner, folder, code):
    """Differential current at code 255 with both pins forced to avdd - 150 mV, from an
    operating point of the bias, array, loads and switch pairs with the gates at the drivers'
    static levels (txdac.circuit.static_deck)."""
    columns = circuit.operating_point(255, code, corner, folder)
    return columns["i(vsensep)"][-1] - columns["i(vsensen)"][-1]


def find_code_static(corner, folder):
    """The search on short readings, for benches that need only the code at their corner."""
    def read(code):
        current = static_current(corner, Path(folder) / f"static{code}", code)
        print(f"short reading: code {code:2d}, {current * 1e3:.4f} mA", flush=True)
        return current

    return search(read)


# ---------------------------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="five-step full-scale trim of one part")
    tester = parser.add_mutually_exclusive_group(required=True)
    tester.add_argument("--corner", help="simulated tester on the whole circuit at this locked corner")
    tester.add_argument("--table", help="text file of `code current` lines, current in A")
    arguments = parser.parse_args(arguments)
    try:
        if arguments.table:
            print(f"tester: table {arguments.table}")
            readings = read_table(arguments.table)
            read, final = readings.get, None
        else:
            corners = spice.corners()
            if arguments.corner not in corners:
                raise TrimError(f"{arguments.corner} is not a locked corner ({', '.join(corners)})")
            view = "extracted array" if circuit.extracted() else "schematic array"
            print(f"tester: whole circuit at {arguments.corner}, {view}")
            folder = spice.ROOT / "build" / "trim" / arguments.corner
            read, final = simulated_tester(corners[arguments.corner], folder)
        result = program(read, final, show=lambda line: print(line, flush=True))
    except (TrimError, spice.SimulationError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(report(result)))
    if not result.in_range:
        sys.exit(1)


if __name__ == "__main__":
    main()
