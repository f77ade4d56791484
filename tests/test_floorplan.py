# =============================================================================================
# test_floorplan.py: floorplan placement, wire capacitance and the tree's balance
# =============================================================================================

import re
import subprocess
import sys

import pytest

from txdac import analognet, arraylayout, circuit, clktreenet, floorplan

ROOT = floorplan.ROOT


# ---------------------------------------------------------------------------------------------
# Capacitance per um
# ---------------------------------------------------------------------------------------------

def test_metal3_pair_gives_the_kit_figure():
    # 11.994 * 0.2 + 2 * 31.352 + 37.679 / (1.0 - 0.045)
    assert floorplan.per_um("Metal3", 0.2, (1.0,)) == pytest.approx(104.56, abs=0.01)
    assert floorplan.Wire("Metal3", 0.2, 6.0, (1.0,)).capacitance == pytest.approx(0.627e-15, abs=0.001e-15)
    assert floorplan.Wire("Metal3", 0.2, 22.0, (1.0,)).capacitance == pytest.approx(2.300e-15, abs=0.001e-15)


def test_each_neighbour_adds_its_sidewall():
    alone = floorplan.per_um("TopMetal1", 5.0)
    assert alone == pytest.approx(5.649 * 5.0 + 2 * 37.383, abs=1e-6)
    assert floorplan.per_um("TopMetal1", 5.0, (1.64,)) - alone == pytest.approx(162.172 / (1.64 + 0.343), abs=1e-6)
    assert floorplan.per_um("Metal4", 0.5, (0.5, 0.5)) - floorplan.per_um("Metal4", 0.5, (0.5,)) == pytest.approx(49.526 / 0.504, abs=1e-6)


def test_resistance_follows_the_sheet():
    assert floorplan.Wire("TopMetal1", 5.0, 100.0).resistance == pytest.approx(0.018 * 20, rel=1e-9)
    assert floorplan.Wire("Metal1", 0.2, 2.0).resistance == pytest.approx(0.110 * 10, rel=1e-9)


def test_tech_reading_takes_the_nominal_section():
    table = floorplan.kit_coefficients()
    assert table["Metal3"] == floorplan.Coefficients(11.994, 31.352, 37.679, -0.045)
    assert table["TopMetal1"].sidewall == 162.172


@pytest.mark.parametrize("metal, width, spacings", [("Metal9", 0.2, ()), ("metal3", 0.2, ()),
                                                     ("Metal3", 0.0, ()), ("Metal3", 0.2, (-1.0,))])
def test_garbled_wire_fails(metal, width, spacings):
    with pytest.raises((KeyError, ValueError)):
        floorplan.per_um(metal, width, spacings)


def test_unknown_metal_in_a_wire_fails():
    with pytest.raises(KeyError):
        floorplan.Wire("Metal6", 0.2, 1.0)
    with pytest.raises(ValueError):
        floorplan.Wire("Metal3", 0.2, -1.0)


def test_tech_without_a_metal_fails():
    text = floorplan.TECH.read_text()
    nominal = text.index("variants ()\n")
    cut = re.sub(r"(?m)^ defaultsidewall\s+allm4 .*$", "", text[nominal:])
    with pytest.raises(ValueError, match="Metal4"):
        floorplan.read_tech(text[:nominal] + cut)
    with pytest.raises(ValueError):
        floorplan.read_tech("variants (lvs)\n defaultareacap allm1 metal1 35.0\n")


# ---------------------------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------------------------

def test_every_cell_has_one_switch_and_one_latch():
    cells = floorplan.cells()
    assert [cell.index for cell in cells] == list(range(65))
    assert sorted(cell.port for cell in cells) == sorted(floorplan.PORTS)
    assert {cell.row for cell in cells} == {"near", "far"}
    text = analognet.netlist()
    for index in range(65):
        assert len(re.findall(rf"^xlatch{index} ", text, re.M)) == 1
        assert len(re.findall(rf"^xswitch{index} ", text, re.M)) == 1


def test_switch_order_follows_the_drain_tracks():
    by_track = [cell.index for cell in sorted(floorplan.cells(), key=lambda cell: cell.track_x)]
    by_switch = [cell.index for cell in sorted(floorplan.cells(), key=lambda cell: cell.x)]
    assert by_track == by_switch
    assert [cell.position for cell in floorplan.by_position()] == list(range(65))
    xs = [cell.x for cell in floorplan.by_position()]
    assert all(right - left >= floorplan.SWITCH_WIDTH for left, right in zip(xs, xs[1:]))


def test_binary_cells_sit_on_the_binary_column():
    dl0, dl1 = floorplan.cells()[63:]
    assert (dl0.port, dl1.port) == ("dl0", "dl1")
    assert dl0.column == dl1.column == 3
    assert dl0.track_x < dl1.track_x


def test_latches_alternate_and_sit_over_their_switches():
    rows = [cell.row for cell in floorplan.by_position()]
    assert rows == ["near" if position % 2 == 0 else "far" for position in range(65)]
    for cell in floorplan.cells():
        assert floorplan.gate_wire(cell).length == (6.0 if cell.row == "near" else 22.0)
    plan = floorplan.plan()
    assert plan.near_bottom - plan.gate_y == 6.0
    assert plan.far_bottom - plan.gate_y == 22.0
    assert plan.switch_bottom == floorplan.switch_edge() + floorplan.DRAIN_GAP


def test_gate_loads_in_the_parent_follow_the_rows():
    text = analognet.netlist()
    for cell in floorplan.cells():
        expected = 0.6273 if cell.row == "near" else 2.3
        for side in ("gp", "gn"):
            value = re.search(rf"^cw{side}{cell.index} {side}{cell.index} dvss ([\d.]+)f$", text, re.M)
            assert float(value.group(1)) == pytest.approx(expected, abs=1e-4)


