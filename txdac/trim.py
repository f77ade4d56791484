# =============================================================================================
# trim.py: five-step full-scale trim search and its reading
# =============================================================================================

import math
from pathlib import Path

import numpy

from txdac import circuit

TARGET = 6.0e-3
STEP_NOMINAL = 0.013 * TARGET
THRESHOLD = TARGET + STEP_NOMINAL / 2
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


def find_code(corner, folder):
    """The search of the whole circuit at a corner, each reading in a folder of its own."""
    def read(code):
        current, averages = read_current(corner, Path(folder) / f"code{code}", code)
        print(f"reading: code {code:2d}, {current * 1e3:.4f} mA after {len(averages)} periods", flush=True)
        return current

    return search(read)


# ---------------------------------------------------------------------------------------------
# Short reading from an operating point
# ---------------------------------------------------------------------------------------------

def static_current(corner, folder, code):
    """Differential current at code 255 with both pins forced to avdd - 150 mV, from an
    operating point with every latch held in its state; fails unless every latch holds."""
    digital = circuit.digital_supply(corner)
    columns = circuit.operating_point(255, code, corner, folder)
    check_levels(columns, digital)
    return columns["i(vsensep)"][-1] - columns["i(vsensen)"][-1]


def find_code_static(corner, folder):
    """The search on short readings, for benches that need only the code at their corner."""
    def read(code):
        current = static_current(corner, Path(folder) / f"static{code}", code)
        print(f"short reading: code {code:2d}, {current * 1e3:.4f} mA", flush=True)
        return current

    return search(read)
