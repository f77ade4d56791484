# =============================================================================================
# test_model.py: real-number model, its runner and its records
# =============================================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from txdac import benches, cellmap, circuit, measure, model, modelrecords

PERIOD = model.PERIOD
LSB = measure.LSB_NOMINAL
FULL_SWING = 6.0e-3 * 50.0


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One folder for the module, so the bench is compiled once."""
    return tmp_path_factory.mktemp("model")


def with_changes(**changes):
    params = model.ideal_parameters()
    params.update(changes)
    if "switching" in changes and "bias" not in changes:
        params["bias"] = model.no_bias(len(params["switching"][model.FAMILIES[0]]))
    return params


def held(params, folder, codes, name, points=64):
    """A few periods of each code; returns time and output."""
    sequence = [code for code in codes for _ in range(4)]
    return model.run(params, sequence, len(sequence) + 4, folder, points=points, name=name)


def capture_edge(index):
    """Pin falling edge at which the model captures code index."""
    return model.edge(index) + 1.5 * PERIOD


# ---------------------------------------------------------------------------------------------
# Copies of the whole-circuit timing
# ---------------------------------------------------------------------------------------------

def test_timing_matches_whole_circuit_runs():
    run = circuit.Run(codes=[0], periods=3)
    assert model.FIRST_EDGE == circuit.FIRST_EDGE
    assert model.PERIOD == circuit.PERIOD
    assert model.RESET_PERIODS == run.reset_periods
    assert model.edge(2) == run.edge(2) and model.stop_time(3) == run.stop
    assert (model.LEAD_IN, model.LATENCY_PERIODS) == (benches.LEAD_IN, benches.LATENCY_PERIODS)


def test_sine_record_is_the_benches_record():
    assert model.sine_record(128, 13) == measure.sine_record()
    assert max(model.sine_record(128, 13, amplitude=63.75)) == 191


# ---------------------------------------------------------------------------------------------
# Ideal set: quantisation ceilings and full scale
# ---------------------------------------------------------------------------------------------

def test_ideal_record_gives_quantisation_sfdr(folder):
    record = measure.sine_record()
    periods = model.record_periods(128)
    time, values = model.run(model.ideal_parameters(), record, periods, folder, name="ideal_sfdr")
    delay, start = model.sfdr_window(time, values, record, periods)
    # the step lies between two samples 1/64 period apart, and its midpoint halfway
    assert delay == pytest.approx(1.5 * PERIOD + PERIOD / 128, abs=1e-12)
    # the window is the sfdr bench's: the last 128 periods before the run's stop
    assert start == pytest.approx(model.stop_time(periods) - 128 * PERIOD, abs=1e-15)
    assert start + 128 * PERIOD <= time[-1] * (1 + 1e-9)
    sampled = measure.sfdr(time, values, start, points=1)
    held_waveform = measure.sfdr(time, values, start, points=32)
    assert sampled == pytest.approx(57.4, abs=0.1)
    assert held_waveform == pytest.approx(58.2, abs=0.1)


def test_window_inside_lead_in_fails(folder):
    record = measure.sine_record()
    periods = model.record_periods(128)
    time, values = model.run(model.ideal_parameters(), record, periods, folder, name="ideal_sfdr")
    with pytest.raises(measure.MeasureError):
        model.sfdr_window(time, values, record, periods - 4)


def test_ideal_full_scale_and_levels(folder):
    levels = model.static_levels(model.ideal_parameters(), folder, name="ideal_static")
    assert levels[255] == pytest.approx(FULL_SWING, rel=1e-3)
    assert levels[0] == pytest.approx(-FULL_SWING, rel=1e-3)
    assert numpy.diff(levels) == pytest.approx(numpy.full(255, LSB), rel=1e-6)
    assert levels == pytest.approx(model.static_transfer(model.ideal_parameters()), abs=1e-6 * LSB)


# ---------------------------------------------------------------------------------------------
# Known answers of the equations
# ---------------------------------------------------------------------------------------------

def test_cell_conductance_lowers_its_current(folder):
    # the 1-LSB cell alone: I - g x drop drawn through 50 ohm leaves outp exactly 0.3 V down
    conductance = 1.0e-3
    current = 0.3 * (1 / 50.0 + conductance)
    cells = [(0.0, 0.0, 0.0)] * 65
    cells[model.LSB_1] = (current, conductance, 0.0)
    time, values = held(with_changes(cells=cells), folder, [1, 0], "conductance")
    on = values[numpy.searchsorted(time, capture_edge(3) + 0.5 * PERIOD)]
    off = values[numpy.searchsorted(time, capture_edge(7) + 0.5 * PERIOD)]
    assert on / 50.0 == pytest.approx(current - conductance * 0.3, rel=1e-3)
    assert off == pytest.approx(-on, rel=1e-9)


def test_output_pole_settles_with_rc(folder):
    capacitance = 2.0e-12
    time, values = held(with_changes(cout=(capacitance, capacitance)), folder, [0, 255], "pole")
    step = capture_edge(4)
    early, late = (numpy.interp(step + delay, time, values) for delay in (62.5e-12, 250e-12))
    settled = values[numpy.searchsorted(time, step + PERIOD)]
    tau = (250e-12 - 62.5e-12) / math.log((settled - early) / (settled - late))
    assert tau == pytest.approx(50.0 * capacitance, rel=0.05)
    assert settled == pytest.approx(FULL_SWING, rel=1e-6)


@pytest.mark.parametrize("code, sign", [(255, 1), (0, -1)])
def test_feedthrough_on_side_moves_output(folder, code, sign):
    # 1 uA drawn by each cell from its on side for 40 ps after every falling edge pulls that
    # side down: up at code 255 (all on outp), down at code 0. With no pole each step's drop
    # is R times its current, so the area under the pulse is R times the charge of 65 cells.
    params = model.ideal_parameters()
    params["feedthrough"][("fall", "on")] = [1.0e-6 if offset < 5 else 0.0 for offset in range(model.HALF)]
    time, values = held(params, folder, [code], f"feedthrough{code}", points=256)
    window = (time > model.edge(4)) & (time <= model.edge(5))
    excess = values[window] - sign * FULL_SWING
    charge = 1.0e-6 * 5 * PERIOD / 256
    assert numpy.sum(excess) * PERIOD / 256 == pytest.approx(sign * 50.0 * 65 * charge, rel=1e-3)


def test_on_and_off_tables_keep_their_own_delays(folder):
    # the 1-LSB cell alone with outn's load twice outp's: while both sides draw, between the
    # on ramp at 100 ps and the off ramp at 300 ps, the output sits halfway at -50 mV; with
    # the ramps swapped it would sit at 0
    cells = [(0.0, 0.0, 0.0)] * 65
    cells[model.LSB_1] = (1.0e-3, 0.0, 0.0)
    switching = model.ramp_switching(delay=(100e-12, 300e-12), transition=(40e-12, 80e-12), reach=128)
    params = with_changes(rload=(50.0, 100.0), switching=switching, cells=cells)
    time, values = held(params, folder, [0, 1], "ramps", points=256)
    step = capture_edge(4)
    assert numpy.interp([step + 50e-12, step + 200e-12, step + 500e-12], time, values) == \
        pytest.approx([-0.1, -0.05, 0.05], abs=1e-9)
    # the output follows the cells half a step late, from the step's averaged current
    window = (time > step) & (time < step + 200e-12)
    midpoint = numpy.interp(-0.075, values[window], time[window]) - step
    assert midpoint == pytest.approx(100e-12 + PERIOD / 512, abs=0.5e-12)


def level_switching(delays):
    """The 1-LSB cell's on table a step at each (drop, delay); every other table a step at 0
    at the same drops, since every family has the same levels."""
    steps = model.ramp_switching(reach=128)
    switching = {family: [(drop, rows[0][1]) for drop, _ in delays] for family, rows in steps.items()}
    switching[("lsb1", "on")] = [(drop, model.ramp_table(delay, 0.0, 128)) for drop, delay in delays]
    return switching


def on_delays(params, folder, name):
    """Centroid of the 1-LSB cell's on table from the output, at code 0 to 1, where outp sits
    at avdd, and at 4 to 5, where the unary cell of index 0 holds it 0.15 V down. The off table
    moves half the output's step at the edge, so the on table's centroid is twice the step's."""
    codes = [0, 0, 1, 1, 0, 0, 4, 4, 5, 5]
    time, values = model.run(params, codes, len(codes) + 4, folder, points=256, name=name)
    step = model.step_of()
    found = []
    for index in (2, 8):
        at = capture_edge(index) + step * numpy.arange(0, 231)
        before, after = numpy.interp([at[0] - 1e-12, at[-1]], time, values)
        share = (numpy.interp(at[1:], time, values) - before) / (after - before)
        found.append(2 * float(numpy.sum(1 - share)) * step)
    return numpy.asarray(found)


