# =============================================================================================
# test_modelparams.py: the model's parameters from synthetic block waveforms
# =============================================================================================

import math

import numpy
import pytest

from txdac import circuit, floorplan, model, modelparams

PERIOD = circuit.PERIOD
SUPPLY = 1.2
LOAD = 50.0
CELL = 94e-6
TAU = 40e-12


# ---------------------------------------------------------------------------------------------
# Pieces
# ---------------------------------------------------------------------------------------------

def test_one_pole_step_reaches_one_minus_one_over_e_after_tau():
    time = numpy.arange(0, 500e-12, 0.5e-12)
    current = numpy.where(time > 0, 1.0, 0.0)
    output = modelparams.one_pole(time, current, 50e-12)
    assert numpy.interp(50e-12, time, output) == pytest.approx(1 - math.exp(-1), abs=0.01)


@pytest.mark.parametrize("tau", [20e-12, 40e-12, 80e-12])
def test_fit_finds_the_time_constant(tau):
    time = numpy.arange(0, 1e-9, 1e-12)
    current = numpy.clip((time - 100e-12) / 150e-12, 0, 1) * CELL
    voltage = LOAD * modelparams.one_pole(time, current, tau)
    assert modelparams.fit_tau(time, current, voltage, LOAD) == pytest.approx(tau, abs=0.6e-12)


def test_falling_edge_is_not_a_rising_one():
    time = numpy.arange(0, 1e-9, 1e-12)
    rising = numpy.clip((time - 100e-12) / 40e-12, 0, 1) * SUPPLY
    with pytest.raises(modelparams.ParameterError):
        modelparams.falling(time, rising, SUPPLY / 2, 0)
    assert modelparams.falling(time, SUPPLY - rising, SUPPLY / 2, 0) == pytest.approx(120e-12, abs=1e-13)


def test_cells_and_worst_output_resistance():
    high = numpy.full(circuit.CELLS, CELL)
    low = high - 0.3 / 5e6
    current, conductance = modelparams.cells(high, low)
    assert conductance[0] == pytest.approx(1 / 5e6)
    for weak in (0, 62):
        changed = conductance.copy()
        changed[weak] = 1 / 1e6
        assert modelparams.output_resistance(changed) == pytest.approx(1e6)


def test_missing_or_bad_cell_currents_fail():
    high = numpy.full(circuit.CELLS, CELL)
    with pytest.raises(modelparams.ParameterError):
        modelparams.cells(high[:-1], high[:-1])
    broken = high.copy()
    broken[5] = math.nan
    with pytest.raises(modelparams.ParameterError):
        modelparams.cells(broken, high)
    with pytest.raises(modelparams.ParameterError):
        modelparams.output_resistance(numpy.zeros(circuit.CELLS))


def test_drawn_current_inverts_the_models_step():
    # a current through the model's own step of R and C, then back
    step = model.step_of()
    load, capacitance = 1 / 50.0, 1.0e-12
    current = numpy.concatenate([numpy.zeros(20), numpy.linspace(0, CELL, 30), numpy.full(80, CELL)])
    drop = [0.0]
    decay = math.exp(-step * load / capacitance)
    for value in current:
        drop.append(value / load + (drop[-1] - value / load) * decay)
    assert modelparams.drawn_current(drop, step, load, capacitance) == pytest.approx(current, abs=1e-12)
    assert modelparams.drawn_current(drop, step, load, 0.0) == pytest.approx(load * numpy.asarray(drop[1:]))


def test_step_run_turns_on_each_kind_at_three_levels():
    events = modelparams.step_events()
    assert len(events) == 3 * modelparams.LEVELS
    codes = modelparams.STEP_CODES
    for index, cells in events:
        assert codes[index] > codes[index - 1] == codes[index - 2] and codes[index + 1] == codes[index]
        assert modelparams.changed_cells(codes[index - 1], codes[index]) == cells
        if cells[0] < 63:
            rows = [cell.row for cell in floorplan.cells() if cell.index in cells]
            assert sorted(rows) == ["far", "far", "near", "near"]
        else:
            assert len(cells) == 1
    levels = sorted(codes[index] for index, cells in events if cells[0] < 63)
    assert levels[0] < 32 and 112 < levels[1] < 160 and levels[2] > 224
    for code, index in modelparams.HELD.items():
        assert codes[index] == codes[index - 1] == codes[index - 2] == code


