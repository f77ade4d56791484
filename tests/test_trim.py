# =============================================================================================
# test_trim.py: trim search against known current tables
# =============================================================================================

from pathlib import Path

import pytest

from txdac import trim

NOMINAL = trim.TARGET
STEP = trim.STEP_NOMINAL


def table(offset):
    """Monotonic current of codes 0 to 31: nominal at code 16 plus offset, 1.3 % a step."""
    return {code: NOMINAL * (1 + offset) + (code - 16) * STEP for code in range(32)}


@pytest.mark.parametrize("offset", [-0.15, -0.05, 0.0, 0.04, 0.12])
def test_search_takes_five_readings_and_ends_within_half_a_step(offset):
    currents = table(offset)
    taken = []

    def read(code):
        taken.append(code)
        return currents[code]

    code, readings = trim.search(read)
    assert len(taken) == 5
    assert abs(currents[code] - NOMINAL) <= STEP / 2 + 1e-12


def test_search_reads_from_the_top_bit_down():
    taken = []

    def read(code):
        taken.append(code)
        return table(0.0)[code]

    trim.search(read)
    assert taken[0] == 16
    assert taken[1] in (8, 24)


def test_search_keeps_a_bit_only_at_or_below_threshold():
    # code 16 reads exactly at the threshold and is kept; code 24 is above and dropped
    currents = {code: trim.THRESHOLD + (code - 16) * STEP for code in range(32)}
    code, readings = trim.search(lambda code: currents[code])
    assert code == 16


def test_non_monotonic_reading_fails():
    currents = table(0.0)
    currents[24] = currents[16] - STEP
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: currents[code])


def test_missing_reading_fails():
    currents = table(0.0)
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None if code == 24 else currents[code])
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"))


def test_period_averages_of_known_waveform():
    import numpy

    time = numpy.linspace(0, 8e-9, 8001)
    current = numpy.where(time < 4e-9, 1e-3, 3e-3)
    averages = trim.period_averages(time, current, 0.0, 4)
    assert averages == pytest.approx([1e-3, 1e-3, 3e-3, 3e-3], rel=1e-3)


def test_unequal_latch_levels_fail():
    columns = {}
    for index in range(65):
        columns[f"xdut.gp{index}"] = [1.2]
        columns[f"xdut.gn{index}"] = [0.0]
    trim.check_levels(columns, 1.2)
    columns["xdut.gn7"] = [0.6]
    columns["xdut.gp7"] = [0.6]
    with pytest.raises(trim.TrimError):
        trim.check_levels(columns, 1.2)
    columns["xdut.gp7"] = [0.0]
    columns["xdut.gn7"] = [1.2]
    with pytest.raises(trim.TrimError):
        trim.check_levels(columns, 1.2)


# ---------------------------------------------------------------------------------------------
# Short reading from an operating point
# ---------------------------------------------------------------------------------------------

CORNER = {"name": "tt_1v20_27C", "vdd": 1.2, "params": {"vdd_digital": 1.2}}


def static_columns(current, stuck=(), swapped=False):
    """Static reading's end values: sense currents with the differential current given, and
    every latch high on gp except the stuck cells, which sit undecided."""
    columns = {"time": [0.0, 2e-10], "i(vsensep)": [0.0, 3e-3 + current / 2], "i(vsensen)": [0.0, 3e-3 - current / 2]}
    if swapped:
        columns["i(vsensep)"], columns["i(vsensen)"] = columns["i(vsensen)"], columns["i(vsensep)"]
    for index in range(65):
        columns[f"xdut.gp{index}"] = [0.0, 0.6 if index in stuck else 1.2]
        columns[f"xdut.gn{index}"] = [0.0, 0.6 if index in stuck else 0.0]
    return columns


