# =============================================================================================
# modelparams.py: parameters of the real-number model from block runs
# =============================================================================================

import math
from pathlib import Path

import numpy

from txdac import circuit, linearity, measure, spice

PERIOD = circuit.PERIOD
CELLS = circuit.CELLS
LOAD_CURRENT = 3.0e-3

# Codes of the step run from t = 0. 128 to 132 turns one unary cell on alone and 132 to 128
# turns it off, each against the held 128 of the period before. Codes 0 and 255 are then
# held three periods each, and their third period gives the clock feedthrough of every cell
# off and on.
STEP_CODES = [128, 128, 132, 128, 0, 0, 0, 255, 255, 255]
STEPS = [(2, "on"), (3, "off")]
HELD = {0: 6, 255: 9}
# the step run ends this far after its last capture edge
TAIL_PERIODS = 2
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

def switched_cell():
    changed = [index for index, (a, b) in enumerate(zip(circuit.select_bits(128), circuit.select_bits(132))) if a != b]
    if len(changed) != 1:
        raise ParameterError(f"128 to 132 switches cells {changed}, not one")
    return changed[0]


def switch_current(cell, side):
    device = "xmp" if side == "p" else "xmn"
    return f"@n.xdut.xswitch{cell}.{device}.nsg13_lv_nmos[ids]"


def step_run():
    cell = switched_cell()
    saves = [f"xdut.ck{index}" for index in range(CELLS)] + [switch_current(cell, "p"), switch_current(cell, "n")]
    periods = len(STEP_CODES) + TAIL_PERIODS
    return circuit.Run(codes=STEP_CODES + [STEP_CODES[-1]] * TAIL_PERIODS, periods=periods, saves=saves,
                       step=5e-12, bound=20e-12, xtrtol=1)


