# =============================================================================================
# test_arraylayout.py: ports, units and drain tracks of the drawn array
# =============================================================================================

import pytest

from txdac import arraylayout, arraynet


@pytest.fixture(scope="module")
def top():
    return next(cell for cell in arraylayout.layout().cells if cell.name == "txdac_array")


def ports():
    return [f"d{slot}" for slot in range(63)] + ["dl0", "dl1", "vbn", "vcas", "avss"]


def test_every_port_is_labelled_once_on_metal(top):
    names = [label.text for label in top.labels if label.layer in (8, 30) and label.texttype == arraylayout.LABEL]
    assert sorted(names) == sorted(ports())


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


def test_binary_site_matches_the_netlist():
    assert arraylayout.BINARY_SITE == arraynet.BINARY_SITE == (3, 3)