def use_table(monkeypatch, currents, **faults):
    taken = []

    def operating_point(code, trim_code, corner, folder):
        assert code == 255
        taken.append(trim_code)
        return static_columns(currents[trim_code], **faults)

    monkeypatch.setattr(trim.circuit, "operating_point", operating_point)
    return taken


@pytest.mark.parametrize("offset", [-0.15, -0.05, 0.0, 0.04, 0.12])
def test_short_search_ends_within_half_a_step(monkeypatch, offset, tmp_path):
    currents = table(offset)
    taken = use_table(monkeypatch, currents)
    code, readings = trim.find_code_static(CORNER, tmp_path)
    assert len(taken) == 5 and taken[0] == 16
    assert abs(currents[code] - NOMINAL) <= STEP / 2 + 1e-12
    assert readings[taken[-1]] == pytest.approx(currents[taken[-1]])


def test_short_reading_is_the_differential_current(monkeypatch, tmp_path):
    use_table(monkeypatch, {15: 5.9855e-3})
    assert trim.static_current(CORNER, tmp_path, 15) == pytest.approx(5.9855e-3)


def test_short_reading_with_swapped_sense_fails(monkeypatch, tmp_path):
    use_table(monkeypatch, table(0.0), swapped=True)
    with pytest.raises(trim.TrimError):
        trim.find_code_static(CORNER, tmp_path)


def test_short_reading_without_its_current_fails(monkeypatch, tmp_path):
    def operating_point(code, trim_code, corner, folder):
        columns = static_columns(6e-3)
        del columns["i(vsensen)"]
        return columns

    monkeypatch.setattr(trim.circuit, "operating_point", operating_point)
    with pytest.raises(KeyError):
        trim.find_code_static(CORNER, tmp_path)


def test_static_deck_sets_every_gate_pair_at_code_255_and_forces_the_pins():
    text, saves = trim.circuit.static_deck(255, 15, CORNER | {"process": "tt", "temp": 27})
    assert all(f"vgp{index} gp{index} 0 1.2" in text and f"vgn{index} gn{index} 0 0" in text for index in range(65))
    top = text.split("* blocks of txdac_analog")[1]
    assert top.count("\nxswitch") == 65 and "\nxarray " in top and "\nxfsbias " in top
    assert "\nxlatch" not in top and "\nxclktree" not in top and "d_cosim" not in text
    assert " avss" not in top
    assert "vtrim0 trim0 0 1.2" in text and "vtrim4 trim4 0 0" in text
    assert text.count("bforce") == 2 and "i(vsensep)" in saves


def test_static_deck_at_code_0_turns_every_gate_pair_the_other_way():
    text, _ = trim.circuit.static_deck(0, 15, CORNER | {"process": "tt", "temp": 27})
    assert all(f"vgp{index} gp{index} 0 0" in text and f"vgn{index} gn{index} 0 1.2" in text for index in range(65))


def test_static_deck_fails_on_a_parent_without_its_switches(tmp_path, monkeypatch):
    parent = (trim.circuit.NETLIST_FOLDER / "txdac_analog.sp").read_text()
    (tmp_path / "txdac_analog.sp").write_text("\n".join(line for line in parent.splitlines() if "xswitch64" not in line))
    monkeypatch.setattr(trim.circuit, "NETLIST_FOLDER", tmp_path)
    with pytest.raises(trim.spice.SimulationError, match="65 switch pairs"):
        trim.circuit.static_blocks()


# ---------------------------------------------------------------------------------------------
# Production program
# ---------------------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def part(at_zero):
    """Readings of codes 0 to 31 rising 1.3 % of nominal a code from at_zero."""
    return {code: at_zero + code * STEP for code in range(32)}


def run_program(currents, final=None):
    shown, taken = [], []

    def read(code):
        taken.append(code)
        return currents.get(code)

    result = trim.program(read, final, show=shown.append)
    return result, taken, shown


