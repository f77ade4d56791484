# =============================================================================================
# modelparams.py: parameters of the real-number model from block runs
# =============================================================================================

import math
from pathlib import Path

import numpy

from txdac import circuit, linearity, model, spice

PERIOD = circuit.PERIOD
CELLS = circuit.CELLS
LOAD_CURRENT = 3.0e-3

# Codes of the step run from t = 0. At low, middle and high output the 1-LSB cell, the 2-LSB
# cell and then four unary cells, two in each latch row, turn on, each step against a code
# held for a period before it and followed by another quiet period. A large step is followed
# by three periods, so that its own settling has ended before the next step's reference
# period. Codes 0 and 255 are held for the clock feedthrough.
STEP_CODES = [0, 0, 0, 1, 1, 3, 3, 19, 19,
              132, 132, 132, 133, 133, 135, 135, 151, 151,
              236, 236, 236, 237, 237, 239, 239, 255, 255, 255]
HELD = {0: 2, 255: 27}
LEVELS = 3
# the step run ends this far after its last capture edge, so that the last code's quiet periods
# show the bias memory's decay
TAIL_PERIODS = 4
# a switching cell has reached its new current this long after its latch's edge, and its
# table ends one period after that edge
SETTLED = 1.25e-9
REACH = model.STEPS
TAIL_WINDOW = 33
# bias memory: the held last code's periods read from BIAS_READ after each pin edge, for
# BIAS_WINDOW, on the side that carries the current
BIAS_PERIODS = 4
BIAS_READ = 1.4e-9
BIAS_WINDOW = 1.0e-9
# pole fit: time constants tried and the window after each capture edge
TAU_GRID = numpy.arange(2e-12, 150e-12, 0.5e-12)
FIT_WINDOW = 1.5e-9


class ParameterError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Cell currents and loads
# ---------------------------------------------------------------------------------------------

