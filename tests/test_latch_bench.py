# =============================================================================================
# test_latch_bench.py: the latch bench's sel launch from the decoder's timing
# =============================================================================================

import re

import pytest

from txdac import spice

BENCH = spice.ROOT / "bench" / "latch.sp"
# made-up figures, unequal so that a swapped corner shows
LAUNCH = {"typical": 0.2791, "slow": 0.4614, "fast": 0.1897}


def launch_lines():
    """The bench's include of the timing figures and its launch parameters."""
    text = BENCH.read_text()
    include = re.search(r"(?m)^\.include (\S*sel_launch\.sp)$", text)
    params = re.findall(r"(?m)^\.(?:param clock_to_sel|csparam launch) =.*$", text)
    assert include and len(params) == 2
    return include[1], params


def launch_deck(include, digital):
    _, params = launch_lines()
    return "\n".join(["* launch", f".include {include}", *params, "vx x 0 1", "rx x 0 1k",
                      f".param vdd_digital={digital}", ".control", "op", 'echo "launch_ns = $&launch"',
                      ".endc", ".end", ""])


def test_bench_reads_the_timing_target():
    include, _ = launch_lines()
    assert (BENCH.parent / include).resolve() == spice.ROOT / "build" / "timing" / "sel_launch.sp"


@pytest.mark.parametrize("digital, corner", [(1.14, "slow"), (1.17, "slow"), (1.18, "typical"), (1.20, "typical"),
                                             (1.22, "typical"), (1.23, "fast"), (1.26, "fast")])
def test_launch_follows_the_digital_supply(tmp_path, digital, corner):
    (tmp_path / "sel_launch.sp").write_text("".join(f".param clock_to_sel_{name} = {value}n\n" for name, value in LAUNCH.items()))
    log = spice.run(launch_deck(tmp_path / "sel_launch.sp", digital), tmp_path / "run", minutes=1)
    found = re.search(r"^launch_ns = (\S+)", log, re.M)
    assert found and float(found[1]) * 1e9 == pytest.approx(LAUNCH[corner], abs=1e-6)


def test_missing_timing_figures_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(launch_deck(tmp_path / "sel_launch.sp", 1.20), tmp_path / "run", minutes=1)


def test_bench_wire_loads_are_the_floorplans():
    from txdac import floorplan
    deck = BENCH.read_text()
    values = {name: float(value) * 1e-15 for name, value in re.findall(r"^(c\w+)\s+\S+\s+0\s+([0-9.]+)f\s*$", deck, re.M)}
    figures = floorplan.figures()
    assert values["cwgp_near"] == values["cwgn_near"] == pytest.approx(figures["gate_near_ff"] * 1e-15, abs=0.001e-15)
    assert values["cwgp_far"] == values["cwgn_far"] == pytest.approx(figures["gate_far_ff"] * 1e-15, abs=0.001e-15)
    for side in ("p", "n"):
        for cell in ("near", "far"):
            assert values[f"cbus{side}_{cell}"] == pytest.approx(figures["bus_ff"] * 1e-15, abs=0.01e-15)