def test_step_run_without_steps_of_each_kind_fails():
    with pytest.raises(modelparams.ParameterError):
        modelparams.step_events([0, 0, 0, 1, 1, 3, 3, 19, 19])


def test_drift_is_taken_out_from_the_latch_edge():
    table = numpy.concatenate([numpy.zeros(20), numpy.linspace(0, 1, 40), numpy.ones(452)])
    for sign in (1.0, -1.0):
        drifted = sign * table + 1e-4 * numpy.arange(512)
        assert modelparams.remove_drift(drifted, 160, sign) == pytest.approx(sign * table, abs=1e-9)


def test_tail_is_smoothed_from_the_settled_step_on():
    table = numpy.concatenate([numpy.linspace(0, 1, 160), 1 + 0.01 * numpy.linspace(1, 0, 352)])
    spiked = table.copy()
    spiked[300] += 0.33
    smoothed = modelparams.smooth_tail(spiked, 160, 33)
    assert smoothed[:160] == pytest.approx(table[:160])
    assert smoothed[200:280] == pytest.approx(table[200:280], abs=1e-9)
    assert smoothed[284:317] == pytest.approx(table[284:317] + 0.01, abs=1e-9)
    assert smoothed[283] == pytest.approx(table[283], abs=1e-9)
    assert smoothed[-1] == pytest.approx(1.0, abs=1e-3)


def test_clock_edges_are_bridged_and_the_cells_own_feedthrough_taken_out():
    # each cell draws 1 uA from its on side over steps 50 to 54 after every pin edge
    feedthrough = {edge: numpy.zeros(model.HALF) for edge in model.EDGES}
    for edge in ("rise", "fall"):
        feedthrough[(edge, "on")][50:55] = 1e-6
    shift = 48
    windows = modelparams.edge_windows(feedthrough, shift, 512)
    assert windows[0] == (model.HALF + 50 - 2 - shift, model.HALF + 54 + 2 - shift)
    assert [first for first, _ in windows] == [number * model.HALF + 48 - shift for number in (1, 2, 3)]
    change = modelparams.role_change(feedthrough, shift, 512, "on")
    assert change[model.HALF + 50 - shift] == pytest.approx(1e-6) and change[model.HALF + 49 - shift] == 0.0
    assert modelparams.role_change(feedthrough, shift, 512, "off")[model.HALF + 52 - shift] == pytest.approx(-1e-6)
    table = numpy.ones(512)
    table[windows[0][0]:windows[0][1] + 1] = 3.0
    table[windows[0][1] + 1:] = 2.0
    bridged = modelparams.bridge(table, windows[:1])
    assert bridged[windows[0][0] - 1] == 1.0 and bridged[windows[0][1] + 1] == 2.0
    assert numpy.all(numpy.diff(bridged[windows[0][0] - 1:windows[0][1] + 2]) > 0)


# ---------------------------------------------------------------------------------------------
# Whole step run, synthetic
# ---------------------------------------------------------------------------------------------

# The latch edge falls on the model's step grid, so the tables need no rounding
INSERTION = 48 * model.step_of()
RAMP = 150e-12
DELAY_OFF = 140e-12
FEEDTHROUGH = 0.1e-6
BIAS_TAU = 20e-9


def no_kick(drop):
    return 0.0


def kick(drop):
    """Bias memory's kick per ampere moved onto a side at that drop."""
    return 2.0 - 10.0 * drop


def delay_on(drop):
    return 150e-12 + 200e-12 * drop


def square_clock(time, shift=0.0, edge=40e-12):
    """Clock with rising edges at FIRST_EDGE + k T and falling ones half a period later."""
    phase = numpy.mod(time - shift - circuit.FIRST_EDGE + edge / 2, PERIOD)
    high = numpy.clip(phase / edge, 0, 1) - numpy.clip((phase - PERIOD / 2) / edge, 0, 1)
    return SUPPLY * high