def load_deck(corner):
    netlist = circuit.netlist_text().split(".subckt txdac_analog")[0]
    lines = ["* txdac loads at half the full-scale current", circuit.header_text(corner), netlist,
             "vavdd avdd 0 {vdd}",
             "xload outp outn avdd 0 txdac_load",
             f"ip outp 0 {LOAD_CURRENT:g}",
             f"in outn 0 {LOAD_CURRENT:g}",
             ".control", "op", "wrdata load.txt v(avdd) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loads(corner, folder):
    """Resistance of each load, (avdd - v) / I at 3 mA, and avdd."""
    spice.run(load_deck(corner), folder, "load")
    columns = spice.read_columns(Path(folder) / "load.txt", ["avdd", "outp", "outn"])
    avdd = columns["avdd"][0]
    resistance = [(avdd - columns[side][0]) / LOAD_CURRENT for side in ("outp", "outn")]
    if not all(math.isfinite(value) and value > 0 for value in resistance + [avdd]):
        raise ParameterError("the load run gave no positive resistance")
    return avdd, resistance


def cell_currents(corner, folder, code):
    """Each cell's current with its output at avdd and at avdd - 0.3 V, at trim code."""
    try:
        return linearity.cell_currents(corner, folder, code)
    except linearity.LinearityError as error:
        raise ParameterError(str(error)) from None


def cells(high, low, swing=linearity.SWING):
    """Current at avdd and output conductance of each cell from its currents at two outputs."""
    high, low = numpy.asarray(high, dtype=float), numpy.asarray(low, dtype=float)
    if high.shape != (CELLS,) or low.shape != (CELLS,) or not numpy.all(numpy.isfinite(high + low)):
        raise ParameterError(f"{CELLS} finite currents are needed at each output voltage")
    if numpy.any(high <= 0):
        raise ParameterError("a cell carries no current")
    return high, (high - low) / swing


def output_resistance(conductance):
    """Smallest output resistance of a unary cell, in ohm."""
    unary = numpy.asarray(conductance, dtype=float)[:63]
    if numpy.any(unary <= 0):
        raise ParameterError("a unary cell has no positive output conductance")
    return float(1 / numpy.max(unary))


# ---------------------------------------------------------------------------------------------
# Step run
# ---------------------------------------------------------------------------------------------

def changed_cells(before, after):
    return [index for index, (a, b) in enumerate(zip(circuit.select_bits(before), circuit.select_bits(after))) if a != b]


def kind_of(cell):
    return model.KINDS[0] if cell < model.LSB_1 else model.KINDS[cell - model.LSB_1 + 1]


def step_events(codes=STEP_CODES):
    """(index, cells) of every capture at which cells of one kind turn on, the code before it
    held a period and the code after it held one more."""
    events = []
    for index in range(2, len(codes) - 1):
        before, after = codes[index - 1], codes[index]
        changed = changed_cells(before, after)
        kinds = {kind_of(cell) for cell in changed}
        if after > before and len(kinds) == 1 and codes[index - 2] == before and codes[index + 1] == after:
            events.append((index, changed))
    kinds = [kind_of(cells[0]) for _, cells in events]
    if any(kinds.count(kind) != LEVELS for kind in model.KINDS):
        raise ParameterError(f"the step run needs {LEVELS} steps of each kind of cell, it has {kinds}")
    return events


def tau_cells():
    """The unary step of the middle level, whose switch currents give the output pole."""
    unary = [event for event in step_events() if kind_of(event[1][0]) == model.KINDS[0]]
    return unary[len(unary) // 2]


def switch_current(cell, side):
    device = "xmp" if side == "p" else "xmn"
    return f"@n.xdut.xswitch{cell}.{device}.nsg13_lv_nmos[ids]"


def step_run(code=circuit.NOMINAL_TRIM):
    _, cells = tau_cells()
    saves = [f"xdut.ck{index}" for index in range(CELLS)]
    saves += [switch_current(cell, side) for cell in cells for side in ("p", "n")]
    periods = len(STEP_CODES) + TAIL_PERIODS
    return circuit.Run(codes=STEP_CODES + [STEP_CODES[-1]] * TAIL_PERIODS, periods=periods, saves=saves,
                       trim=code, step=5e-12, bound=20e-12, xtrtol=1)


def falling(time, values, level, after):
    """First time after `after` at which values falls through level, interpolated."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    index = numpy.nonzero((values[:-1] >= level) & (values[1:] < level) & (time[1:] > after))[0]
    if index.size == 0:
        raise ParameterError(f"no falling edge after {after * 1e9:.3f} ns")
    k = index[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def clock_edges(run, columns, digital):
    """Pin falling edge of each code's capture period and each cell's latch edge after it."""
    time, middle = columns["time"], digital / 2
    pins = [falling(time, columns["clk"], middle, run.edge(index) + 1.2 * PERIOD) for index in range(len(STEP_CODES))]
    latches = numpy.asarray([[falling(time, columns[f"xdut.ck{cell}"], middle, pin) for cell in range(CELLS)] for pin in pins])
    return numpy.asarray(pins), latches


def one_pole(time, current, tau):
    """First-order low-pass of current with time constant tau, exact for piecewise-linear input."""
    output = numpy.empty_like(current)
    output[0] = current[0]
    for k in range(1, len(current)):
        h = time[k] - time[k - 1]
        decay = math.exp(-h / tau)
        slope = (current[k] - current[k - 1]) / h if h > 0 else 0.0
        output[k] = (current[k] - slope * tau) + (output[k - 1] - (current[k - 1] - slope * tau)) * decay
    return output


def fit_tau(time, current, voltage, gain):
    """Time constant whose one-pole response of gain x current fits voltage best."""
    errors = [float(numpy.sum((gain * one_pole(time, current, tau) - voltage) ** 2)) for tau in TAU_GRID]
    best = int(numpy.argmin(errors))
    if best in (0, len(TAU_GRID) - 1):
        raise ParameterError("the output pole lies outside the fitted range")
    return float(TAU_GRID[best])


def resample(time, values, step=1e-12):
    time, values = numpy.asarray(time), numpy.asarray(values)
    grid = numpy.arange(time[0], time[-1], step)
    return grid, numpy.interp(grid, time, values)


def output_tau(run, columns, pins, resistance):
    """Time constant of the output pole from the middle unary step: the differential output
    against a one-pole response of its switch currents through the mean load."""
    index, cells = tau_cells()
    time = numpy.asarray(columns["time"])
    output = numpy.asarray(columns["outn"]) - numpy.asarray(columns["outp"])
    current = sum(numpy.asarray(columns[switch_current(cell, "p")]) - numpy.asarray(columns[switch_current(cell, "n")])
                  for cell in cells)
    grid, difference = resample(time, output)
    window = (grid >= pins[index] - 0.1 * PERIOD) & (grid <= pins[index] + FIT_WINDOW)
    voltage = difference[window] - numpy.interp(grid[window] - PERIOD, time, output)
    step_current = numpy.interp(grid[window], time, current) - numpy.interp(grid[window] - PERIOD, time, current)
    return fit_tau(grid[window], step_current, voltage, 0.5 * (resistance[0] + resistance[1]))


def drawn_current(drop, step, load, capacitance):
    """Average current drawn in each step that takes the node from drop[j] to drop[j + 1]: the
    model's own step of C d(drop)/dt = I - load drop, solved for I."""
    drop = numpy.asarray(drop, dtype=float)
    if capacitance <= 0:
        return load * drop[1:]
    decay = math.exp(-step * load / capacitance)
    return load * (drop[1:] - decay * drop[:-1]) / (1 - decay)


def drops(columns, side, at, avdd):
    """avdd - V of outp (side 0) or outn (side 1) at the given times."""
    wave = numpy.asarray(columns["outp" if side == 0 else "outn"])
    return avdd - numpy.interp(at, numpy.asarray(columns["time"]), wave)


def role_change(feedthrough, shift, reach, turn):
    """What a switching cell's own clock feedthrough adds to its table once it has changed
    sides: from the pin's next rising edge on, each edge draws its on-side share from the side
    it turned on to and its off-side share from the side it left. The model draws these with
    the clock edges, so they are taken out of the tables."""
    change = numpy.zeros(reach)
    steps = shift + numpy.arange(reach)
    new, old = ("on", "off") if turn == "on" else ("off", "on")
    for number in range(1, 2 * reach // model.STEPS + 3):
        edge = "rise" if number % 2 else "fall"
        offset = steps - number * model.HALF
        inside = (offset >= 0) & (offset < model.HALF)
        shares = numpy.asarray(feedthrough[(edge, new)]) - numpy.asarray(feedthrough[(edge, old)])
        change[inside] += shares[offset[inside]]
    return change


def edge_windows(feedthrough, shift, size, margin=2):
    """Steps of a table, counted from the latch's edge, in which a later clock edge's
    feedthrough lands: where any cell's feedthrough exceeds a twentieth of its peak."""
    strength = numpy.max(numpy.abs([feedthrough[edge] for edge in model.EDGES]), axis=0)
    support = numpy.nonzero(strength > 0.05 * numpy.max(strength))[0]
    windows = []
    if support.size == 0:
        return windows
    for number in range(1, 2 * (shift + size) // model.STEPS + 2):
        first = number * model.HALF + support[0] - margin - shift
        last = number * model.HALF + support[-1] + margin - shift
        if first > 0 and last < size - 1:
            windows.append((first, last))
    return windows


def bridge(table, windows):
    """The table with each window replaced by the line between its ends. At every clock edge
    the whole circuit's outputs differ from the reference period by the solver's own error,
    which the step's reading would otherwise keep as current."""
    table = numpy.asarray(table, dtype=float).copy()
    for first, last in windows:
        table[first:last + 1] = numpy.linspace(table[first - 1], table[last + 1], last - first + 3)[1:-1]
    return table


def remove_drift(table, settled, sign):
    """The table less a drift that grows linearly from the latch's edge, fitted to its steps
    from `settled` on, where the cell has reached its current. The whole circuit's outputs
    drift by tens of microvolts a period after a large step, a few percent of a 1-LSB step."""
    table = numpy.asarray(table, dtype=float)
    ramp = numpy.arange(table.size, dtype=float)
    late = slice(settled, None)
    rate = float(numpy.sum((table[late] - sign) * ramp[late]) / numpy.sum(ramp[late] ** 2))
    return table - rate * ramp


def smooth_tail(table, settled, width=TAIL_WINDOW):
    """The table from `settled` on as its running mean over `width` steps centred on each
    step, with the last `width` steps' mean held beyond the end."""
    table = numpy.asarray(table, dtype=float).copy()
    tail = table[settled - width // 2:]
    padded = numpy.concatenate([tail, numpy.full(width, tail[-width:].mean())])
    means = numpy.convolve(padded, numpy.ones(width) / width, mode="valid")
    table[settled:] = means[:table.size - settled]
    return table


def bias_tau(columns, pins, avdd, codes=STEP_CODES):
    """Time constant of the bias memory from the quiet periods of the last code (255, every
    cell on outp): outp's mean drop over the same window of each period falls by a constant
    ratio from one period to the next."""
    last = len(codes) - 1
    first = last - next(count for count, code in enumerate(reversed(codes)) if code != codes[-1]) + 2
    starts = [pins[min(index, last)] + (index - min(index, last)) * PERIOD + BIAS_READ
              for index in range(first, first + BIAS_PERIODS)]
    means = [float(numpy.mean(drops(columns, 0, start + numpy.linspace(0, BIAS_WINDOW, 101), avdd))) for start in starts]
    change = numpy.diff(means)
    ratio = float(numpy.sum(change[1:] * change[:-1]) / numpy.sum(change[:-1] ** 2)) if numpy.any(change) else 0.0
    if not 0 < ratio < 1:
        raise ParameterError(f"the held code's periods show no decaying bias memory (ratio {ratio:.3g} a period)")
    return -PERIOD / math.log(ratio)


def kick_basis(drops, at):
    """Weights of the kicks measured at `drops` in the kick at drop `at`, through the polynomial
    in the drop that the model evaluates, held beyond the outermost drop."""
    drops = numpy.asarray(drops, dtype=float)
    centre = 0.5 * (drops.max() + drops.min())
    half_span = 0.5 * (drops.max() - drops.min()) or 1.0
    x = min(max((at - centre) / half_span, -1.0), 1.0)
    powers = numpy.vander((drops - centre) / half_span, drops.size, increasing=True)
    return numpy.linalg.solve(powers.T, x ** numpy.arange(drops.size))


def bias_steps(codes, pins, shift, avdd, resistance, columns, current, initial=circuit.Run.initial_code):
    """(time, moved, drop) of every kick of the run, as the model draws them: the current moved
    onto each side at each capture, and that side's drop halfway through the step."""
    steps = []
    for index, code in enumerate(codes):
        before = codes[index - 1] if index else initial
        onto = [0.0, 0.0]
        for cell in changed_cells(before, code):
            onto[0 if circuit.select_bits(code)[cell] else 1] += float(current[cell])
        for side in (0, 1):
            if onto[side] > 0:
                drop = float(drops(columns, side, pins[index], avdd)) + 0.5 * resistance[side] * (onto[side] - onto[1 - side])
                steps.append((pins[index] + shift * model.step_of(), onto[side], drop))
    return steps


def bias_memory(steps, drops_at, tau, at):
    """Bias memory at the times `at` from each kick's weights on the kicks measured at
    `drops_at`: one column a measured kick, so that the memory is columns @ kicks."""
    at = numpy.asarray(at, dtype=float)
    columns = numpy.zeros((at.size, len(drops_at)))
    for time, moved, drop in steps:
        later = at >= time
        columns[later] += moved * numpy.exp(-(at[later] - time) / tau)[:, None] * kick_basis(drops_at, drop)[None, :]
    return columns


def switching_tables(columns, pins, insertion, avdd, resistance, capacitance, current, conductance, feedthrough,
                     tau, codes=STEP_CODES):
    """Each step's current drawn from the side turning on (outp) and from the side turning off
    (outn), as a share of the cells' current in each model step after the latches' edge (taken
    to the nearest step, as the model takes it), over two periods, and the bias memory's kick
    of each level. Each step is read against the period before it, repeated; the cells' own
    feedthrough after they have changed sides and the solver's error at later clock edges are
    taken out.

    A unary step leaves both sides' settled cells a few hundredths of a percent off their
    current for tens of nanoseconds, as the array's shared bias lines recover. The kick per
    ampere moved at each level is fitted to the late part of the unary tables, where each side
    carries its settled cells' current times the memory of every step so far, decaying with
    `tau`, less the same in the reference period. That memory, as the model adds it, is then
    taken out of every table, and the outputs' slow drift that remains after it.

    From SETTLED on, the unary tables keep their slow tail as a running mean, while a binary
    cell's step (1.2 mV or 2.4 mV) leaves its tail within the solver's error, so its table
    holds its settled current there. Every table ends one period after the latch's edge (REACH)
    and the cell holds its current from there. The second period's reading stays within a few
    tenths of a percent of the cell's current, inside the solver's error, but a half-scale step
    moves 32 cells at once, which would carry that error into the next code's glitch. Each
    level is the side's drop halfway through the step, as the model takes it, and the levels
    are sorted by it."""
    step = model.step_of()
    reach = model.MOST_REACH
    offsets = numpy.arange(reach + 1)
    settled = round(SETTLED / step)
    current = numpy.asarray(current, dtype=float)
    events = []
    for index, cells in step_events(codes):
        shift = math.floor(numpy.mean(numpy.asarray(insertion)[cells]) / step + 0.5)
        moved = float(numpy.sum(current[cells]))
        at = pins[index] + (shift + offsets) * step
        reference = at - PERIOD * (1 + (shift + offsets) // model.STEPS)
        on_cells = numpy.asarray(circuit.select_bits(codes[index - 1]), dtype=bool)
        bases = (float(numpy.sum(current[on_cells])), float(numpy.sum(current[~on_cells])))
        tables, levels = [], []
        for side, turn in ((0, "on"), (1, "off")):
            sign = 1.0 if turn == "on" else -1.0
            change = drops(columns, side, at, avdd) - drops(columns, side, reference, avdd)
            sides = on_cells if side == 0 else ~on_cells
            load = 1 / resistance[side] + float(numpy.sum(numpy.asarray(conductance)[sides]))
            drawn = drawn_current(change, step, load, capacitance[side]) - role_change(feedthrough, shift, reach, turn)
            table = bridge(drawn / moved, edge_windows(feedthrough, shift, reach))
            if not 0.5 < sign * numpy.mean(table[settled:]) < 1.5:
                raise ParameterError(f"the step at capture {index} moves {sign * numpy.mean(table[settled:]):.3f} "
                                     f"of cells {cells}' current {'onto' if turn == 'on' else 'off'} its side")
            tables.append(table)
            levels.append(float(drops(columns, side, pins[index], avdd)) + sign * 0.5 * resistance[side] * moved)
        events.append((kind_of(cells[0]), moved, bases, tables, levels, at[:-1], reference[:-1]))

    # kicks at the unary steps' drops, fitted to their tables' late parts, where each side's
    # settled cells carry base x (memory now - memory in the reference period)
    unary = [event for event in events if event[0] == model.KINDS[0]]
    drops_at = sorted(event[4][0] for event in unary)
    shift = math.floor(numpy.mean(insertion) / step + 0.5)
    steps = bias_steps(codes, pins, shift, avdd, resistance, columns, current)
    rows, excess = [], []
    for kind, moved, bases, tables, levels, at, reference in unary:
        change = bias_memory(steps, drops_at, tau, at[settled:]) - bias_memory(steps, drops_at, tau, reference[settled:])
        for sign, base, table in zip((1.0, -1.0), bases, tables):
            rows.append(base * change)
            excess.append((table[settled:] - sign) * moved)
    kicks, *_ = numpy.linalg.lstsq(numpy.concatenate(rows), numpy.concatenate(excess), rcond=None)

    switching = {family: [] for family in model.FAMILIES}
    for kind, moved, bases, tables, levels, at, reference in events:
        change = (bias_memory(steps, drops_at, tau, at) - bias_memory(steps, drops_at, tau, reference)) @ kicks
        for turn, sign, base, table, level in zip(model.TURNS, (1.0, -1.0), bases, tables, levels):
            table = remove_drift(table - base * change / moved, settled, sign)
            if kind == model.KINDS[0]:
                table = smooth_tail(table, settled)
            else:
                table[settled:] = sign
            switching[(kind, turn)].append((level, [float(value) for value in table[:REACH]]))
    switching = {family: sorted(rows, key=lambda row: row[0]) for family, rows in switching.items()}
    return switching, {"tau": tau, "kicks": [(drop, float(value)) for drop, value in zip(drops_at, kicks)]}


def feedthrough_tables(columns, pins, avdd, resistance, capacitance, conductance):
    """Current drawn by one cell from its on side and its off side in each step of the half
    period after a rising and a falling pin edge: the held codes' drawn current less its mean
    over the period, shared among the cells. At code 255 outp is every cell's on side, at
    code 0 its off side, and outn the other way round."""
    step = model.step_of()
    shares = {edge: [] for edge in model.EDGES}
    for code, index in HELD.items():
        at = pins[index] + numpy.arange(model.STEPS + 1) * step
        on_cells = numpy.asarray(circuit.select_bits(code), dtype=bool)
        for side in (0, 1):
            sides = on_cells if side == 0 else ~on_cells
            load = 1 / resistance[side] + float(numpy.sum(numpy.asarray(conductance)[sides]))
            drawn = drawn_current(drops(columns, side, at, avdd), step, load, capacitance[side])
            drawn = (drawn - numpy.mean(drawn)) / CELLS
            role = "on" if (side == 0) == (code == 255) else "off"
            shares[("fall", role)].append(drawn[:model.HALF])
            shares[("rise", role)].append(drawn[model.HALF:])
    return {edge: [float(value) for value in numpy.mean(shares[edge], axis=0)] for edge in model.EDGES}


# ---------------------------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------------------------

def extract(corner, folder, code):
    """The model's parameter set at a corner and trim code from three block runs in folder."""
    folder = Path(folder)
    digital = circuit.digital_supply(corner)
    high, low = cell_currents(corner, folder / "cells", code)
    current, conductance = cells(high, low)
    avdd, resistance = loads(corner, folder / "load")
    run = step_run(code)
    columns, _ = circuit.simulate(run, corner, folder / "step")
    pins, latches = clock_edges(run, columns, digital)
    insertion = numpy.mean(latches - pins[:, None], axis=0)
    tau = output_tau(run, columns, pins, resistance)
    capacitance = [tau / value for value in resistance]
    feedthrough = feedthrough_tables(columns, pins, avdd, resistance, capacitance, conductance)
    switching, bias = switching_tables(columns, pins, insertion, avdd, resistance, capacitance, current, conductance,
                                       feedthrough, bias_tau(columns, pins, avdd))
    params = {"period": PERIOD, "avdd": avdd, "rload": tuple(resistance), "cout": tuple(capacitance),
              "cells": [(float(current[k]), float(conductance[k]), float(insertion[k])) for k in range(CELLS)],
              "switching": switching, "feedthrough": feedthrough, "bias": bias}
    figures = {"tau": tau, "insertion": insertion, "rout": output_resistance(conductance)}
    return model.check_parameters(params), figures
