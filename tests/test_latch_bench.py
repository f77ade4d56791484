# =============================================================================================
# test_latch_bench.py: the latch bench's clock, sel launch and slack
# =============================================================================================

import json
import re

import pytest

from txdac import circuit, latchbench, spice

BENCH = spice.ROOT / "bench" / "latch.sp"
# made-up figures, unequal so that a swapped corner shows
LAUNCH = {"typical": 0.2791, "slow": 0.4614, "fast": 0.1897}
HEADER = "* header\n.param vdd=1.2\n.param vdd_digital=1.2\n"


@pytest.fixture
def launch(tmp_path, monkeypatch):
    path = tmp_path / "sel_launch.json"
    path.write_text(json.dumps({"corners": {name: {"clock_to_sel_ns": value} for name, value in LAUNCH.items()}}))
    monkeypatch.setattr(circuit, "SEL_LAUNCH", path)
    return path


def deck_launch(text):
    """The clock to sel that a latch deck sets, in ns."""
    found = re.findall(r"(?m)^\.param clock_to_sel = (\S+)n$", text)
    assert len(found) == 1
    return float(found[0])


# ---------------------------------------------------------------------------------------------
# Clock to sel from the process
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("process, vdd, liberty", [("tt", 1.20, "typical"), ("ss", 1.14, "slow"), ("ff", 1.26, "fast"),
                                                  ("ff", 1.14, "fast"), ("ss", 1.26, "slow")])
def test_launch_follows_the_process_not_the_supply(launch, process, vdd, liberty):
    corner = {"name": "x", "process": process, "vdd": vdd, "params": {"vdd_digital": vdd}}
    assert deck_launch(latchbench.deck(corner, HEADER, "")) == pytest.approx(LAUNCH[liberty], abs=1e-6)


