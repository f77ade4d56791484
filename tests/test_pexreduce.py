# =============================================================================================
# test_pexreduce.py: finger merging and dummy removal of the extraction
# =============================================================================================

import pytest

from txdac import pexreduce

HEAD = ".subckt txdac_array d0 vbn vcas avss"
FINGER = "sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0"


def netlist(*lines):
    return "\n".join(["* txdac_array, extracted by Magic", HEAD, *lines, ".ends txdac_array"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def parameters(words):
    return {word.split("=")[0]: pexreduce.value(word.split("=")[1]) for word in words[6:]}


def test_two_fingers_become_one_device_of_twice_the_width():
    text, fingers, count, dropped = pexreduce.reduce(netlist(f"X0 s vbn avss avss {FINGER}", f"X1 s vbn avss avss {FINGER}"))
    assert (fingers, count, dropped) == (2, 1, 0)
    [words] = devices(text)
    assert words[1:5] == ["s", "vbn", "avss", "avss"]
    found = parameters(words)
    assert found["w"] == pytest.approx(12e-6)
    assert found["l"] == pytest.approx(1e-6)
    assert found["ng"] == 2
    assert found["ad"] == pytest.approx(2.28e-12)
    assert found["as"] == pytest.approx(4.08e-12)


def test_a_swapped_finger_joins_with_its_junctions_swapped():
    text, _, count, _ = pexreduce.reduce(netlist(f"X0 s vbn avss avss {FINGER}", f"X1 avss vbn s avss {FINGER}"))
    assert count == 1
    found = parameters(devices(text)[0])
    # the swapped finger's source area 2.04p lands on the drain side
    assert found["ad"] == pytest.approx(1.14e-12 + 2.04e-12)
    assert found["as"] == pytest.approx(2.04e-12 + 1.14e-12)


def test_the_port_is_the_drain_of_a_cascode():
    text, _, _, _ = pexreduce.reduce(netlist(f"X0 s vcas d0 avss {FINGER}"))
    assert devices(text)[0][1:4] == ["d0", "vcas", "s"]


def test_shorted_dummies_are_dropped_and_capacitors_kept():
    text, fingers, count, dropped = pexreduce.reduce(netlist(f"X0 avss avss avss avss {FINGER}",
                                                             f"X1 s vbn avss avss {FINGER}", "Cw0 avss d0 7.7e-15"))
    assert (fingers, count, dropped) == (1, 1, 1)
    assert "Cw0 avss d0 7.7e-15" in text


def test_unequal_widths_stay_apart():
    other = FINGER.replace("w=6u", "w=3u")
    _, _, count, _ = pexreduce.reduce(netlist(f"X0 s vbn avss avss {FINGER}", f"X1 s vbn avss avss {other}"))
    assert count == 2


@pytest.mark.parametrize("line", ["X0 s vbn avss avss sg13_lv_nmos w=6u l=", "X0 s vbn", "R0 s avss 10",
                                  "X0 s vbn avss avss sg13_lv_nmos w=6q l=1u", "Cw0 avss d0"])
def test_garbled_lines_fail(line):
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce(netlist(line))


def test_a_netlist_without_subcircuit_fails():
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce("* nothing\n")
