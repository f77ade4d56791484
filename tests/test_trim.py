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
