# =============================================================================================
# test_irdrop.py: avss grid solver against known answers
# =============================================================================================

import numpy
import pytest

from txdac import arraylayout, circuit, irdrop

LENGTH, WIDTH, SHEET = 100.0, 2.0, 0.088     # 4.4 ohm end to end
CURRENT = 1e-3
SEGMENTS = 40


def strap(tied_ends):
    """One strap under a uniform load, lumped at its nodes, and its highest voltage."""
    grid = irdrop.Network()
    step = LENGTH / SEGMENTS
    line = grid.line("strap", SHEET, WIDTH, [index * step for index in range(SEGMENTS + 1)])
    for index in range(SEGMENTS + 1):
        grid.inject(line[index * step], CURRENT / SEGMENTS / (2 if index in (0, SEGMENTS) else 1))
    ends = {"left": [line[0.0]], "both": [line[0.0], line[LENGTH]]}[tied_ends]
    volts, sunk = grid.solve(ends)
    return volts, line, sunk


@pytest.fixture(scope="module")
def drops():
    geometry = irdrop.read_geometry()
    return {tying: irdrop.solve(geometry, edges) for tying, edges in irdrop.TYINGS.items()}, geometry


# ---------------------------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------------------------

def test_strap_tied_at_both_ends_drops_i_r_over_8_in_the_middle():
    volts, line, sunk = strap("both")
    resistance = SHEET * LENGTH / WIDTH
    assert volts[line[LENGTH / 2]] == pytest.approx(CURRENT * resistance / 8, rel=1e-6)
    assert max(volts.values()) == pytest.approx(CURRENT * resistance / 8, rel=1e-6)
    assert sunk == pytest.approx(CURRENT, rel=1e-9)


def test_strap_tied_at_one_end_drops_i_r_over_2_at_the_far_end():
    volts, line, _ = strap("left")
    resistance = SHEET * LENGTH / WIDTH
    assert volts[line[LENGTH]] == pytest.approx(CURRENT * resistance / 2, rel=1e-6)
    assert volts[line[0.0]] == 0.0