@pytest.mark.parametrize("delays, expected", [
    ([(0.0, 100e-12), (0.3, 300e-12)], [116.667e-12, 216.667e-12]),
    ([(0.0, 300e-12), (0.3, 100e-12)], [283.333e-12, 183.333e-12]),
    ([(0.0, 100e-12), (0.1, 150e-12), (0.2, 350e-12)], [98.4375e-12, 285.9375e-12]),
    ([(0.2, 100e-12), (0.3, 300e-12)], [100e-12, 100e-12]),
])
def test_switching_follows_the_drop_of_its_side(folder, delays, expected):
    # Each table is a step, and the model takes the tables as the polynomial in the side's
    # voltage through every measured level, held beyond the outermost, so the charge moves at
    # the delays' polynomial: 100 + 500 d + 7500 d (d - 0.1) ps for the three levels. The drop
    # is taken halfway through the step: the 1-LSB cell's 1 mA adds 50 mV to outp, so outp
    # sits 25 mV and 175 mV down.
    cells = [(0.0, 0.0, 0.0)] * 65
    cells[cellmap.slots()[0]] = (0.15 / 50.0, 0.0, 0.0)
    cells[model.LSB_1] = (1.0e-3, 0.0, 0.0)
    params = with_changes(switching=level_switching(delays), cells=cells)
    assert on_delays(params, folder, "levels") == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("kick", [0.1, -0.1])
