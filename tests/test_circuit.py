# =============================================================================================
# test_circuit.py: the whole-circuit deck's operating-point fallback
# =============================================================================================

import pytest

from txdac import circuit, spice

DECK = f"* deck\n.option klu {circuit.OP_OPTIONS}\n.end\n"


def fake_run(logs, calls):
    """spice.run stand-in that writes each log in turn and fails where it names an error."""
    def run(text, folder, name, minutes=30):
        log = logs[len(calls)]
        calls.append(text)
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise spice.SimulationError(f"{name} failed")
        return log
    return run


def test_source_stepping_failure_runs_again_with_ngspice_order(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(["Warning: source stepping failed\nError: Transient op failed\n", "ok\n"], calls))
    assert circuit.run_deck(DECK, tmp_path, "whole", 1) == "ok\n"
    assert len(calls) == 2
    assert circuit.OP_OPTIONS in calls[0] and circuit.OP_OPTIONS not in calls[1]
    assert ".option klu\n" in calls[1]
    assert "source stepping failed" in (tmp_path / "whole_source_stepping.log").read_text()


def test_other_failure_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(["Error: unknown subckt\n", "ok\n"], calls))
    with pytest.raises(spice.SimulationError):
        circuit.run_deck(DECK, tmp_path, "whole", 1)
    assert len(calls) == 1


def test_second_failure_fails(tmp_path, monkeypatch):
    calls = []
    failed = "Warning: source stepping failed\nError: Transient op failed\n"
    monkeypatch.setattr(spice, "run", fake_run([failed, "Error: Transient op failed\n"], calls))
    with pytest.raises(spice.SimulationError):
        circuit.run_deck(DECK, tmp_path, "whole", 1)
    assert len(calls) == 2


def test_timeout_reads_no_earlier_log(tmp_path, monkeypatch):
    # an earlier run's log in the folder names the source-stepping failure
    (tmp_path / "whole.log").write_text("Warning: source stepping failed\n")
    calls = []

    def timed_out(text, folder, name, minutes=30):
        calls.append(text)
        raise spice.SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    monkeypatch.setattr(spice, "run", timed_out)
    with pytest.raises(spice.SimulationError):
        circuit.run_deck(DECK, tmp_path, "whole", 1)
    assert len(calls) == 1
