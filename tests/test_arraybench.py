# =============================================================================================
# test_arraybench.py: array bench measurement and deck
# =============================================================================================

from pathlib import Path

import numpy
import pytest

from txdac import arraybench, cellmap, spice
from txdac.linearity import nonlinearity

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 1e-6


def ideal():
    return numpy.asarray([4 * UNIT] * 63 + [UNIT, 2 * UNIT])


# ---------------------------------------------------------------------------------------------
# Levels and nonlinearity
# ---------------------------------------------------------------------------------------------

def test_ideal_array_is_linear():
    output = arraybench.levels(ideal())
    assert output[255] == pytest.approx(255 * UNIT)
    dnl, inl = nonlinearity(output)
    assert dnl < 1e-9 and inl < 1e-9


def test_first_switched_cell_half_a_unit_high():
    currents = ideal()
    currents[cellmap.slots()[0]] += 0.5 * UNIT
    dnl, inl = nonlinearity(arraybench.levels(currents))
    # step 3 to 4 is 1.5 units against an LSB of 255.5 / 255 units; from code 4 on the
    # levels sit 0.5 unit high, most in LSB at code 4
    assert dnl == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-4)
    assert inl == pytest.approx(0.5 * 251 / 255.5, abs=1e-4)


def test_low_cell_gives_negative_step():
    currents = ideal()
    currents[cellmap.slots()[0]] -= 0.3 * UNIT
    dnl, _ = nonlinearity(arraybench.levels(currents))
    assert dnl == pytest.approx(abs(0.7 * 255 / 254.7 - 1), abs=1e-4)


@pytest.mark.parametrize("order", [(0.4, -0.2), (-0.2, 0.4)])
def test_worst_cell_wins_in_either_order(order):
    currents = ideal()
    first, second = cellmap.slots()[10], cellmap.slots()[40]
    currents[first] += order[0] * UNIT
    currents[second] += order[1] * UNIT
    dnl, _ = nonlinearity(arraybench.levels(currents))
    assert 0.38 < dnl < 0.41


def test_binary_cells_swapped_show_up():
    currents = ideal()
    currents[63], currents[64] = 2 * UNIT, UNIT
    dnl, _ = nonlinearity(arraybench.levels(currents))
    # code 1 to 2 falls by one unit
    assert dnl == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("currents", [ideal()[:64], numpy.append(ideal()[:64], numpy.nan),
                                      numpy.append(ideal()[:64], 0.0), []])
def test_missing_or_garbled_currents_fail(currents):
    with pytest.raises(arraybench.ArrayBenchError):
        arraybench.levels(currents)


# ---------------------------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------------------------

def test_crossing_interpolates():
    sweep = numpy.linspace(0.4, 0.5, 11)
    totals = numpy.linspace(0.0, 10e-3, 11)
    assert arraybench.crossing(sweep, totals, 6.0e-3) == pytest.approx(0.46)
    assert arraybench.crossing(sweep, totals, 2.5e-3) == pytest.approx(0.425)


def test_crossing_outside_the_sweep_fails():
    sweep = numpy.linspace(0.4, 0.5, 11)
    with pytest.raises(arraybench.ArrayBenchError):
        arraybench.crossing(sweep, numpy.linspace(0.0, 5e-3, 11), 6.0e-3)
    with pytest.raises(arraybench.ArrayBenchError):
        arraybench.crossing(sweep, numpy.linspace(7e-3, 9e-3, 11), 6.0e-3)
    with pytest.raises(arraybench.ArrayBenchError):
        arraybench.crossing(sweep, [numpy.nan] * 11, 6.0e-3)


def test_currents_at_a_point():
    sweep = [0.40, 0.41]
    columns = [[1.0, 3.0], [2.0, 2.0]]
    assert list(arraybench.currents_at(sweep, columns, 0.405)) == pytest.approx([2.0, 2.0])


def test_truncated_output_fails():
    saves = ["a", "b"]
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / "array_cells_truncated.txt", saves)


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def test_deck_holds_every_drain_and_both_sweeps():
    netlist = (spice.ROOT / "spice" / "txdac_array.sp").read_text()
    corner = spice.corners()["tt_1v20_27C"]
    text, saves = arraybench.deck(corner, netlist)
    assert text.count("bus      d") == 65 and "vddl0 " in text and "vddl1 " in text
    assert text.count("dc vvbn") == 2
    assert len(saves) == 1 + 65 + 2 + 65
    assert "xarray.xs00.s" in " ".join(saves)


def test_flat_names_follow_the_extraction():
    assert arraybench.source_nodes("X1 xs00_s vbn avss avss")[0] == "xarray.xs00_s"
    assert arraybench.source_nodes(".subckt txdac_array_unary")[-1] == "xarray.xs33.s1"
