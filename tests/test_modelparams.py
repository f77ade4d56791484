# =============================================================================================
# test_modelparams.py: the model's parameters from synthetic block waveforms
# =============================================================================================

import math

import numpy
import pytest

from txdac import circuit, modelparams

PERIOD = circuit.PERIOD
SUPPLY = 1.2
LOAD = 50.0
CELL = 94e-6
INSERTION = 370e-12
DELAY_ON, DELAY_OFF = 200e-12, 140e-12
RAMP_ON, RAMP_OFF = 180e-12, 220e-12
TAU = 40e-12
CHARGE = 2e-17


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


def test_ramp_midpoint_and_duration_in_both_directions():
    time = numpy.arange(0, 1e-9, 1e-12)
    rising = numpy.clip((time - 100e-12) / 200e-12, 0, 1)
    middle, duration = modelparams.ramp(time, rising, 0, 1e-9, True)
    assert middle == pytest.approx(200e-12, abs=1e-13)
    assert duration == pytest.approx(200e-12, abs=1e-13)
    middle, duration = modelparams.ramp(time, 1 - rising, 0, 1e-9, False)
    assert middle == pytest.approx(200e-12, abs=1e-13)
    with pytest.raises(modelparams.ParameterError):
        modelparams.ramp(time, rising, 0, 1e-9, False)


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


# ---------------------------------------------------------------------------------------------
# Whole step run, synthetic
# ---------------------------------------------------------------------------------------------

def square_clock(time, shift=0.0, edge=40e-12):
    """Clock with rising edges at FIRST_EDGE + k T and falling ones half a period later."""
    phase = numpy.mod(time - shift - circuit.FIRST_EDGE + edge / 2, PERIOD)
    high = numpy.clip(phase / edge, 0, 1) - numpy.clip((phase - PERIOD / 2) / edge, 0, 1)
    return SUPPLY * high


def linear(time, middle, duration):
    return numpy.clip((time - middle) / duration + 0.5, 0, 1)


def synthetic_run():
    run = modelparams.step_run()
    cell = modelparams.switched_cell()
    time = numpy.arange(0, run.stop, 1e-12)
    insertion = INSERTION + 1e-12 * numpy.arange(circuit.CELLS) / circuit.CELLS
    columns = {"time": time, "clk": square_clock(time)}
    for index in range(circuit.CELLS):
        columns[f"xdut.ck{index}"] = square_clock(time, insertion[index])

    def capture(index):
        return run.edge(index) + 1.5 * PERIOD + insertion[cell]

    on, off = capture(2), capture(3)
    current_p = CELL * (linear(time, on + DELAY_ON, RAMP_ON) - linear(time, off + DELAY_OFF, RAMP_OFF))
    current_n = CELL * (1 - linear(time, on + DELAY_OFF, RAMP_OFF) + linear(time, off + DELAY_ON, RAMP_ON))
    columns[modelparams.switch_current(cell, "p")] = current_p
    columns[modelparams.switch_current(cell, "n")] = current_n

    # Every cell draws CHARGE from its on side at each falling latch edge of a held code:
    # outn at code 0, outp at code 255
    pulse_p = numpy.zeros_like(time)
    pulse_n = numpy.zeros_like(time)
    width = 40e-12
    for code, index in modelparams.HELD.items():
        start = capture(index)
        window = (time >= start) & (time < start + width)
        target = pulse_p if code == 255 else pulse_n
        target[window] += circuit.CELLS * CHARGE / width
    columns["outp"] = SUPPLY - LOAD * modelparams.one_pole(time, 3e-3 + current_p + pulse_p, TAU)
    columns["outn"] = SUPPLY - LOAD * modelparams.one_pole(time, 3e-3 + current_n + pulse_n, TAU)
    return run, columns, insertion


def test_step_figures_recover_the_synthetic_cell():
    run, columns, insertion = synthetic_run()
    figures = modelparams.step_figures(run, columns, SUPPLY, (LOAD, LOAD))
    assert figures["insertion"] == pytest.approx(insertion, abs=0.5e-12)
    assert figures["delay"][0] == pytest.approx(DELAY_ON, abs=1e-12)
    assert figures["delay"][1] == pytest.approx(DELAY_OFF, abs=1e-12)
    assert figures["transition"][0] == pytest.approx(RAMP_ON, abs=2e-12)
    assert figures["transition"][1] == pytest.approx(RAMP_OFF, abs=2e-12)
    assert figures["tau"] == pytest.approx(TAU, abs=1e-12)
    rise_on, rise_off, fall_on, fall_off = figures["feedthrough"]
    assert fall_on == pytest.approx(CHARGE, rel=0.05)
    assert abs(fall_off) < 0.05 * CHARGE and abs(rise_on) < 0.05 * CHARGE and abs(rise_off) < 0.05 * CHARGE


def test_step_run_without_a_cell_step_fails():
    run, columns, _ = synthetic_run()
    cell = modelparams.switched_cell()
    columns[modelparams.switch_current(cell, "p")] = numpy.zeros_like(columns["time"])
    with pytest.raises(modelparams.ParameterError):
        modelparams.step_figures(run, columns, SUPPLY, (LOAD, LOAD))