def linear(time, middle, duration):
    return numpy.clip((time - middle) / duration + 0.5, 0, 1)


def synthetic_run(bias_kick=no_kick):
    """The step run's outputs from known cells: each step's current moves onto its new side
    with a delay that grows with that side's drop halfway through the step and leaves the old
    side at a fixed delay, and every cell draws a 40 ps pulse from its on side at each falling
    latch edge. From its latch edge on, each step scales every current by moved x bias_kick of
    the new side's drop, decaying with BIAS_TAU."""
    run = modelparams.step_run()
    unit = 6.0e-3 / 255
    time = numpy.arange(0, run.stop, 1e-12)
    columns = {"time": time, "clk": square_clock(time)}
    for index in range(circuit.CELLS):
        columns[f"xdut.ck{index}"] = square_clock(time, INSERTION)
    codes = [run.initial_code] + list(run.codes)
    drawn = [numpy.full_like(time, codes[0] * unit), numpy.full_like(time, (255 - codes[0]) * unit)]
    bias = numpy.zeros_like(time)
    for index in range(len(run.codes)):
        before, after = codes[index], codes[index + 1]
        latch = run.edge(index) + 1.5 * PERIOD + INSERTION
        pulse = (time >= latch - 0.5e-12) & (time < latch + 40e-12 - 0.5e-12)
        drawn[0][pulse] += FEEDTHROUGH * sum(circuit.select_bits(before))
        drawn[1][pulse] += FEEDTHROUGH * (circuit.CELLS - sum(circuit.select_bits(before)))
        if after == before:
            continue
        to, away = (0, 1) if after > before else (1, 0)
        moved = abs(after - before) * unit
        level = LOAD * (before if to == 0 else 255 - before) * unit + 0.5 * LOAD * moved
        drawn[to] += moved * linear(time, latch + delay_on(level), RAMP)
        drawn[away] -= moved * linear(time, latch + DELAY_OFF, RAMP)
        later = time >= latch
        bias[later] += moved * bias_kick(level) * numpy.exp(-(time[later] - latch) / BIAS_TAU)
    drawn = [side * (1 + bias) for side in drawn]
    columns["outp"] = SUPPLY - LOAD * modelparams.one_pole(time, drawn[0], TAU)
    columns["outn"] = SUPPLY - LOAD * modelparams.one_pole(time, drawn[1], TAU)
    return run, columns


@pytest.fixture(scope="module")
def synthetic():
    run, columns = synthetic_run()
    pins, latches = modelparams.clock_edges(run, columns, SUPPLY)
    insertion = numpy.mean(latches - pins[:, None], axis=0)
    capacitance = (TAU / LOAD, TAU / LOAD)
    current = numpy.asarray([4 * 6.0e-3 / 255] * 63 + [6.0e-3 / 255, 2 * 6.0e-3 / 255])
    conductance = numpy.zeros(circuit.CELLS)
    feedthrough = modelparams.feedthrough_tables(columns, pins, SUPPLY, (LOAD, LOAD), capacitance, conductance)
    switching, bias = modelparams.switching_tables(columns, pins, insertion, SUPPLY, (LOAD, LOAD), capacitance, current,
                                                   conductance, feedthrough, BIAS_TAU)
    assert all(abs(value) < 0.01 for _, value in bias["kicks"])
    return insertion, switching, feedthrough


@pytest.fixture(scope="module")
def synthetic_bias():
    run, columns = synthetic_run(kick)
    pins, latches = modelparams.clock_edges(run, columns, SUPPLY)
    insertion = numpy.mean(latches - pins[:, None], axis=0)
    capacitance = (TAU / LOAD, TAU / LOAD)
    current = numpy.asarray([4 * 6.0e-3 / 255] * 63 + [6.0e-3 / 255, 2 * 6.0e-3 / 255])
    feedthrough = modelparams.feedthrough_tables(columns, pins, SUPPLY, (LOAD, LOAD), capacitance, numpy.zeros(circuit.CELLS))
    tau = modelparams.bias_tau(columns, pins, SUPPLY)
    return tau, modelparams.switching_tables(columns, pins, insertion, SUPPLY, (LOAD, LOAD), capacitance, current,
                                             numpy.zeros(circuit.CELLS), feedthrough, tau)