def test_uniform_drop_costs_gm_id_times_the_drop_and_no_linearity():
    geometry = irdrop.read_geometry()
    sources = {site: [1e-3] * 4 for site in irdrop.site_currents(geometry)}
    found = irdrop.figures(sources, geometry, 10.0)
    assert found["lost_percent"] == pytest.approx(1.0, rel=1e-9)
    assert found["spread_mv"] == pytest.approx(0.0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("raised", [0.5e-3, -0.5e-3])
def test_one_raised_cell_gives_its_dnl_at_its_code_and_the_spread(raised):
    # the first unary cell switched on (codes 3 to 4) loses gm/ID x its rise: 4 LSB x 0.5 % = 0.02 LSB
    geometry = irdrop.read_geometry()
    sources = {site: [0.0] * 4 for site in irdrop.site_currents(geometry)}
    first = circuit.select_bits(4).index(1)
    site = irdrop.unary_sites()[first]
    sources[site] = [raised] * 4
    found = irdrop.figures(sources, geometry, 10.0)
    assert found["dnl_lsb"] == pytest.approx(0.02, rel=0.02)
    assert found["spread_mv"] == pytest.approx(0.5, rel=1e-9)
    assert found["cell_spread_percent"] == pytest.approx(0.5, rel=1e-9)
    assert found["lost_percent"] == pytest.approx(raised * 10 * 4 / 255 * 100, rel=1e-9)


# ---------------------------------------------------------------------------------------------
# The drawn grid
# ---------------------------------------------------------------------------------------------

def test_both_bars_tied_spread_less_than_either_bar_alone(drops):
    solved, geometry = drops
    spreads = {tying: irdrop.figures(sources, geometry, 14.0)["spread_mv"] for tying, sources in solved.items()}
    assert spreads["both"] < spreads["bottom"]
    assert spreads["both"] < spreads["top"]


def test_the_drop_grows_away_from_the_tied_bar(drops):
    solved, _ = drops
    middle = [(row, 2) for row in range(8)]
    bottom = [numpy.mean(solved["bottom"][site]) for site in middle]
    top = [numpy.mean(solved["top"][site]) for site in middle]
    assert bottom[6] > bottom[0]
    assert top[1] > top[7]


def test_the_grid_meets_its_targets_with_both_bars_tied(drops):
    solved, geometry = drops
    for gm_id in (12.0, 18.0):
        found = irdrop.figures(solved["both"], geometry, gm_id)
        for name, limit in irdrop.TARGETS.items():
            assert found[name] <= limit


# ---------------------------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------------------------

def test_a_missing_constant_fails_by_name(monkeypatch):
    monkeypatch.delattr(arraylayout, "TOP_STRAP_X")
    with pytest.raises(irdrop.IRDropError, match="TOP_STRAP_X"):
        irdrop.read_geometry()


@pytest.mark.parametrize("name, value, message", [
    ("STACK_CUTS", (4, 0), "STACK_CUTS .* without cuts"),
    ("TOP_CUTS", (0, 7), "TOP_CUTS .* without cuts"),
    ("TOP_STRAP_X", (3.0, 13.85), "outside the TopMetal1 strap"),
    ("TOP_STRAP_X", (13.85, -0.65), "TopMetal1 strap spans"),
    ("STACK_ORIGIN", (4.0, 0.08), "does not cover the crossing"),
    ("UNIT_XS", [1.5, 5.16, 8.82], "3 unit sources"),
])
def test_garbled_geometry_fails_clearly(monkeypatch, name, value, message):
    monkeypatch.setattr(arraylayout, name, value)
    with pytest.raises(irdrop.IRDropError, match=message):
        irdrop.read_geometry()


def test_swapped_bars_fail(monkeypatch):
    monkeypatch.setattr(arraylayout, "BARS", tuple(reversed(arraylayout.BARS)))
    with pytest.raises(irdrop.IRDropError, match="bottom bar"):
        irdrop.read_geometry()


def test_a_floating_node_fails():
    grid = irdrop.Network()
    grid.resistor("a", "b", 1.0)
    grid.resistor("c", "d", 1.0)
    grid.inject("b", 1e-3)
    with pytest.raises(irdrop.IRDropError, match="no path to ground"):
        grid.solve(["a"])


def test_an_unknown_tying_fails():
    with pytest.raises(irdrop.IRDropError, match="tie avss"):
        irdrop.network(irdrop.read_geometry(), ("left",))


HEADER = "l_um,vsb,vds,vgs,id_a_per_um,gm_id,vdsat_v,gds_id,ft_hz"


def unit(monkeypatch, width, length):
    monkeypatch.setattr(irdrop, "UNIT_WIDTH_UM", width)
    monkeypatch.setattr(irdrop, "UNIT_LENGTH_UM", length)


def test_gm_id_is_read_at_the_unit_operating_point(tmp_path, monkeypatch):
    unit(monkeypatch, 12.0, 1.0)
    density = irdrop.UNIT_CURRENT / 12.0
    table = tmp_path / "nmos_tt_1v20_27C.csv"
    rows = [HEADER,
            f"1,0,0.3,0.40,{density / 2},20,0.1,0.1,1e9",
            f"1,0,0.3,0.50,{density * 2},10,0.1,0.1,1e9",
            f"1,0,0.6,0.45,{density},99,0.1,0.1,1e9",
            f"0.5,0,0.3,0.45,{density},99,0.1,0.1,1e9"]
    table.write_text("\n".join(rows) + "\n")
    assert irdrop.unit_gm_id(table) == pytest.approx(15.0, rel=1e-9)


def test_gm_id_between_table_lengths_is_read_at_the_unit_w_over_l(tmp_path, monkeypatch):
    # 15u/1.25u: W/L 12 at L 1u reads 15, at L 2u reads 19; a quarter of the way is 16
    unit(monkeypatch, 15.0, 1.25)
    short, long = irdrop.UNIT_CURRENT / 12.0, irdrop.UNIT_CURRENT / 24.0
    table = tmp_path / "nmos_tt_1v20_27C.csv"
    rows = [HEADER,
            f"1,0,0.3,0.40,{short / 2},20,0.1,0.1,1e9",
            f"1,0,0.3,0.50,{short * 2},10,0.1,0.1,1e9",
            f"2,0,0.3,0.40,{long / 2},18,0.1,0.1,1e9",
            f"2,0,0.3,0.50,{long * 2},20,0.1,0.1,1e9",
            f"4,0,0.3,0.45,{long},99,0.1,0.1,1e9",
            f"4,0,0.3,0.55,{long * 4},99,0.1,0.1,1e9"]
    table.write_text("\n".join(rows) + "\n")
    assert irdrop.unit_gm_id(table) == pytest.approx(16.0, rel=1e-9)


def test_gm_id_fails_on_a_missing_or_short_table(tmp_path, monkeypatch):
    unit(monkeypatch, 12.0, 1.0)
    with pytest.raises(irdrop.IRDropError, match="missing"):
        irdrop.unit_gm_id(tmp_path / "nmos_tt_1v20_27C.csv")
    table = tmp_path / "nmos_ss_1v14_85C.csv"
    table.write_text(f"{HEADER}\n1,0,0.3,0.4,1e-9,25,0.1,0.1,1e9\n")
    with pytest.raises(irdrop.IRDropError, match="does not cover"):
        irdrop.unit_gm_id(table)
    table.write_text("l_um,vsb,vds,vgs,id_a_per_um,gm_id\n1,0,0.3,0.4,oops,25\n")
    with pytest.raises(irdrop.IRDropError, match="unreadable"):
        irdrop.unit_gm_id(table)


def test_gm_id_fails_without_a_length_on_each_side(tmp_path, monkeypatch):
    unit(monkeypatch, 15.0, 1.25)
    density = irdrop.UNIT_CURRENT / 12.0
    table = tmp_path / "nmos_tt_1v20_27C.csv"
    rows = [HEADER,
            f"0.5,0,0.3,0.40,{density},20,0.1,0.1,1e9",
            f"1,0,0.3,0.40,{density / 2},20,0.1,0.1,1e9",
            f"1,0,0.3,0.50,{density * 2},10,0.1,0.1,1e9"]
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(irdrop.IRDropError, match="no lengths around"):
        irdrop.unit_gm_id(table)


def test_the_unit_size_is_read_from_the_netlist():
    assert (irdrop.UNIT_WIDTH_UM, irdrop.UNIT_LENGTH_UM) == (15.0, 1.25)


def test_a_bar_without_topvia2_cuts_fails(monkeypatch):
    monkeypatch.setattr(arraylayout, "bar_cuts", lambda bar: [])
    with pytest.raises(irdrop.IRDropError, match="no TopVia2 cut"):
        irdrop.read_geometry()


def test_strap_tied_at_its_ends_spreads_more_than_a_bar_held_whole(drops):
    # the pin strap is tied at its two ends, so the drop along it adds to the spread of a bar
    # held at 0 V over its whole area (46.8 uV at the last grid without the pin straps)
    solved, geometry = drops
    spread = irdrop.figures(solved["both"], geometry, 14.0)["spread_mv"]
    assert 0.0468 < spread < 0.1
