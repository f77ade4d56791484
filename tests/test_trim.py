# =============================================================================================
# test_trim.py: trim search against known current tables
# =============================================================================================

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


def test_short_reading_with_an_undecided_latch_fails(monkeypatch, tmp_path):
    use_table(monkeypatch, table(0.0), stuck=(64,))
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


def test_static_deck_holds_every_latch_at_code_255_and_forces_the_pins():
    text, saves = trim.circuit.static_deck(255, 15, CORNER | {"process": "tt", "temp": 27})
    assert text.count(".ic ") == 65
    assert "v(xdut.gp64)=1.2 v(xdut.gn64)=0" in text
    assert all(f"vsel{index} sel{index} 0 1.2" in text for index in range(65))
    assert "d_cosim" not in text
    assert "vtrim0 trim0 0 1.2" in text and "vtrim4 trim4 0 0" in text
    assert text.count("bforce") == 2 and "i(vsensep)" in saves
