# =============================================================================================
# test_generated.py: committed generated files match their generators
# =============================================================================================

from pathlib import Path

from txdac import analognet, arraynet, cellmap, circuit, clktreenet

ROOT = Path(__file__).resolve().parent.parent


def test_array_netlist_is_current():
    assert (ROOT / "spice" / "txdac_array.sp").read_text() == arraynet.netlist()


def test_analog_netlist_is_current():
    assert (ROOT / "spice" / "txdac_analog.sp").read_text() == analognet.netlist()


def test_clock_tree_netlist_is_current():
    assert (ROOT / "spice" / "txdac_clktree.sp").read_text() == clktreenet.netlist()


def test_clock_tree_keeps_the_polarity_of_clk():
    # the latches capture on ck's falling edge, which must be clk's falling edge
    names = [stage[0] for stage in clktreenet.CHAIN]
    assert [stage[1] for stage in clktreenet.CHAIN] == ["clk"] + names[:-1]
    assert names[-1] == "root"
    assert (len(clktreenet.CHAIN) + 1) % 2 == 0


def test_cell_map_header_is_current():
    assert (ROOT / "rtl" / "txdac_cell_map.svh").read_text() == cellmap.render_header()


def test_array_has_every_unit_source_as_its_own_instance():
    text = arraynet.netlist()
    assert " m=" not in text
    assert text.count("txdac_array_unary") == 63 + 1
    assert text.count("txdac_array_binary") == 1 + 1
    assert text.count(f"sg13_lv_nmos {arraynet.UNIT}") == 4 + 3


def test_array_schematic_leaves_out_shorted_dummies_and_wire_estimates():
    text = arraynet.netlist()
    assert "avss avss avss avss" not in text
    assert not any(line.lower().startswith("c") for line in text.splitlines())


def test_select_bits_follow_the_map():
    assert sum(circuit.select_bits(0)) == 0
    assert sum(circuit.select_bits(255)) == 65
    bits = circuit.select_bits(4)
    assert bits.index(1) == cellmap.slots()[0]
    assert sum(bits) == 1
    assert circuit.select_bits(3)[63:] == [1, 1]


def test_bias_replicas_use_the_array_devices():
    text = (ROOT / "spice" / "txdac_casbias.sp").read_text()
    assert text.count(f"sg13_lv_nmos {arraynet.UNIT}") == 4
    assert f"xcr vbn vcas sr avss sg13_lv_nmos {arraynet.CASCODE}" in text