def test_switch_strap_matches_the_floorplan():
    text = (ROOT / "spice" / "txdac_switch.sp").read_text()
    values = re.findall(r"^cw[pn] out[pn] avss ([\d.]+)f$", text, re.M)
    assert len(values) == 2
    for value in values:
        assert float(value) == pytest.approx(floorplan.strap_wire().capacitance * 1e15, abs=5e-4)


def test_sel_lines_are_each_their_own():
    assert len(circuit.SEL_CAPACITANCE) == 65
    for cell in floorplan.cells():
        vertical, jog = floorplan.sel_wires(cell)
        top = floorplan.plan().near_top if cell.row == "near" else floorplan.plan().far_top
        assert vertical.length == pytest.approx(floorplan.plan().decoder_bottom - top)
        assert circuit.SEL_CAPACITANCE[cell.index] == pytest.approx(floorplan.capacitance([vertical, jog]))
    near = [value for cell, value in zip(floorplan.cells(), circuit.SEL_CAPACITANCE) if cell.row == "near"]
    far = [value for cell, value in zip(floorplan.cells(), circuit.SEL_CAPACITANCE) if cell.row == "far"]
    assert min(near) > max(far)


# ---------------------------------------------------------------------------------------------
# Output bus
# ---------------------------------------------------------------------------------------------

def test_line_drop_known_answer():
    # 1 mA at 0 and at 10 um, fed from 20 um, 1 ohm/um: 2 mA over 10 um, then 1 mA over 10 um
    assert floorplan.line_drop([(0.0, 1e-3), (10.0, 1e-3)], 20.0, 1.0) == pytest.approx(0.030)
    assert floorplan.line_drop([(10.0, 1e-3), (0.0, 1e-3)], 20.0, 1.0) == pytest.approx(0.030)
    assert floorplan.line_drop([(0.0, 3e-3), (10.0, 1e-3)], 20.0, 1.0) == pytest.approx(0.070)


def test_line_drop_garbled_fails():
    with pytest.raises(ValueError):
        floorplan.line_drop([], 20.0, 1.0)
    with pytest.raises(ValueError):
        floorplan.line_drop([(30.0, 1e-3)], 20.0, 1.0)


def test_bus_drop_under_two_millivolts():
    assert sum(floorplan.cell_current(cell) for cell in floorplan.cells()) == pytest.approx(6.0e-3)
    assert 1.0e-3 < floorplan.bus_drop() < 2.0e-3


# ---------------------------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------------------------

def test_tree_paths_are_equal():
    segments, leaves = floorplan.clock_tree()
    paths = [floorplan.path_length(segments, leaf) for leaf in leaves]
    assert len(leaves) == 8
    assert max(paths) - min(paths) < 1e-9
    # branches of two, one and half a site pitch from the root to each leaf
    assert paths[0] == pytest.approx((2 + 1 + 0.5) * arraylayout.SITE_X)


def test_path_length_of_a_detached_leaf_fails():
    segments, leaves = floorplan.clock_tree()
    broken = [segment for segment in segments if segment.end != "t0"]
    with pytest.raises(ValueError):
        floorplan.path_length(broken, leaves[0])


def test_every_leaf_sees_the_same_load():
    _, leaves = floorplan.clock_tree()
    assert {len(leaf.taps) for leaf in leaves} == {9}
    served = [index for leaf in leaves for index, _ in leaf.taps if index is not None]
    assert sorted(served) == list(range(65))
    for leaf in leaves:
        assert all(floorplan.cells()[index].column == leaf.column for index, _ in leaf.taps if index is not None)


def test_clock_netlist_reaches_every_ck_once():
    text = clktreenet.netlist()
    for index in range(65):
        assert len(re.findall(rf"^rsck{index} \S+ ck{index} ", text, re.M)) == 1
    assert len(re.findall(r"^xl\dn ", text, re.M)) == 8
    # seven dummies, each with the latch's ck gates
    assert len(re.findall(r"^rsdm", text, re.M)) == 7
    assert len(re.findall(r"^xdm", text, re.M)) == 7 * len(clktreenet.ck_gates())
    assert " m=" not in text


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------

def test_figures_print_as_name_value():
    done = subprocess.run([sys.executable, "-m", "txdac.floorplan", "--figures"], cwd=ROOT, capture_output=True,
                          text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name in ("gate_near_ff", "gate_far_ff", "sel_max_ff", "bus_ff", "bus_ir_drop_mv", "clock_level1_um"):
        assert name in figures
    assert float(figures["gate_far_ff"]) == pytest.approx(2.300, abs=0.001)
    assert float(figures["clock_path_min_um"]) == float(figures["clock_path_max_um"])


def test_blocks_hold_their_devices():
    def footprint(width, fingers):
        across, along = floorplan.mos_outline(width, 0.13, fingers)
        return (across + floorplan.SPACE) * (along + floorplan.SPACE)

    chain = sum(footprint(*nmos) + footprint(*pmos) for _, _, nmos, pmos, _ in clktreenet.CHAIN)
    left, bottom, right, top = floorplan.buffer_outline()
    assert (right - left) * (top - bottom) >= floorplan.ROUTING * chain
    # leaf driver's two devices side by side
    across = sum(floorplan.mos_outline(width, 0.13, fingers)[0] + floorplan.SPACE for width, fingers in clktreenet.LEAF)
    assert across <= floorplan.LEAF_WIDTH
    assert floorplan.LATCH_WIDTH * floorplan.LATCH_HEIGHT >= 24 * floorplan.DEVICE_AREA