def test_crossing_takes_the_process_from_the_environment(launch, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_m40C_avdd114_dvdd126")
    for key, value in {"HEADER": "header.spice", "PROCESS": "ss", "TEMP": "-40", "VDD": "1.14",
                       "VDD_DIGITAL": "1.26"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    corner = circuit.corner_from_environment()
    assert deck_launch(latchbench.deck(corner, HEADER, "")) == pytest.approx(LAUNCH["slow"], abs=1e-6)


def test_deck_evaluates_the_launch(launch, tmp_path):
    deck = latchbench.deck({"name": "x", "process": "ss", "vdd": 1.14}, HEADER, "")
    params = [line for line in deck.splitlines() if re.match(r"\.(param clock_to_sel|csparam launch) ", line)]
    assert [line.split()[0] for line in params] == [".param", ".csparam"]
    small = "\n".join(["* launch", *params, "vx x 0 1", "rx x 0 1k", ".control", "op",
                       'echo "launch_ns = $&launch"', ".endc", ".end", ""])
    log = spice.run(small, tmp_path / "run", minutes=1)
    found = re.search(r"^launch_ns = (\S+)", log, re.M)
    assert found and float(found[1]) * 1e9 == pytest.approx(LAUNCH["slow"], abs=1e-6)


def test_deck_alone_has_no_launch():
    assert not re.search(r"(?m)^\.(param clock_to_sel|include \S*sel_launch)", BENCH.read_text())


def test_missing_timing_figures_fail(launch):
    launch.unlink()
    with pytest.raises(latchbench.LatchBenchError):
        latchbench.deck({"name": "x", "process": "tt", "vdd": 1.2}, HEADER, "")


def test_garbled_timing_figures_fail(launch):
    launch.write_text("{\"corners\": {\"slow\": {\"clock_to_sel_ns\": \"1.13\"}}}")
    with pytest.raises(latchbench.LatchBenchError):
        latchbench.deck({"name": "x", "process": "ss", "vdd": 1.14}, HEADER, "")


def test_process_without_a_liberty_corner_fails(launch):
    with pytest.raises(latchbench.LatchBenchError):
        latchbench.deck({"name": "x", "process": "sf", "vdd": 1.2}, HEADER, "")


def test_deck_without_its_bias_parent_fails(launch, tmp_path, monkeypatch):
    copy = tmp_path / "latch.sp"
    copy.write_text(BENCH.read_text().replace(latchbench.PARENT + "\n", ""))
    monkeypatch.setattr(latchbench, "BENCH", copy)
    with pytest.raises(latchbench.LatchBenchError):
        latchbench.deck({"name": "x", "process": "tt", "vdd": 1.2}, HEADER, "")


# ---------------------------------------------------------------------------------------------
# Clock and slack
# ---------------------------------------------------------------------------------------------

def test_clock_high_time_is_45_percent():
    found = re.search(r"(?m)^vclk\s+\S+\s+0\s+pulse\(0 \{vdd_digital\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", BENCH.read_text())
    assert found
    delay, rise, fall, width, period = (float(value.rstrip("np")) * (1e-9 if value.endswith("n") else 1e-12)
                                        for value in found.groups())
    assert (rise / 2 + width + fall / 2) / period == pytest.approx(0.45, abs=1e-6)


def test_slack_takes_off_line_setup_and_jitter(tmp_path):
    text = BENCH.read_text()
    lines = re.findall(r"(?m)^let (?:jitter|slack) = .*$", text)
    assert len(lines) == 2
    # capture 1300 ps, clock to sel 700, line 25, setup 200, so 375 less the 20 ps of jitter
    known = ["let capture = 1300", "let clock_to_sel = 700", "let line = 25", "let setup = 200"]
    small = "\n".join(["* slack", "vx x 0 1", "rx x 0 1k", ".control", "op", *known, *lines,
                       'echo "slack_ps = $&slack"', ".endc", ".end", ""])
    log = spice.run(small, tmp_path / "run", minutes=1)
    found = re.search(r"^slack_ps = (\S+)", log, re.M)
    assert found and float(found[1]) == pytest.approx(355.0, abs=1e-6)


def test_decoder_constraints_hold_the_same_clock():
    sdc = (spice.ROOT / "flow" / "decoder.sdc").read_text()
    shift = re.search(r"(?m)^set clk_duty_shift \[expr \{(\S+) \* \$clk_period\}\]$", sdc)
    jitter = re.search(r"(?m)^set clk_jitter\s+(\S+)$", sdc)
    assert shift and jitter
    assert 0.5 - float(shift[1]) == pytest.approx(0.45, abs=1e-9)
    assert float(jitter[1]) * 1e3 == pytest.approx(float(re.search(r"(?m)^let jitter = (\S+)$", BENCH.read_text())[1]))
    for check in ("setup", "hold"):
        assert re.search(rf"(?m)^set_clock_uncertainty -{check}\s+\[expr {{\$clk_duty_shift \+ \$clk_jitter}}\] "
                         r"\[get_clocks latch_ck\]$", sdc)


# ---------------------------------------------------------------------------------------------
# Figures from the log
# ---------------------------------------------------------------------------------------------

def sample_log():
    values = {name: 100.0 + index for index, name in enumerate(latchbench.FIGURES)}
    # a meas line of the same name, as ngspice prints it, must not count as a figure
    return values, "tclk                =  6.52e-09\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def test_figures_are_read():
    values, log = sample_log()
    assert latchbench.figures(log) == values


@pytest.mark.parametrize("change", ["missing", "twice", "garbled", "nan"])
def test_missing_or_garbled_figure_fails(change):
    _, log = sample_log()
    line = f"sel_slack_ps = {100.0 + latchbench.FIGURES.index('sel_slack_ps')}\n"
    replacement = {"missing": "", "twice": line + line, "garbled": "sel_slack_ps = 12x\n", "nan": "sel_slack_ps = nan\n"}
    with pytest.raises(latchbench.LatchBenchError):
        latchbench.figures(log.replace(line, replacement[change]))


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


# ---------------------------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------------------------

def test_command_fails_without_timing_figures(launch, tmp_path, monkeypatch):
    launch.unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stopped:
        latchbench.main()
    assert stopped.value.code == 1


def test_command_fails_when_the_simulation_fails(launch, tmp_path, monkeypatch):
    def failed(*arguments, **keywords):
        raise spice.SimulationError("ngspice failed")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(SystemExit) as stopped:
        latchbench.main()
    assert stopped.value.code == 1