def test_program_on_a_known_part_takes_five_steps_and_reads_the_code_again():
    # 2 % high at code 16: code 15 reads 6.042 mA, just above the 6.039 mA threshold
    currents = {code: 6.12e-3 + (code - 16) * STEP for code in range(32)}
    result, taken, shown = run_program(currents)
    assert taken == [16, 8, 12, 14, 15, 14]
    assert [(step.bit, step.kept) for step in result.steps] == [(4, False), (3, True), (2, True), (1, True), (0, False)]
    assert result.code == 14 and result.in_range
    assert result.current == pytest.approx(5.964e-3)
    assert result.residual == pytest.approx(-0.036e-3)
    assert shown[1].split() == ["1", "4", "16", "6.1200", "mA", "dropped"]
    assert shown[5].split() == ["5", "0", "15", "6.0420", "mA", "dropped"]
    lines = trim.report(result)
    assert lines[0] == "final code 14"
    assert lines[2] == "residual -0.0360 mA, -0.600 %, -0.462 nominal steps"


def test_program_reads_the_final_code_with_its_own_reading():
    currents = {code: 6.12e-3 + (code - 16) * STEP for code in range(32)}
    result, taken, _ = run_program(currents, final=lambda code: 5.97e-3)
    assert taken == [16, 8, 12, 14, 15]
    assert result.code == 14 and result.current == pytest.approx(5.97e-3)


@pytest.mark.parametrize("at_zero, code, in_range", [
    (6.02e-3, 0, True),          # every reading above the threshold; code 0 reads +0.26 step
    (6.30e-3, 0, False),         # code 0 still 3.3 steps high
    (6.01e-3 - 31 * STEP, 31, True),
    (5.80e-3 - 31 * STEP, 31, False),
])
def test_program_at_each_end_of_the_range(at_zero, code, in_range):
    result, taken, _ = run_program(part(at_zero))
    assert result.code == code and taken[-1] == code
    assert result.in_range == in_range
    assert (trim.report(result)[-1].startswith("out of the trim range")) == (not in_range)


def test_program_fails_where_the_current_falls():
    currents = part(4.9e-3)
    currents[12], currents[14] = currents[14], currents[12]
    with pytest.raises(trim.TrimError, match="falls"):
        run_program(currents)
    # code 0 is read only at the end, and must read below code 1
    with pytest.raises(trim.TrimError, match="falls"):
        run_program(part(6.10e-3), final=lambda code: 6.20e-3)


def test_program_fails_without_a_reading():
    currents = part(4.9e-3)
    del currents[12]
    with pytest.raises(trim.TrimError, match="no reading at code 12"):
        run_program(currents)
    with pytest.raises(trim.TrimError, match="not a number"):
        run_program(part(4.9e-3), final=lambda code: float("inf"))


# ---------------------------------------------------------------------------------------------
# Command on a table of readings
# ---------------------------------------------------------------------------------------------

def test_command_on_a_table_file(capsys):
    trim.main(["--table", str(CASES / "trim_monotonic.txt")])
    printed = capsys.readouterr().out.splitlines()
    assert [line.split()[-1] for line in printed[2:7]] == ["dropped", "kept", "kept", "kept", "dropped"]
    assert "final code 14" in printed and "final reading 5.9640 mA" in printed