def test_bias_memory_scales_the_settled_cells_and_decays(folder, kick):
    # Code 0 to 255 moves 6 mA onto outp, which then carries 6 mA x (1 + bias) with bias =
    # (what is left of the earlier steps' kicks + 6 mA x kick) x exp(-t / tau) from the capture
    # edge on. Before it outn carries the 6 mA, so the output reads what is left. The ideal set
    # has no pole.
    tau = 10e-9
    params = with_changes(bias={"tau": tau, "kicks": [(0.0, kick)]})
    time, values = held(params, folder, [0, 255], f"bias_{kick:+g}", points=256)
    capture = capture_edge(4)
    left = -numpy.interp(capture - 0.1 * PERIOD, time, values) / 0.3 - 1
    assert left * kick > 0
    at = capture + numpy.asarray([1.0, 2.0, 3.0]) * PERIOD
    bias = (left * math.exp(-0.1 * PERIOD / tau) + 6.0e-3 * kick) * numpy.exp(-(at - capture) / tau)
    assert numpy.interp(at, time, values) == pytest.approx(0.3 * (1 + bias), abs=0.5e-6)


# ---------------------------------------------------------------------------------------------
# Capture at each latch's edge
# ---------------------------------------------------------------------------------------------

# Clock to sel of the routed decoder at the typical and slow Liberty corners, after the
# register's rising edge; the clock tree's insertion at tt
TYPICAL_LAUNCH = 0.72e-9
SLOW_LAUNCH    = 1.18e-9
INSERTION      = 0.60e-9
PLANTED        = Path(__file__).parent / "planted" / "capture_at_pin_edge.patch"


def captured_codes(folder, launch, name):
    """Codes read late in each period of a record whose sel reaches the latches `launch` after
    the register's edge. Three groups of insertion exercise the order of the captures."""
    params = model.ideal_parameters()
    params["cells"] = [(current, 0.0, INSERTION - 20e-12 * (index % 3))
                       for index, (current, _, _) in enumerate(params["cells"])]
    codes = [127, 128, 127, 128, 0, 255, 3, 4, 3, 4]
    time, values = model.run(params, codes, len(codes) + 4, folder, name=name, launch=launch)
    read = [model.edge(index) + 1.5 * PERIOD + INSERTION + 0.9 * PERIOD for index in range(len(codes))]
    return codes, numpy.interp(read, time, values) / LSB + 127.5


@pytest.mark.parametrize("launch", [TYPICAL_LAUNCH, SLOW_LAUNCH])
def test_each_latch_captures_at_its_own_edge(folder, launch):
    # At the slow corner sel settles 0.18 ns after the pin's falling edge but before every
    # latch's edge, so each code must still appear whole, neither the code before it nor a mix
    codes, found = captured_codes(folder, launch, f"launch{round(launch * 1e12)}")
    assert found == pytest.approx(codes, abs=0.01)