def falling(time, values, level, after):
    """First time after `after` at which values falls through level, interpolated."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    index = numpy.nonzero((values[:-1] >= level) & (values[1:] < level) & (time[1:] > after))[0]
    if index.size == 0:
        raise ParameterError(f"no falling edge after {after * 1e9:.3f} ns")
    k = index[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def crossing(time, values, level, after, before):
    """First crossing of level in (after, before), either direction, interpolated."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    side = values > level
    index = numpy.nonzero((side[:-1] != side[1:]) & (time[1:] > after) & (time[:-1] < before))[0]
    if index.size == 0:
        raise ParameterError(f"no crossing of {level:.4g} between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    k = index[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def clock_edges(run, columns, digital):
    """Pin falling edge of each code's capture period and each cell's latch edge after it."""
    time, middle = columns["time"], digital / 2
    pins = [falling(time, columns["clk"], middle, run.edge(index) + 1.2 * PERIOD) for index in range(len(STEP_CODES))]
    latches = numpy.asarray([[falling(time, columns[f"xdut.ck{cell}"], middle, pin) for cell in range(CELLS)] for pin in pins])
    return numpy.asarray(pins), latches


def ramp(time, values, start, stop, rising):
    """Midpoint and full linear-ramp duration (10 to 90 % time / 0.8) of one current step."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    low, high = (v[0], v[-1]) if rising else (v[-1], v[0])
    if high - low <= 0:
        raise ParameterError("the cell's current does not step")
    levels = [low + share * (high - low) for share in (0.1, 0.5, 0.9)]
    found = [crossing(t, v, level, start, stop) for level in levels]
    duration = abs(found[2] - found[0]) / 0.8
    return found[1], duration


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


def step_figures(run, columns, digital, resistance):
    """Delays, ramps, feedthrough charges, insertions and output time constant from the step run."""
    cell = switched_cell()
    time = numpy.asarray(columns["time"])
    outp, outn = numpy.asarray(columns["outp"]), numpy.asarray(columns["outn"])
    pins, latches = clock_edges(run, columns, digital)
    insertion = numpy.mean(latches - pins[:, None], axis=0)

    current_p = numpy.asarray(columns[switch_current(cell, "p")])
    current_n = numpy.asarray(columns[switch_current(cell, "n")])
    output = outn - outp
    grid, difference = resample(time, output)
    cell_difference = current_p - current_n
    timing = {"on": [], "off": []}
    taus = []
    for index, direction in STEPS:
        edge = latches[index, cell]
        start, stop = edge - 0.1 * PERIOD, edge + 0.9 * PERIOD
        # the side turning on is outp when the cell turns on
        rising, falling_ = (current_p, current_n) if direction == "on" else (current_n, current_p)
        middle_on, ramp_on = ramp(time, rising, start, stop, True)
        middle_off, ramp_off = ramp(time, falling_, start, stop, False)
        timing["on"].append((middle_on - edge, ramp_on))
        timing["off"].append((middle_off - edge, ramp_off))

        # the output step against the same phase one period earlier, where the code held
        window = (grid >= start) & (grid <= edge + FIT_WINDOW)
        step_voltage = difference[window] - numpy.interp(grid[window] - PERIOD, time, output)
        cell_current = (numpy.interp(grid[window], time, cell_difference)
                        - numpy.interp(grid[window] - PERIOD, time, cell_difference))
        taus.append(fit_tau(grid[window], cell_current, step_voltage, 0.5 * (resistance[0] + resistance[1])))

    delay = [float(numpy.mean([pair[0] for pair in timing[side]])) for side in ("on", "off")]
    transition = [float(numpy.mean([pair[1] for pair in timing[side]])) for side in ("on", "off")]

    # Charge drawn from each output at each clock edge of a held code, per cell: the area of the
    # output's deviation over half a period from the line through its ends, divided by the
    # load. The line takes out what is left of the settling after the step into the code. At
    # code 255 outp is every cell's on side, at code 0 its off side; outn the other way round.
    charges = {}
    for code, index in HELD.items():
        rising_pin = pins[index] - PERIOD / 2
        for edge_name, edge in (("rise", rising_pin), ("fall", pins[index])):
            start = edge - 0.1e-9 + numpy.mean(insertion)
            for side, wave, load in (("p", outp, resistance[0]), ("n", outn, resistance[1])):
                grid = numpy.linspace(start, start + PERIOD / 2, 1001)
                values = numpy.interp(grid, time, wave)
                line = values[0] + (values[-1] - values[0]) * (grid - start) / (PERIOD / 2)
                area = float(numpy.trapezoid(values - line, grid))
                on_side = (side == "p") == (code == 255)
                charges.setdefault((edge_name, "on" if on_side else "off"), []).append(-area / load / CELLS)
    feedthrough = [float(numpy.mean(charges[(edge, side)])) for edge in ("rise", "fall") for side in ("on", "off")]

    # clock edge at the latch, 10 to 90 % of the falling edge / 0.8, as the feedthrough's width
    ck = numpy.asarray(columns[f"xdut.ck{cell}"])
    edge = latches[2, cell]
    width = abs(crossing(time, ck, 0.1 * digital, edge - 0.2e-9, edge + 0.2e-9) -
                crossing(time, ck, 0.9 * digital, edge - 0.2e-9, edge + 0.2e-9)) / 0.8
    return {"insertion": insertion, "delay": delay, "transition": transition, "tau": float(numpy.median(taus)),
            "taus": taus, "feedthrough": feedthrough, "feedthrough_width": width}


# ---------------------------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------------------------

def extract(corner, folder):
    """The model's parameter set at a corner from three block runs in folder."""
    folder = Path(folder)
    digital = circuit.digital_supply(corner)
    high, low = linearity.cell_currents(corner, folder / "cells")
    current, conductance = cells(high, low)
    avdd, resistance = loads(corner, folder / "load")
    run = step_run()
    columns, _ = circuit.simulate(run, corner, folder / "step", minutes=20)
    figures = step_figures(run, columns, digital, resistance)
    cout = [figures["tau"] / value for value in resistance]
    params = {"period": PERIOD, "avdd": avdd, "rload": tuple(resistance), "cout": tuple(cout),
              "delay": tuple(figures["delay"]), "transition": tuple(figures["transition"]),
              "feedthrough": tuple(figures["feedthrough"]), "feedthrough_width": figures["feedthrough_width"],
              "cells": [(float(current[k]), float(conductance[k]), float(figures["insertion"][k])) for k in range(CELLS)]}
    return params, figures, output_resistance(conductance)
