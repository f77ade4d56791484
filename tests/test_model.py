# =============================================================================================
# test_model.py: real-number model, its runner and its records
# =============================================================================================

import math
import subprocess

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
    assert start + 128 * PERIOD <= time[-1]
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
    # a positive charge drawn from the on side at the rising edge pulls that side down: up
    # at code 255 (all on outp), down at code 0. With no pole each step's drop is R times
    # its current, so the area under the glitch is R times the charge of the 65 cells.
    charge = 1.0e-15
    params = with_changes(feedthrough=(charge, 0.0, 0.0, 0.0), feedthrough_width=30e-12)
    time, values = held(params, folder, [code], f"feedthrough{code}", points=256)
    window = (time > model.edge(4)) & (time <= model.edge(5))
    excess = values[window] - sign * FULL_SWING
    assert numpy.sum(excess) * PERIOD / 256 == pytest.approx(sign * 50.0 * 65 * charge, rel=1e-3)


def test_on_and_off_ramps_keep_their_own_delays(folder):
    # the 1-LSB cell alone with outn's load twice outp's: while both sides draw, between the
    # on ramp at 100 ps and the off ramp at 300 ps, the output sits halfway at -50 mV; with
    # the ramps swapped it would sit at 0
    cells = [(0.0, 0.0, 0.0)] * 65
    cells[model.LSB_1] = (1.0e-3, 0.0, 0.0)
    params = with_changes(rload=(50.0, 100.0), delay=(100e-12, 300e-12), transition=(40e-12, 80e-12), cells=cells)
    time, values = held(params, folder, [0, 1], "ramps", points=256)
    step = capture_edge(4)
    assert numpy.interp([step + 50e-12, step + 200e-12, step + 500e-12], time, values) == \
        pytest.approx([-0.1, -0.05, 0.05], abs=1e-9)
    # the output follows the cells half a step late, from the step's averaged current
    window = (time > step) & (time < step + 200e-12)
    midpoint = numpy.interp(-0.075, values[window], time[window]) - step
    assert midpoint == pytest.approx(100e-12 + PERIOD / 512, abs=0.5e-12)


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

def ideal_text(tmp_path):
    path = tmp_path / "ideal.txt"
    model.write_parameters(model.ideal_parameters(), path)
    return path.read_text()


def test_parameter_file_round_trip(tmp_path):
    params = with_changes(cout=(8e-13, 7.9e-13), delay=(2.0e-10, 2.1e-10), transition=(4e-11, 3e-11),
                          feedthrough=(1e-16, -1e-16, 2e-16, -2e-16), feedthrough_width=3e-11)
    params["cells"] = [(9.41e-05 * (1 + 1e-3 * index), 1.0e-08, 3.5e-10 + 1e-14 * index) for index in range(65)]
    model.write_parameters(params, tmp_path / "set.txt")
    assert model.read_parameters(tmp_path / "set.txt") == model.check_parameters(params)


BROKEN = {
    "unknown_key":  (lambda text: text + "supply 1.2\n", "unknown key"),
    "garbled_line": (lambda text: text.replace("rload              50.0 50.0", "rload              50.0 5O.0"),
                     "not a number"),
    "short_line":   (lambda text: text.replace("avdd               1.2", "avdd"), "takes 1 numbers"),
    "missing_cell": (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cell 64 ")),
                     "no line for cell 64"),
    "missing_key":  (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cout ")),
                     "no 'cout' line"),
    "repeated_key": (lambda text: text + "period 2e-9\n", "given twice"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_parameter_file_fails(folder, tmp_path, case):
    edit, message = BROKEN[case]
    path = tmp_path / f"{case}.txt"
    path.write_text(edit(ideal_text(tmp_path)))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    with pytest.raises(model.ModelError, match=message):
        model.run(path, [128], 4, folder, name=case)


def test_missing_parameter_file_fails_in_vvp(folder, tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")
    image = model.compile_bench(folder)
    (tmp_path / "codes.hex").write_text("80\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+codes={tmp_path / 'codes.hex'}", "+periods=4",
                           f"+model_params={tmp_path / 'absent.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open the parameter file" in done.stdout + done.stderr
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(tmp_path / "absent.txt", [128], 4, folder, name="absent")


def test_period_off_the_clock_fails(folder, tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text(ideal_text(tmp_path).replace("period             2e-09", "period             2.1e-09"))
    with pytest.raises(model.ModelError, match="off the step grid"):
        model.run(path, [128], 4, folder, name="slow")
    with pytest.raises(model.ModelError):
        model.run(with_changes(period=2.1e-9), [128], 4, folder, name="slow")


def test_garbled_codes_and_short_samples_fail(folder, tmp_path):
    started = model.start_run(model.ideal_parameters(), [128, 12], 4, folder, name="codes")
    process, samples, expected = started
    with pytest.raises(model.ModelError, match="holds"):
        model.finish_run((process, samples, expected + 1))
    image = model.compile_bench(folder)
    (tmp_path / "codes.hex").write_text("80\n1g0\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+codes={tmp_path / 'codes.hex'}", "+periods=4",
                           f"+model_params={folder / 'codes_params.txt'}"], capture_output=True, text=True)
    assert done.returncode != 0 and "not one code" in done.stdout


def test_negative_conductance_only_while_the_load_stays_positive(folder, tmp_path):
    cells = [(current, -1.0e-7, 0.0) for current, _, _ in model.ideal_parameters()["cells"]]
    levels = model.static_levels(with_changes(cells=cells), folder, name="negative")
    assert levels == pytest.approx(model.static_transfer(with_changes(cells=cells)), abs=1e-6 * LSB)
    cells[5] = (cells[5][0], -0.01, 0.0)
    with pytest.raises(model.ModelError):
        model.check_parameters(with_changes(cells=cells))
    path = tmp_path / "negative.txt"
    path.write_text(ideal_text(tmp_path).replace("cell 5  9.411764705882353e-05 0.0 0.0",
                                                 "cell 5  9.411764705882353e-05 -0.02 0.0"))
    with pytest.raises(model.ModelError, match="negative cell conductances"):
        model.run(path, [128], 4, folder, name="negative")


def test_ramp_outside_half_a_period_fails():
    with pytest.raises(model.ModelError):
        model.check_parameters(with_changes(delay=(0.9e-9, 0.2e-9), transition=(0.4e-9, 0.0)))
    with pytest.raises(model.ModelError):
        model.check_parameters(with_changes(delay=(10e-12, 0.0), transition=(40e-12, 0.0)))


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