@pytest.fixture
def capture_at_pin_edge(tmp_path, monkeypatch):
    """The model with the planted capture at the pin's falling edge, compiled from a copy."""
    rtl = tmp_path / "rtl"
    shutil.copytree(model.RTL, rtl)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(PLANTED)], check=True)
    assert (rtl / "txdac_model.sv").read_text() != (model.RTL / "txdac_model.sv").read_text()
    monkeypatch.setattr(model, "RTL", rtl)
    monkeypatch.setattr(model, "SOURCES", [rtl / source.name for source in model.SOURCES])
    return tmp_path / "runs"


def test_capture_at_the_pin_edge_fails_the_slow_launch(capture_at_pin_edge):
    # the planted model still passes where sel settles before the pin's edge, and takes every
    # code a period late at the slow corner's clock to sel
    codes, found = captured_codes(capture_at_pin_edge, TYPICAL_LAUNCH, "typical")
    assert found == pytest.approx(codes, abs=0.01)
    codes, found = captured_codes(capture_at_pin_edge, SLOW_LAUNCH, "slow")
    assert found[1:] == pytest.approx(codes[:-1], abs=0.01)
    assert numpy.max(numpy.abs(found - codes)) > 100


def test_launch_outside_a_period_fails(folder):
    with pytest.raises(model.ModelError):
        model.run(model.ideal_parameters(), [128], 4, folder, name="late", launch=PERIOD)


# ---------------------------------------------------------------------------------------------
# Glitch energy
# ---------------------------------------------------------------------------------------------

def test_glitch_of_a_pole_is_its_step_times_tau_ln2(folder):
    # ideal cells through a 50 ohm, 1 pF pole: every carry is a 1 LSB step whose area against
    # a step at its midpoint is LSB tau ln 2 in both directions
    capacitance = 1.0e-12
    energies = model.glitch_energies(with_changes(cout=(capacitance, capacitance)), folder, name="pole_glitch")
    assert sorted(energies) == sorted(model.GLITCH_CARRIES)
    for energy in energies.values():
        assert energy == pytest.approx(LSB * 50.0 * capacitance * math.log(2), rel=0.02)


@pytest.mark.parametrize("rload", [(50.0, 100.0), (100.0, 50.0)])
def test_glitch_takes_the_worse_direction(folder, rload):
    # Binary cells leave their side 100 ps late, the unary cell moves at once. Up, outp holds
    # the unary cell's 4 units and the binary cells' 3 for 100 ps and outn has lost 1; down,
    # outn holds 4 and outp has lost 1. With one load twice the other, one direction sits
    # 150 ohm x unit above its settled level for 100 ps and the other 300 ohm x unit.
    switching = model.ramp_switching(reach=64)
    for kind in ("lsb1", "lsb2"):
        switching[(kind, "off")] = [(0.0, model.ramp_table(100e-12, 0.0, 64, -1.0))]
    energies = model.glitch_energies(with_changes(rload=rload, switching=switching), folder, carries=[63, 127],
                                     name="worse")
    for energy in energies.values():
        assert energy == pytest.approx(300.0 * model.UNIT * 100e-12, rel=0.02)


def test_glitch_run_is_the_glitch_benchs_sequence():
    codes, steps = model.glitch_steps(model.GLITCH_CARRIES)
    assert codes == [0] * 4 + [255] * 4 + [127, 128, 127, 128, 3, 4, 3, 63, 64, 63, 191, 192, 191, 251, 252, 251]
    assert steps[127] == ([9, 11], [10]) and steps[3] == ([13], [14]) and steps[251] == ([22], [23])


def test_glitch_carry_out_of_range_fails(folder):
    with pytest.raises(model.ModelError):
        model.glitch_energies(model.ideal_parameters(), folder, carries=[255])
    with pytest.raises(model.ModelError):
        model.glitch_energies(model.ideal_parameters(), folder, carries=[])
    with pytest.raises(model.ModelError):
        model.glitch_energies(model.ideal_parameters(), folder, carries=[63, 63])


# ---------------------------------------------------------------------------------------------
# Gradient and the cell map
# ---------------------------------------------------------------------------------------------

