# =============================================================================================
# test_cellmap.py: cell map order, slots and gradient INL
# =============================================================================================

import math
import re
from pathlib import Path

import pytest

from txdac import cellmap

HEADER   = Path(__file__).resolve().parent.parent / "rtl" / "txdac_cell_map.svh"
GRADIENT = 0.005
ANGLES   = {"x": 0.0, "y": 90.0, "diagonal": 45.0, "antidiagonal": 135.0}


# ---------------------------------------------------------------------------------------------
# Order
# ---------------------------------------------------------------------------------------------

def test_first_cell_is_mirror_of_binary_site():
    assert cellmap.cell_map()[0] == (4, 4)
    assert cellmap.mirror(cellmap.BINARY_SITE) == (4, 4)


def test_consecutive_pairs_are_mirrored():
    order = cellmap.cell_map()
    for index in range(1, cellmap.UNARY_CELLS, 2):
        first, second = order[index], order[index + 1]
        assert first[0] + second[0] == 7 and first[1] + second[1] == 7, (index, first, second)


def test_every_site_but_binary_once():
    order = cellmap.cell_map()
    every = {(row, column) for row in range(8) for column in range(8)}
    assert len(order) == 63
    assert len(set(order)) == 63
    assert set(order) == every - {(3, 3)}


def test_slots_skip_binary_site():
    assert cellmap.slot((0, 0)) == 0
    assert cellmap.slot((3, 2)) == 26
    assert cellmap.slot((3, 4)) == 27
    assert cellmap.slot((4, 4)) == 35
    assert cellmap.slot((7, 7)) == 62
    for index in range(cellmap.UNARY_CELLS):
        assert cellmap.slot(cellmap.site_of_slot(index)) == index
    assert sorted(cellmap.slots()) == list(range(63))


# ---------------------------------------------------------------------------------------------
# Transfer and INL, known answers
# ---------------------------------------------------------------------------------------------

def no_error():
    return {(row, column): 0.0 for row in range(8) for column in range(8)}


def test_ideal_transfer_is_the_code():
    output = cellmap.transfer(cellmap.cell_map(), no_error())
    assert output == [float(code) for code in range(256)]


@pytest.mark.parametrize("error", [0.01, -0.02])
def test_one_cell_error_gives_known_inl(error):
    # One unary cell of four units, first to switch: INL(k) = 4e (255 - k) / (255 + 4e) from code 4
    errors = no_error()
    errors[(4, 4)] = error
    values = cellmap.inl(cellmap.cell_map(), errors)
    assert values[3] == pytest.approx(-3 * 4 * error / (255 + 4 * error), abs=1e-12)
    for code in (4, 100, 254):
        assert values[code] == pytest.approx(4 * error * (255 - code) / (255 + 4 * error), rel=1e-9)
    assert values[0] == pytest.approx(0.0, abs=1e-12) and values[255] == pytest.approx(0.0, abs=1e-12)


def test_binary_cells_at_their_own_site():
    # 2 % on the binary site alone moves code 3 by 3 * 2 % less the line's share
    errors = no_error()
    errors[(3, 3)] = 0.02
    values = cellmap.inl(cellmap.cell_map(), errors)
    lsb = (255 + 3 * 0.02) / 255
    assert values[3] == pytest.approx(3 * 1.02 / lsb - 3, rel=1e-9)
    assert values[4] == pytest.approx(4 / lsb - 4, rel=1e-9)


def test_worst_direction_bounds_every_angle():
    for order in (cellmap.cell_map(), cellmap.raster_order()):
        worst = cellmap.inl_under_gradient(order, GRADIENT)
        swept = max(cellmap.inl_under_gradient(order, GRADIENT, angle) for angle in range(0, 360, 3))
        assert swept == pytest.approx(worst, rel=1e-3)


def test_gradient_sign_and_scale():
    # A reversed gradient mirrors the INL and a doubled one doubles it, to first order
    order = cellmap.raster_order()
    forward = cellmap.inl(order, cellmap.gradient_errors(GRADIENT, 90.0))
    reverse = cellmap.inl(order, cellmap.gradient_errors(-GRADIENT, 90.0))
    assert all(a == pytest.approx(-b, abs=1e-4) for a, b in zip(forward, reverse))
    single = cellmap.inl_under_gradient(order, GRADIENT, 90.0)
    double = cellmap.inl_under_gradient(order, 2 * GRADIENT, 90.0)
    assert double == pytest.approx(2 * single, rel=0.01)


