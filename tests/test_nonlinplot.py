# =============================================================================================
# test_nonlinplot.py: worst sample and its INL and DNL from run folders
# =============================================================================================

import numpy
import pytest

from txdac import circuit, nonlinplot, spice

UNIT = 6.0e-3 / 255


def ideal_cells():
    currents = numpy.full(65, 4 * UNIT)
    currents[63], currents[64] = UNIT, 2 * UNIT
    return currents


def first_unary():
    """Cell of the first unary slot, switched on from code 4."""
    return circuit.select_bits(4).index(1)


def write_sample(runs, number, cells, inl=None, dnl=None):
    """A sample folder as signoff leaves it: cells.txt at avdd - 300 mV and at avdd."""
    folder = runs / f"tt_1v20_27C_sample_{number}"
    folder.mkdir(parents=True)
    rows = [" ".join(f"{volts:.4f} {current:.10e}" for current in cells) for volts in (0.9, 1.2)]
    (folder / "cells.txt").write_text("\n".join(rows) + "\n")
    (folder / "header.spice").write_text(f"* tt_1v20_27C sample {number}\n.option seed={number}\n.param vdd=1.2\n"
                                         ".param vdd_digital=1.2\n")
    (folder / "cells.spice").write_text(".subckt txdac_array\nxvbn_xs00_s_avss a b c d sg13_lv_nmos\n.ends\n")
    if inl is not None:
        (folder / "command.log").write_text(f"unit_sigma_pct = 0.5\ninl_lsb = {inl:.4f}\ndnl_lsb = {dnl:.4f}\n")
    return folder


def test_profile_of_one_large_cell():
    # the first unary cell carries 0.2 LSB more: the step into code 4 is 1.2 LSB
    cells = ideal_cells()
    cells[first_unary()] += 0.2 * UNIT
    from txdac import linearity

    inl, dnl = nonlinplot.profile(linearity.transfer(cells, cells, 1.2))
    assert dnl[3] == pytest.approx(0.2, abs=0.005)
    assert dnl[4] == pytest.approx(0.0, abs=0.005)
    assert inl[3] == pytest.approx(-0.2 * 3 / 255, abs=0.005)
    assert inl[4] == pytest.approx(0.2 * (1 - 4 / 255), abs=0.005)
    assert inl[0] == pytest.approx(0.0) and inl[255] == pytest.approx(0.0)


@pytest.mark.parametrize("larger", [1, 2])
def test_worst_sample_is_the_largest_inl_magnitude(tmp_path, larger):
    # one sample 0.2 LSB high on its first cell, the other 0.3 LSB low, in both orders
    for number in (1, 2):
        cells = ideal_cells()
        cells[first_unary()] += (-0.3 if number == larger else 0.2) * UNIT
        write_sample(tmp_path, number, cells)
    number, folder, inl, dnl, count = nonlinplot.worst(tmp_path)
    assert number == larger and count == 2
    assert numpy.max(numpy.abs(inl)) == pytest.approx(0.3 * (1 - 4 / 255), abs=0.005)
    assert inl[4] < 0


def test_run_folder_readers(tmp_path):
    folder = write_sample(tmp_path, 3, ideal_cells(), inl=0.25, dnl=0.1)
    assert nonlinplot.parameters(folder) == {"vdd": 1.2, "vdd_digital": 1.2}
    assert nonlinplot.printed(folder)["inl_lsb"] == 0.25
    assert nonlinplot.view(folder) == "extracted array"
    (folder / "cells.spice").write_text(".subckt txdac_array\nxs00 d vbn vcas avss txdac_array_unary\n.ends\n")
    assert nonlinplot.view(folder) == "schematic array"


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(nonlinplot.PlotError):
        nonlinplot.worst(tmp_path)
    with pytest.raises(nonlinplot.PlotError):
        nonlinplot.worst(tmp_path / "absent")
    folder = write_sample(tmp_path, 1, ideal_cells())
    write_sample(tmp_path, 2, ideal_cells())
    (folder / "cells.txt").unlink()
    with pytest.raises(nonlinplot.PlotError):
        nonlinplot.worst(tmp_path)
    write_sample(tmp_path, 4, ideal_cells())
    (folder / "cells.txt").write_text("0.9 1e-4 0.9\n")
    with pytest.raises(spice.SimulationError):
        nonlinplot.worst(tmp_path)
    (tmp_path / "tt_1v20_27C_sample_2" / "header.spice").write_text("* no parameters\n")
    (folder / "cells.txt").write_text((tmp_path / "tt_1v20_27C_sample_4" / "cells.txt").read_text())
    with pytest.raises(nonlinplot.PlotError, match="vdd"):
        nonlinplot.worst(tmp_path)


def test_plot_command_checks_the_bench_figures(tmp_path, monkeypatch, capsys):
    cells = ideal_cells()
    cells[first_unary()] += 0.2 * UNIT
    write_sample(tmp_path, 1, cells, inl=0.1969, dnl=0.2)
    plot = tmp_path / "inl_dnl.png"
    monkeypatch.setattr("sys.argv", ["nonlinplot", "--runs", str(tmp_path), "--plot", str(plot)])
    nonlinplot.main()
    assert plot.stat().st_size < 100_000
    assert "sample 1, the largest |INL| of 1" in capsys.readouterr().out
    (tmp_path / "tt_1v20_27C_sample_1" / "command.log").write_text("inl_lsb = 0.3938\ndnl_lsb = 0.2\n")
    with pytest.raises(SystemExit):
        nonlinplot.main()