def test_gradient_inl_raster_against_map(folder):
    ideal = model.ideal_parameters()
    raster = model.inl_gradient(ideal, folder, raster=True)
    mapped = model.inl_gradient(ideal, folder)
    assert 1.1 < raster < 1.45
    assert mapped < 0.25
    assert raster == pytest.approx(cellmap.inl_under_gradient(cellmap.raster_order(), 0.005), abs=1e-3)
    assert mapped == pytest.approx(cellmap.inl_under_gradient(cellmap.cell_map(), 0.005), abs=1e-3)


def test_worst_inl_takes_the_larger_direction():
    small, large = numpy.zeros(256), numpy.zeros(256)
    small[40], large[200] = 0.3, -1.2
    assert model.worst_inl(small, large) == pytest.approx(1.2)
    assert model.worst_inl(large, small) == pytest.approx(1.2)
    small[200] = 0.5
    assert model.worst_inl(small, large) == pytest.approx(1.3)


def test_binary_cells_sit_at_the_binary_site():
    assert model.cell_site(model.LSB_1) == model.cell_site(model.LSB_2) == cellmap.BINARY_SITE
    assert model.cell_site(0) == (0, 0) and model.cell_site(27) == (3, 4)


# ---------------------------------------------------------------------------------------------
# Monte Carlo against the Icarus model
# ---------------------------------------------------------------------------------------------

def test_settled_equations_agree_with_icarus(folder):
    params = with_changes(rload=(50.0, 52.0))
    params["cells"] = [(current, 2.0e-7, 0.0) for current, _, _ in params["cells"]]
    currents = modelrecords.draw_currents(params, 3, 0.02, 0.02, seed=7)
    python_inl, python_dnl = modelrecords.nonlinearity(
        model.settled_levels(currents, [2.0e-7] * 65, params["rload"]))
    for index in range(2):
        levels = model.static_levels(model.with_currents(params, currents[index]), folder, name=f"sample{index}")
        icarus_inl, icarus_dnl = modelrecords.nonlinearity(levels)
        assert icarus_inl[0] == pytest.approx(python_inl[index], abs=1e-4)
        assert icarus_dnl[0] == pytest.approx(python_dnl[index], abs=1e-4)
        assert python_inl[index] > 0.05


def test_mismatch_draw_has_its_sigma():
    currents = modelrecords.draw_currents(model.ideal_parameters(), 4000, 0.02, 0.04, seed=1)
    unary = currents[:, :63] / model.ideal_parameters()["cells"][0][0]
    assert numpy.std(unary) == pytest.approx(0.01, rel=0.05)
    assert numpy.std(currents[:, model.LSB_1] / model.UNIT) == pytest.approx(0.04, rel=0.05)


# ---------------------------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------------------------

def measured_like():
    params = with_changes(cout=(8e-13, 7.9e-13))
    params["cells"] = [(9.41e-05 * (1 + 1e-3 * index), 1.0e-08, 3.5e-10 + 1e-14 * index) for index in range(65)]
    switching = {}
    for kind, turn in model.FAMILIES:
        sign = 1.0 if turn == "on" else -1.0
        switching[(kind, turn)] = [(drop, model.ramp_table(200e-12 + 100e-12 * drop, 150e-12, 512, sign))
                                   for drop in (0.004, 0.15, 0.29)]
    params["switching"] = switching
    params["feedthrough"] = {edge: [1e-7 * math.sin(offset / 7.0) for offset in range(model.HALF)]
                             for edge in model.EDGES}
    params["bias"] = {"tau": 40e-9, "kicks": [(0.004, 1.3), (0.15, -0.4), (0.29, -0.8)]}
    return params


def test_parameter_file_round_trip(tmp_path):
    params = measured_like()
    model.write_parameters(params, tmp_path / "set.txt")
    read = model.read_parameters(tmp_path / "set.txt")
    expected = model.check_parameters(params)
    for key in ("period", "avdd", "rload", "cout", "cells"):
        assert read[key] == expected[key]
    for family in model.FAMILIES:
        for (drop, table), (drop_expected, table_expected) in zip(read["switching"][family], expected["switching"][family]):
            assert drop == drop_expected and table == pytest.approx(table_expected, rel=1e-8, abs=1e-15)
    for edge in model.EDGES:
        assert read["feedthrough"][edge] == pytest.approx(expected["feedthrough"][edge], rel=1e-8)
    assert read["bias"] == expected["bias"]


