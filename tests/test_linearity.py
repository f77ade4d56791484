# =============================================================================================
# test_linearity.py: transfer and endpoint nonlinearity from cell currents
# =============================================================================================

import numpy
import pytest

from txdac import circuit, linearity

UNIT = 6.0e-3 / 255


def ideal_cells():
    currents = numpy.full(65, 4 * UNIT)
    currents[63], currents[64] = UNIT, 2 * UNIT
    return currents


def test_ideal_cells_give_no_error():
    cells = ideal_cells()
    dnl, inl = linearity.nonlinearity(linearity.transfer(cells, cells, 1.2))
    assert dnl == pytest.approx(0.0, abs=1e-6)
    assert inl == pytest.approx(0.0, abs=1e-6)


def test_ideal_transfer_spans_the_differential_swing():
    cells = ideal_cells()
    output = linearity.transfer(cells, cells, 1.2)
    assert output[0] == pytest.approx(-0.3, rel=1e-6)
    assert output[255] == pytest.approx(0.3, rel=1e-6)


def test_one_large_cell_gives_known_dnl():
    # the first unary cell switched on (slot of index 0) carries 0.2 LSB more: code 3 to 4
    cells = ideal_cells()
    first = circuit.select_bits(4).index(1)
    cells[first] += 0.2 * UNIT
    dnl, inl = linearity.nonlinearity(linearity.transfer(cells, cells, 1.2))
    assert dnl == pytest.approx(0.2, abs=0.01)
    # the endpoint line takes 0.2 LSB over 255 codes; code 4 onward sits 0.2 LSB high less that
    assert inl == pytest.approx(0.2 * (1 - 4 / 255), abs=0.01)


def test_binary_cell_error_in_both_orders():
    small, large = ideal_cells(), ideal_cells()
    small[63] += 0.1 * UNIT
    large[64] += 0.3 * UNIT
    dnl_small, _ = linearity.nonlinearity(linearity.transfer(small, small, 1.2))
    dnl_large, _ = linearity.nonlinearity(linearity.transfer(large, large, 1.2))
    assert dnl_small == pytest.approx(0.1, abs=0.01)
    assert dnl_large == pytest.approx(0.3, abs=0.01)


def test_output_conductance_bows_the_transfer_as_its_square():
    # Differential outputs cancel the first-order bow, so the INL grows with the square of the
    # cell's output conductance: 10 % over the swing gives 0.11 LSB, 1 % a hundredth of it.
    high = ideal_cells()
    _, strong = linearity.nonlinearity(linearity.transfer(high, 0.90 * high, 1.2))
    _, weak = linearity.nonlinearity(linearity.transfer(high, 0.99 * high, 1.2))
    assert strong == pytest.approx(0.111, abs=0.005)
    assert 80 < strong / weak < 110


def test_missing_or_garbled_currents_fail():
    cells = ideal_cells()
    with pytest.raises(linearity.LinearityError):
        linearity.transfer(cells[:64], cells[:64], 1.2)
    broken = cells.copy()
    broken[10] = numpy.nan
    with pytest.raises(linearity.LinearityError):
        linearity.transfer(broken, cells, 1.2)
    with pytest.raises(linearity.LinearityError):
        linearity.nonlinearity(numpy.zeros(255))
    with pytest.raises(linearity.LinearityError):
        linearity.nonlinearity(-linearity.transfer(cells, cells, 1.2))