# ---------------------------------------------------------------------------------------------
# Gradient INL, map against raster
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", sorted(ANGLES))
def test_map_inl_under_gradient(direction):
    value = cellmap.inl_under_gradient(cellmap.cell_map(), GRADIENT, ANGLES[direction])
    print(f"map_inl_{direction}_lsb = {value:.4f}")
    assert value < 0.15


def test_map_inl_worst_direction():
    value = cellmap.inl_under_gradient(cellmap.cell_map(), GRADIENT)
    print(f"map_inl_worst_lsb = {value:.4f}")
    assert value < 0.15


def test_raster_inl_under_gradient():
    order = cellmap.raster_order()
    by_direction = {name: cellmap.inl_under_gradient(order, GRADIENT, angle)
                    for name, angle in ANGLES.items()}
    worst = max(by_direction.values())
    print("raster_inl_lsb", {name: round(value, 4) for name, value in by_direction.items()})
    assert 1.0 < worst < 1.5
    assert max(by_direction, key=by_direction.get) == "y"
    assert by_direction["x"] < 0.25


def test_transposed_raster_turns_the_worst_direction():
    transposed = [(column, row) for row, column in cellmap.raster_order()]
    raster_y = cellmap.inl_under_gradient(cellmap.raster_order(), GRADIENT, 90.0)
    assert cellmap.inl_under_gradient(transposed, GRADIENT, 0.0) == pytest.approx(raster_y, rel=1e-9)
    assert cellmap.inl_under_gradient(transposed, GRADIENT, 90.0) < 0.25
    assert cellmap.inl_under_gradient(transposed, GRADIENT) == pytest.approx(
        cellmap.inl_under_gradient(cellmap.raster_order(), GRADIENT), rel=1e-9)


# ---------------------------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [
    None,
    "raster",
    [],
    cellmap.cell_map()[:-1],
    cellmap.cell_map()[:-1] + [cellmap.cell_map()[0]],
    cellmap.cell_map()[:-1] + [(3, 3)],
    cellmap.cell_map()[:-1] + [(8, 0)],
    cellmap.cell_map()[:-1] + [(7.0, 7)],
    cellmap.cell_map()[:-1] + [[7, 7]],
    cellmap.cell_map() + [(3, 3)],
])
def test_bad_order_fails(order):
    with pytest.raises((TypeError, ValueError)):
        cellmap.inl_under_gradient(order, GRADIENT)


@pytest.mark.parametrize("site", [(3, 3), (-1, 0), (0, 8), (1,), "a1", None, (True, 2)])
def test_bad_site_fails(site):
    with pytest.raises((TypeError, ValueError)):
        cellmap.slot(site)


@pytest.mark.parametrize("per_pitch", [math.nan, math.inf, None, "0.5%"])
def test_bad_gradient_fails(per_pitch):
    with pytest.raises((TypeError, ValueError)):
        cellmap.inl_under_gradient(cellmap.cell_map(), per_pitch)


def test_missing_site_error_fails():
    errors = no_error()
    del errors[(0, 0)]
    with pytest.raises(KeyError):
        cellmap.inl(cellmap.cell_map(), errors)
    errors = no_error()
    del errors[(3, 3)]
    with pytest.raises(KeyError):
        cellmap.inl(cellmap.cell_map(), errors)


# ---------------------------------------------------------------------------------------------
# Generated header
# ---------------------------------------------------------------------------------------------

def test_header_is_current():
    assert HEADER.read_text(encoding="utf-8") == cellmap.render_header()


def test_header_slots_match_map():
    text = HEADER.read_text(encoding="utf-8")
    body = text[text.index("UNARY_SLOT = {"):]
    values = [int(value) for value in re.findall(r"6'd(\d+)", body)]
    assert list(reversed(values)) == cellmap.slots()