def test_command_on_a_garbled_table_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--table", str(CASES / "trim_garbled.txt")])
    assert stop.value.code == 1
    assert "trim_garbled.txt:15" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("16 6.1e-3\n16 6.2e-3\n", "read twice"),
    ("32 6.1e-3\n", "outside 0 to 31"),
    ("# nothing\n", "no readings"),
    ("16 6.1e-3 A\n", "expected"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_table(path)


def test_command_fails_out_of_range_after_its_report(tmp_path, capsys):
    path = tmp_path / "high.txt"
    path.write_text("".join(f"{code} {6.3e-3 + code * STEP:.6e}\n" for code in range(32)))
    with pytest.raises(SystemExit) as stop:
        trim.main(["--table", str(path)])
    assert stop.value.code == 1
    printed = capsys.readouterr().out
    assert "final code 0" in printed and "out of the trim range" in printed


@pytest.mark.parametrize("scale", [1e3, 1e-3])
def test_command_fails_on_readings_in_another_unit(tmp_path, capsys, scale):
    path = tmp_path / "unit.txt"
    path.write_text("".join(f"{code} {(4.9e-3 + code * STEP) * scale:.6e}\n" for code in range(32)))
    with pytest.raises(SystemExit) as stop:
        trim.main(["--table", str(path)])
    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert "readings are in amperes" in error and "outside 1 to 20 mA" in error


@pytest.mark.parametrize("current, passes", [(0.99e-3, False), (1.0e-3, True), (20e-3, True), (20.1e-3, False)])
def test_reading_plausible_span_edges(current, passes):
    if passes:
        assert trim.checked(current, 16) == current
    else:
        with pytest.raises(trim.TrimError, match="amperes"):
            trim.checked(current, 16)


def test_command_refuses_an_unknown_corner(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--corner", "tt_1v30_27C"])
    assert stop.value.code == 1
    assert "not a locked corner" in capsys.readouterr().err


# ---------------------------------------------------------------------------------------------
# Trim bench on the simulated tester
# ---------------------------------------------------------------------------------------------

def fake_tester(monkeypatch, currents, short=None, drift=0.0):
    """Clocked readings from a table, the recheck's last two periods drift apart by drift,
    and a short search that finds short (the clocked code where None)."""
    taken = []

    def read_current(corner, folder, code, periods=trim.FIRST_PERIODS, settle=True):
        taken.append((code, periods))
        current = currents[code]
        return current, [current] * (periods - 1) + [current * (1 + drift)]

    def find_code_static(corner, folder):
        code, readings = trim.search(lambda code: currents[code])
        return (code if short is None else short), readings

    monkeypatch.setattr(trim, "read_current", read_current)
    monkeypatch.setattr(trim, "find_code_static", find_code_static)
    return taken


def test_trim_bench_prints_the_program_and_its_figures(monkeypatch, tmp_path, capsys):
    from txdac import benches

    currents = {code: 6.12e-3 + (code - 16) * STEP for code in range(32)}
    taken = fake_tester(monkeypatch, currents)
    benches.trim_bench(CORNER, tmp_path)
    printed = capsys.readouterr().out
    assert taken == [(16, 5), (8, 5), (12, 5), (14, 5), (15, 5), (14, trim.RECHECK_PERIODS)]
    for figure in ("readings = 5", "code = 14", "short_code = 14", "search_ma = 5.96400", "short_ma = 5.96400",
                   "ifs_ma = 5.96400", "final code 14", "residual -0.0360 mA"):
        assert figure in printed


def test_trim_bench_fails_on_a_drifting_recheck_or_a_different_short_code(monkeypatch, tmp_path):
    from txdac import benches

    currents = {code: 6.12e-3 + (code - 16) * STEP for code in range(32)}
    fake_tester(monkeypatch, currents, drift=2e-3)
    with pytest.raises(trim.TrimError, match="settled"):
        benches.trim_bench(CORNER, tmp_path)
    for short in (13, 15):
        fake_tester(monkeypatch, currents, short=short)
        with pytest.raises(trim.TrimError, match="short search"):
            benches.trim_bench(CORNER, tmp_path)


def test_trim_bench_prints_its_figures_before_an_out_of_range_failure(monkeypatch, tmp_path, capsys):
    from txdac import benches

    fake_tester(monkeypatch, part(5.0e-3 - 31 * STEP))
    with pytest.raises(trim.TrimError, match="out of the trim range"):
        benches.trim_bench(CORNER, tmp_path)
    printed = capsys.readouterr().out
    assert "code = 31" in printed and "ifs_ma = 5.00000" in printed
