# =============================================================================================
# test_seltiming.py: clock to sel from OpenSTA reports, and its use in the whole circuit
# =============================================================================================

import json

import pytest

from txdac import circuit, seltiming, spice

# made-up figures, unequal at every corner and on both sides of the derate
ARRIVALS = {"typical": (0.2791, 0.2791), "slow": (0.4394, 0.4614), "fast": (0.1897, 0.1897)}


def report(arrival, start="rising edge-triggered flip-flop clocked by clk", end="sel[10]", kind="max"):
    """One report_checks path as OpenSTA prints it, with the slack sum below the arrival."""
    return f"""Startpoint: _236_ ({start})
Endpoint: {end} (output port clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000 ^ _236_/CLK (sg13g2_dfrbpq_1)
   {arrival:.4f}    {arrival:.4f} ^ sel_buffer[10].buffer/X (sg13g2_buf_2)
             {arrival:.4f}   data arrival time

   2.0000    2.0000   clock clk (rise edge)
             2.0000   data required time
            -{arrival:.4f}   data arrival time
-------------------------------------------------------------
             {2 - arrival:.4f}   slack (MET)
"""


def log(underated, derated):
    return f"report underated\n{report(underated)}\nreport derated\n{report(derated)}\n"


def write_logs(folder, arrivals=ARRIVALS):
    for corner, (underated, derated) in arrivals.items():
        (folder / f"sta_{corner}.log").write_text(log(underated, derated))


# ---------------------------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------------------------

def test_arrival_is_read_and_not_its_slack_copy():
    assert seltiming.arrival(report(0.4394)) == pytest.approx(0.4394, abs=1e-6)


def test_startpoint_kind_on_its_own_line_is_read():
    wrapped = report(1.0808).replace("Startpoint: _236_ (", "Startpoint: decoder.sel[39]$_DFF_PN1_\n            (")
    assert seltiming.arrival(wrapped) == pytest.approx(1.0808, abs=1e-6)
    with pytest.raises(seltiming.TimingError):
        seltiming.arrival(wrapped.replace("flip-flop clocked by clk", "primary input port clocked by clk"))


@pytest.mark.parametrize("changed", [
    {"start": "primary input port clocked by clk"},
    {"end": "din[3]"},
    {"kind": "min"},
])
def test_other_paths_fail(changed):
    with pytest.raises(seltiming.TimingError):
        seltiming.arrival(report(0.4394, **changed))


def test_report_without_arrival_fails():
    text = report(0.4394).replace("data arrival time", "arrival")
    with pytest.raises(seltiming.TimingError):
        seltiming.arrival(text)


def test_each_corner_gets_its_own_figures(tmp_path):
    write_logs(tmp_path)
    figures = seltiming.figures(tmp_path)
    for corner, (underated, derated) in ARRIVALS.items():
        assert figures[corner]["clock_to_sel_ns"] == pytest.approx(derated, abs=1e-6)
        assert figures[corner]["underated_ns"] == pytest.approx(underated, abs=1e-6)
    assert figures["slow"]["derate_late"] == 1.05


def test_swapped_reports_fail(tmp_path):
    # the derated report ahead of the underated one reads as a derate of 1 / 1.05
    write_logs(tmp_path, ARRIVALS | {"slow": (0.4614, 0.4394)})
    with pytest.raises(seltiming.TimingError):
        seltiming.figures(tmp_path)


def test_missing_derate_fails(tmp_path):
    write_logs(tmp_path, ARRIVALS | {"slow": (0.4394, 0.4394)})
    with pytest.raises(seltiming.TimingError):
        seltiming.figures(tmp_path)


def test_missing_or_cut_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "sta_fast.log").unlink()
    with pytest.raises(seltiming.TimingError):
        seltiming.figures(tmp_path)
    write_logs(tmp_path)
    (tmp_path / "sta_typical.log").write_text(log(0.2791, 0.2791).split("report derated")[0])
    with pytest.raises(seltiming.TimingError):
        seltiming.figures(tmp_path)


def test_include_holds_one_param_a_corner(tmp_path):
    write_logs(tmp_path)
    seltiming.write(seltiming.figures(tmp_path), tmp_path, "sg13g2_buf_2", 0.030)
    lines = [line for line in (tmp_path / "sel_launch.sp").read_text().splitlines() if line.startswith(".param")]
    assert lines == [".param clock_to_sel_typical = 0.2791n", ".param clock_to_sel_slow = 0.4614n",
                     ".param clock_to_sel_fast = 0.1897n"]


# ---------------------------------------------------------------------------------------------
# Launch in the whole circuit
# ---------------------------------------------------------------------------------------------

@pytest.fixture
def launch(tmp_path, monkeypatch):
    write_logs(tmp_path)
    seltiming.write(seltiming.figures(tmp_path), tmp_path, "sg13g2_buf_2", 0.030)
    monkeypatch.setattr(circuit, "SEL_LAUNCH", tmp_path / "sel_launch.json")
    return tmp_path / "sel_launch.json"


@pytest.mark.parametrize("process, seconds", [("tt", 0.2791e-9), ("ss", 0.4614e-9), ("ff", 0.1897e-9)])
def test_corner_picks_its_liberty_figure(launch, process, seconds):
    assert circuit.clock_to_sel({"name": "x", "process": process, "vdd": 1.2}) == pytest.approx(seconds, rel=1e-6)


def test_locked_corners_and_a_crossing(launch, monkeypatch):
    corners = spice.corners()
    assert circuit.clock_to_sel(corners["ss_1v14_m40C"]) == pytest.approx(0.4614e-9, rel=1e-6)
    assert circuit.clock_to_sel(corners["ff_1v26_m40C"]) == pytest.approx(0.1897e-9, rel=1e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1v26_m40C")
    for key, value in {"HEADER": "header.spice", "PROCESS": "ss", "TEMP": "-40", "VDD": "1.26"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert circuit.clock_to_sel(circuit.corner_from_environment()) == pytest.approx(0.4614e-9, rel=1e-6)


def test_missing_file_fails(launch):
    launch.unlink()
    with pytest.raises(seltiming.TimingError):
        circuit.clock_to_sel({"process": "tt"})


@pytest.mark.parametrize("text", [
    "{\"corners\": {\"typical\": {\"clock_to_sel_ns\": 0.2791}",
    "{\"corners\": {\"slow\": {\"clock_to_sel_ns\": 0.4614}}}",
    "{\"corners\": {\"typical\": {\"clock_to_sel_ns\": \"0.2791\"}}}",
    "{\"corners\": {\"typical\": {\"clock_to_sel_ns\": 0}}}",
    "",
])
def test_garbled_file_fails(launch, text):
    launch.write_text(text)
    with pytest.raises(seltiming.TimingError):
        circuit.clock_to_sel({"process": "tt"})


def test_unknown_process_fails(launch):
    with pytest.raises(seltiming.TimingError):
        circuit.clock_to_sel({"process": "sf"})


def test_deck_launches_sel_at_the_corner_figure(launch, tmp_path, monkeypatch):
    image = tmp_path / "decoder.image"
    image.write_text("")
    monkeypatch.setattr(circuit, "COSIM", image)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    run = circuit.Run(codes=[0, 255], periods=2)
    text, _, _ = circuit.deck(run, spice.corners()["ss_1v14_85C"], folder)
    assert "+ delay=4.614e-10\n" in text
    assert json.loads(launch.read_text())["corners"]["slow"]["underated_ns"] == pytest.approx(0.4394)