def ideal_text(tmp_path):
    path = tmp_path / "ideal.txt"
    model.write_parameters(model.ideal_parameters(), path)
    return path.read_text()


def drop_line(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


BROKEN = {
    "word_after_end": (lambda text: text + "supply 1.2\n", "after the end"),
    "garbled_number": (lambda text: text.replace("rload 50.0 50.0", "rload 50.0 5O.0"), "not a number"),
    "short_line":     (lambda text: text.replace("avdd 1.2", "avdd"), "not a number"),
    "missing_cell":   (lambda text: drop_line(text, "cell 64 "), "'cell' expected"),
    "missing_key":    (lambda text: drop_line(text, "cout "), "'cout' expected"),
    "short_table":    (lambda text: text.replace("switching 5 0.0 -1", "switching 5 0.0"), "'feedthrough' is not a number"),
    "old_version":    (lambda text: text.replace("txdac_model_parameters 3", "txdac_model_parameters 2"), "version"),
    "missing_bias":   (lambda text: drop_line(text, "bias "), "'bias' expected"),
    "missing_kick":   (lambda text: drop_line(text, "kick "), "'kick' expected"),
    "zero_bias_tau":  (lambda text: text.replace("bias 1e-08", "bias 0.0"), "positive tau"),
    "swapped_sign":   (lambda text: text.replace("switching 1 0.0 -1", "switching 1 0.0 1"), "ends at"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_parameter_file_fails(folder, tmp_path, case):
    edit, message = BROKEN[case]
    path = tmp_path / f"{case}.txt"
    text = edit(ideal_text(tmp_path))
    assert text != ideal_text(tmp_path)
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)
    with pytest.raises(model.ModelError, match=message):
        model.run(path, [128], 4, folder, name=case)


def run_vvp(folder, tmp_path, model_input, codes="80\n"):
    image = model.compile_bench(folder)
    (tmp_path / "codes.hex").write_text(codes)
    return subprocess.run(["vvp", "-n", str(image), f"+codes={tmp_path / 'codes.hex'}", "+periods=4",
                           f"+model_input={model_input}"], capture_output=True, text=True)


def input_lines(tmp_path, params=None):
    path = tmp_path / "input.txt"
    model.write_model_input(params or model.ideal_parameters(), path)
    return path.read_text().splitlines()


def test_model_input_is_the_checked_set_in_order(tmp_path):
    params = measured_like()
    lines = input_lines(tmp_path, params)
    values = [float(line) for line in lines[1:]]
    assert lines[0] == f"txdac_model_input {model.INPUT_VERSION} {len(values)}"
    assert values[:6] == [2e-9, 1.2, 50.0, 50.0, 8e-13, 7.9e-13]
    assert values[6:9] == list(params["cells"][0]) and values[201:203] == [512, 3]
    bias = 3 + len(params["bias"]["kicks"])
    assert values[-bias - model.HALF:-bias] == pytest.approx(params["feedthrough"][("fall", "off")])
    assert values[-bias] == params["bias"]["tau"]
    # each family's polynomial gives back its measured tables at their voltages
    for family in model.FAMILIES:
        for drop, table in params["switching"][family]:
            assert model.switching_share(params, family, 1.2 - drop) == pytest.approx(table, abs=1e-12)


def test_broken_parameter_set_writes_no_model_input(tmp_path):
    params = measured_like()
    params["cout"] = (1e-12, float("nan"))
    with pytest.raises(model.ModelError):
        model.write_model_input(params, tmp_path / "input.txt")
    assert not (tmp_path / "input.txt").exists()


BROKEN_INPUT = {
    "short":         (lambda lines: lines[:-1], "missing or garbled"),
    "garbled_value": (lambda lines: lines[:3] + ["5O.0"] + lines[4:], "missing or garbled"),
    "value_after":   (lambda lines: lines + ["0.0"], "stands after the last value"),
    "old_version":   (lambda lines: [lines[0].replace("input 4", "input 3")] + lines[1:], "not model input"),
    "parameter_set": (lambda lines: ["txdac_model_parameters 2"] + lines[1:], "not model input"),
    "count_short":   (lambda lines: [lines[0].rsplit(" ", 1)[0] + f" {len(lines) - 2}"] + lines[1:-1],
                      "ends after"),
    "count_long":    (lambda lines: [lines[0].rsplit(" ", 1)[0] + f" {len(lines)}"] + lines[1:] + ["0.0"],
                      "its layout"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_INPUT))
def test_broken_model_input_fails_in_vvp(folder, tmp_path, case):
    # the model's own reading stops on a file that the runner did not write whole
    edit, message = BROKEN_INPUT[case]
    path = tmp_path / f"{case}.txt"
    path.write_text("\n".join(edit(input_lines(tmp_path))) + "\n")
    done = run_vvp(folder, tmp_path, path)
    assert done.returncode != 0 and message in done.stdout


def test_missing_parameter_file_fails_in_vvp(folder, tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")
    done = run_vvp(folder, tmp_path, tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "cannot open the model input" in done.stdout + done.stderr
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(tmp_path / "absent.txt", [128], 4, folder, name="absent")


def test_period_off_the_clock_fails(folder, tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text(ideal_text(tmp_path).replace("period 2e-09", "period 2.1e-09"))
    with pytest.raises(model.ModelError, match="the parameters give"):
        model.run(path, [128], 4, folder, name="slow")
    model.write_model_input(model.read_parameters(path), tmp_path / "slow_input.txt")
    done = run_vvp(folder, tmp_path, tmp_path / "slow_input.txt")
    assert done.returncode != 0 and "off the step grid" in done.stdout


def test_garbled_codes_and_short_samples_fail(folder, tmp_path):
    started = model.start_run(model.ideal_parameters(), [128, 12], 4, folder, name="codes")
    process, samples, expected = started
    with pytest.raises(model.ModelError, match="holds"):
        model.finish_run((process, samples, expected + 1))
    done = run_vvp(folder, tmp_path, folder / "codes_input.txt", codes="80\n1g0\n")
    assert done.returncode != 0 and "not one code" in done.stdout


def test_negative_conductance_only_while_the_load_stays_positive(folder):
    cells = [(current, -1.0e-7, 0.0) for current, _, _ in model.ideal_parameters()["cells"]]
    levels = model.static_levels(with_changes(cells=cells), folder, name="negative")
    assert levels == pytest.approx(model.static_transfer(with_changes(cells=cells)), abs=1e-6 * LSB)
    cells[5] = (cells[5][0], -0.01, 0.0)
    with pytest.raises(model.ModelError, match="negative cell conductances"):
        model.check_parameters(with_changes(cells=cells))


@pytest.mark.parametrize("change, message", [
    (lambda params: params["switching"][("unary", "on")].reverse(), "must rise"),
    (lambda params: params["switching"][("lsb2", "off")].pop(), "same levels"),
    (lambda params: params["switching"][("lsb1", "on")].__setitem__(0, (0.004, [0.0] * 512)), "ends at"),
    (lambda params: params["feedthrough"].pop(("rise", "on")), "feedthrough needs"),
    (lambda params: params["bias"]["kicks"].pop(), "one kick at each"),
    (lambda params: params["bias"]["kicks"].reverse(), "must rise"),
    (lambda params: params["bias"].__setitem__("tau", -1e-9), "positive tau"),
    (lambda params: params["cells"].__setitem__(3, (1e-4, 0.0, 1.2e-9)), "insertion under half a period"),
])
def test_switching_and_feedthrough_tables_are_checked(change, message):
    params = measured_like()
    change(params)
    with pytest.raises(model.ModelError, match=message):
        model.check_parameters(params)


# ---------------------------------------------------------------------------------------------
# Sweep tables for the datasheet's plot
# ---------------------------------------------------------------------------------------------

def test_sweep_table_is_read_in_order(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("# header\n bin       mhz  sfdr_dbc\n   1     3.906     58.13\n  13    50.781     55.50\n")
    rows = modelrecords.read_sweep(table)
    assert rows.tolist() == [[3.906, 58.13], [50.781, 55.5]]
    modelrecords.plot_sweeps([table], ["tt"], tmp_path / "sweep.png", [("tt", 50.781, 55.8)])
    assert (tmp_path / "sweep.png").stat().st_size > 1000


def test_garbled_or_empty_sweep_table_fails(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text("   1     3.906     fifty\n")
    with pytest.raises(model.ModelError):
        modelrecords.read_sweep(table)
    table.write_text("# nothing\n")
    with pytest.raises(model.ModelError):
        modelrecords.read_sweep(table)