def test_step_run_recovers_the_insertion(synthetic):
    insertion, _, _ = synthetic
    assert insertion == pytest.approx(numpy.full(circuit.CELLS, INSERTION), abs=0.2e-12)


@pytest.mark.parametrize("kind", model.KINDS)
def test_step_run_recovers_each_levels_switching(synthetic, kind):
    _, switching, _ = synthetic
    on, off = switching[(kind, "on")], switching[(kind, "off")]
    assert len(on) == len(off) == modelparams.LEVELS
    assert [drop for drop, _ in on] == sorted(drop for drop, _ in on)
    assert on[0][0] < 0.02 and 0.13 < on[1][0] < 0.18 and on[2][0] > 0.27
    for drop, table in on:
        assert len(table) == modelparams.REACH == model.STEPS
        assert table[-1] == pytest.approx(1.0, abs=0.01)
        assert model.centroid(table) == pytest.approx(delay_on(drop), abs=0.5e-12)
    for drop, table in off:
        assert table[-1] == pytest.approx(-1.0, abs=0.01)
        assert model.centroid(table) == pytest.approx(DELAY_OFF, abs=0.5e-12)


def test_step_run_recovers_the_feedthrough(synthetic):
    # each cell's pulse from its on side, less its mean over the period, and nothing from its off side
    _, _, feedthrough = synthetic
    step = model.step_of()
    start = math.floor(INSERTION / step)
    pulse = numpy.zeros(model.STEPS)
    for offset in range(model.STEPS):
        overlap = min((offset + 1) * step, INSERTION + 40e-12) - max(offset * step, INSERTION)
        pulse[offset] = FEEDTHROUGH * max(overlap, 0.0) / step
    pulse -= numpy.mean(pulse)
    assert feedthrough[("fall", "on")] == pytest.approx(pulse[:model.HALF], abs=0.1 * FEEDTHROUGH)
    assert feedthrough[("rise", "on")] == pytest.approx(pulse[model.HALF:], abs=0.1 * FEEDTHROUGH)
    assert numpy.max(numpy.abs(feedthrough[("fall", "off")])) < 0.02 * FEEDTHROUGH
    assert sum(feedthrough[("fall", "on")][start:start + 6]) > 0.8 * FEEDTHROUGH * 40e-12 / step


def test_step_run_recovers_the_bias_memory(synthetic_bias):
    tau, (switching, bias) = synthetic_bias
    assert tau == pytest.approx(BIAS_TAU, rel=0.05)
    assert bias["tau"] == tau and len(bias["kicks"]) == modelparams.LEVELS
    # each unary step's kick, read with every earlier kick's decay taken out of its reference period
    for drop, value in bias["kicks"]:
        assert value == pytest.approx(kick(drop), abs=0.1)
    # the tables no longer carry it: each ends at its own current
    for drop, table in switching[("unary", "off")]:
        assert table[-1] == pytest.approx(-1.0, abs=0.01)


def test_held_code_without_a_decay_gives_no_bias_memory():
    run, columns = synthetic_run()
    pins, _ = modelparams.clock_edges(run, columns, SUPPLY)
    with pytest.raises(modelparams.ParameterError, match="bias memory"):
        modelparams.bias_tau(columns, pins, SUPPLY)


def test_step_run_without_a_cell_step_fails(synthetic):
    run, columns = synthetic_run()
    pins, latches = modelparams.clock_edges(run, columns, SUPPLY)
    columns["outp"] = numpy.full_like(columns["time"], SUPPLY - 0.15)
    feedthrough = {edge: [0.0] * model.HALF for edge in model.EDGES}
    with pytest.raises(modelparams.ParameterError):
        modelparams.switching_tables(columns, pins, numpy.full(circuit.CELLS, INSERTION), SUPPLY, (LOAD, LOAD),
                                     (TAU / LOAD, TAU / LOAD), numpy.full(circuit.CELLS, CELL),
                                     numpy.zeros(circuit.CELLS), feedthrough, BIAS_TAU)
