# =============================================================================================
# test_arraylayout.py: ports, units and drain tracks of the drawn array
# =============================================================================================

import numpy
import pytest

from txdac import arraylayout, arraynet


@pytest.fixture(scope="module")
def top():
    return next(cell for cell in arraylayout.layout().cells if cell.name == "txdac_array")


def ports():
    return [f"d{slot}" for slot in range(63)] + ["dl0", "dl1", "vbn", "vcas", "avss"]


def test_every_port_is_labelled_once_on_metal(top):
    names = [label.text for label in top.labels if label.layer in (8, 30) and label.texttype == arraylayout.LABEL]
    assert sorted(names) == sorted(port for port in ports() if port != "avss")


def test_avss_is_labelled_on_each_bar_and_its_strap_and_nowhere_else(top):
    labels = [label for label in top.labels if label.text == "avss"]
    assert len(arraylayout.BARS) == 2 and len(labels) == 2 * len(arraylayout.BARS)
    for layer in (arraylayout.TOPMETAL, arraylayout.TOPMETAL2):
        placed = [label for label in labels if label.layer == layer[0]]
        assert len(placed) == len(arraylayout.BARS)
        for label, (left, bottom, right, upper) in zip(placed, arraylayout.BARS):
            assert label.texttype == arraylayout.LABEL
            assert left < label.origin[0] < right and bottom < label.origin[1] < upper


def test_every_site_has_the_same_avss_stack():
    sites = [cell for cell in arraylayout.layout().cells if cell.name.startswith("txdac_array_site")]
    assert len(sites) == 3
    stacks = set()
    for site in sites:
        cuts = {layer: sorted(tuple(numpy.round(polygon.bounding_box()[0], 3)) for polygon in site.polygons
                              if (polygon.layer, polygon.datatype) == layer)
                for layer in (arraylayout.VIA4, arraylayout.TOPVIA1)}
        stacks.add(tuple(tuple(value) for value in cuts.values()))
    [(via4, topvia1)] = stacks
    assert len(via4) == arraylayout.STACK_CUTS[0] * arraylayout.STACK_CUTS[1]
    assert len(topvia1) == arraylayout.TOP_CUTS[0] * arraylayout.TOP_CUTS[1]


def test_a_topmetal_strap_runs_over_every_site_column(top):
    boxes = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == arraylayout.TOPMETAL]
    straps = sorted((box for box in boxes if box[1][1] - box[0][1] > arraylayout.HEIGHT / 2), key=lambda box: box[0][0])
    assert len(straps) == arraylayout.SITES
    _, upper = arraylayout.stack_cuts()
    for column, ((left, _), (right, _)) in enumerate(straps):
        xs = [column * arraylayout.SITE_X + x for x, _ in upper]
        assert left <= min(xs) - arraylayout.TOP_CUT / 2 - arraylayout.TOP_ENCLOSURE[1] + 1e-6
        assert right >= max(xs) + arraylayout.TOP_CUT / 2 + arraylayout.TOP_ENCLOSURE[1] - 1e-6


def test_every_unit_is_the_same_cell_in_the_same_orientation():
    sites = [cell for cell in arraylayout.layout().cells if cell.name.startswith("txdac_array_site")]
    units = [reference for site in sites for reference in site.references if reference.cell.name == "txdac_array_unit"]
    assert len(units) == 4 * len(sites)
    assert all(reference.rotation == 0 and not reference.x_reflection and reference.magnification == 1 for reference in units)


def test_drain_tracks_share_metal_and_length(top):
    labelled = {label.text: label.origin for label in top.labels if label.text.startswith("d")}
    lengths = {}
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) != arraylayout.METAL3:
            continue
        (left, bottom), (right, upper) = polygon.bounding_box()
        for name, (x, y) in labelled.items():
            if left <= x <= right and bottom <= y <= upper:
                lengths[name] = upper - bottom
    assert set(lengths) == {f"d{slot}" for slot in range(63)} | {"dl0", "dl1"}
    assert max(lengths.values()) - min(lengths.values()) < 1e-6


def test_unit_cell_matches_the_netlist():
    assert arraynet.UNIT == f"w={arraylayout.UNIT_W * arraylayout.UNIT_NG:g}u l={arraylayout.UNIT_L:g}u ng={arraylayout.UNIT_NG}"


def test_binary_site_matches_the_netlist():
    assert arraylayout.BINARY_SITE == arraynet.BINARY_SITE == (3, 3)
