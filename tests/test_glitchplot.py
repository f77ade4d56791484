# =============================================================================================
# test_glitchplot.py: the 127 to 128 step read from a glitch run's folder
# =============================================================================================

import numpy
import pytest

from txdac import benches, circuit, glitchplot, measure, spice
from txdac.nonlinplot import PlotError

PERIOD = circuit.PERIOD
# tree clock after the pin, and output after the capture edge
TREE = 0.4e-9
SWITCH = 0.1e-9


def triangle(time, at, area, width=20e-12):
    return numpy.clip(1 - numpy.abs(time - at) / (width / 2), 0, None) * 2 * area / width


def write_run(folder, energies):
    """A glitch run's folder with an ideal record and a triangle of the given area, V s, after
    the capture edge of each step into index."""
    run = benches.glitch_run(15)
    codes = measure.glitch_codes()
    full = codes + [codes[-1]] * (run.periods - len(codes))
    capture_delay = PERIOD + PERIOD / 2 + TREE
    time, values = measure.ideal_waveform(full, run.edge(0), capture_delay + SWITCH, run.stop,
                                          start_code=codes[0], step=4e-12)
    for index, area in energies.items():
        values = values + triangle(time, run.edge(index) + capture_delay + 0.3e-9, area)
    phase = numpy.mod(time - circuit.FIRST_EDGE - TREE, PERIOD)
    ck0 = numpy.where(phase < PERIOD / 2, 1.2, 0.0)
    (folder / "main").mkdir(parents=True)
    rows = [f"{t:.6e} {-v / 2:.9e} {t:.6e} {v / 2:.9e} {t:.6e} 0 {t:.6e} {c:g}" for t, v, c in zip(time, values, ck0)]
    (folder / "main" / "wave.txt").write_text("\n".join(rows) + "\n")
    (folder / "header.spice").write_text("* tt_1v20_27C\n.param vdd=1.2\n.param vdd_digital=1.2\n")
    (folder / "cells.spice").write_text(".subckt txdac_array_unary d vbn vcas avss\n.ends\n")
    # the bench's own figures of the same waveform
    columns = {"time": time, "outp": -values / 2, "outn": values / 2, "xdut.ck0": ck0}
    figures = benches.glitch_figures(run, columns, {"name": "tt_1v20_27C", "vdd": 1.2, "params": {"vdd_digital": 1.2}})
    (folder / "command.log").write_text(f"short reading: code 15, 5.9856 mA\ntrim_code = 15\nlatency_ns = 3.6\n"
                                        f"energy_up_pvs = {figures['energy_up_pvs']:.4f}\n"
                                        f"energy_down_pvs = {figures['energy_down_pvs']:.4f}\n")


def test_the_record_holds_two_steps_from_127_to_128():
    assert glitchplot.up_steps() == [9, 11]


@pytest.mark.parametrize("energies", [{9: 0.2e-12, 11: 0.35e-12, 10: 0.5e-12}, {9: 0.35e-12, 11: 0.2e-12}])
def test_the_worse_step_is_read_in_either_order(tmp_path, energies):
    write_run(tmp_path, energies)
    time, values, ideal, energy, figures = glitchplot.read_step(tmp_path)
    assert energy == pytest.approx(0.35e-12, rel=0.02)
    assert figures["trim_code"] == 15
    # the ideal step goes from 127 to 128, a quarter period ahead of the capture edge to a period after
    lsb = measure.LSB_NOMINAL
    assert ideal[0] == pytest.approx(-0.5 * lsb, abs=0.01 * lsb) and ideal[-1] == pytest.approx(0.5 * lsb, abs=0.01 * lsb)
    assert time[0] == pytest.approx(-PERIOD / 4, abs=5e-12) and time[-1] == pytest.approx(PERIOD, abs=5e-12)
    assert numpy.trapezoid(numpy.abs(values - ideal)[time >= 0], time[time >= 0]) == pytest.approx(energy, rel=0.02)


def test_plot_command_checks_the_bench_energy(tmp_path, monkeypatch, capsys):
    run = tmp_path / "tt_1v20_27C"
    write_run(run, {9: 0.2e-12})
    plot = tmp_path / "glitch.png"
    monkeypatch.setattr("sys.argv", ["glitchplot", "--run", str(run), "--plot", str(plot)])
    glitchplot.main()
    assert plot.stat().st_size < 100_000
    assert "at tt_1v20_27C (trim code 15)" in capsys.readouterr().out
    (run / "command.log").write_text("trim_code = 15\nenergy_up_pvs = 0.4000\n")
    with pytest.raises(SystemExit):
        glitchplot.main()


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(PlotError, match="wave.txt"):
        glitchplot.read_step(tmp_path)
    write_run(tmp_path, {9: 0.2e-12})
    (tmp_path / "command.log").write_text("glitch failed\n")
    with pytest.raises(PlotError, match="trim_code"):
        glitchplot.read_step(tmp_path)
    write_run(tmp_path / "cut", {9: 0.2e-12})
    wave = tmp_path / "cut" / "main" / "wave.txt"
    wave.write_text("\n".join(wave.read_text().splitlines()[:4000]) + "\n")
    with pytest.raises((PlotError, measure.MeasureError)):
        glitchplot.read_step(tmp_path / "cut")
    write_run(tmp_path / "garbled", {9: 0.2e-12})
    wave = tmp_path / "garbled" / "main" / "wave.txt"
    wave.write_text(wave.read_text() + "1e-9 0.1\n")
    with pytest.raises(spice.SimulationError):
        glitchplot.read_step(tmp_path / "garbled")
