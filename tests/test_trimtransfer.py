# =============================================================================================
# test_trimtransfer.py: trim transfer decks and their reading
# =============================================================================================

import numpy
import pytest

from txdac import spice, trimtransfer

CORNER = {"name": "tt_1v20_27C", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vdd_digital": 1.2}}
STEP = 0.013 * 6.0e-3


def write_point(folder, positive, negative):
    """An operating point as wrdata writes it: with no scale, the first vector stands in."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point.txt").write_text(f" {positive:.10e}  {positive:.10e}  {positive:.10e}  {negative:.10e} \n")


def test_point_is_the_differential_current(tmp_path):
    write_point(tmp_path, 6.0667e-3, 3.3e-10)
    assert trimtransfer.read_point(tmp_path / "point.txt") == pytest.approx(6.0667e-3 - 3.3e-10, rel=1e-9)
    write_point(tmp_path, 1.0e-6, 6.0e-3)
    with pytest.raises(trimtransfer.TransferError):
        trimtransfer.read_point(tmp_path / "point.txt")


def test_missing_or_garbled_points_fail(tmp_path):
    with pytest.raises(trimtransfer.TransferError, match="missing"):
        trimtransfer.read_point(tmp_path / "point.txt")
    (tmp_path / "point.txt").write_text(" 6e-3 6e-3 6e-3\n")
    with pytest.raises(spice.SimulationError):
        trimtransfer.read_point(tmp_path / "point.txt")
    (tmp_path / "point.txt").write_text(" 6e-3 6e-3 6e-3 0\n 6e-3 6e-3 6e-3 0\n")
    with pytest.raises(trimtransfer.TransferError, match="one operating point"):
        trimtransfer.read_point(tmp_path / "point.txt")
    (tmp_path / "point.txt").write_text(" nan nan nan 0\n")
    with pytest.raises(trimtransfer.TransferError):
        trimtransfer.read_point(tmp_path / "point.txt")


def test_corner_of_known_currents_and_its_figures(tmp_path):
    # nominal 6.0 mA at code 16 and 1.3 % of it a code
    for code in range(32):
        write_point(tmp_path / f"code{code}", 6.0e-3 + (code - 16) * STEP, 1e-10)
    currents = trimtransfer.read_corner(tmp_path)
    assert currents[0] == pytest.approx(6.0e-3 - 16 * STEP, rel=1e-6)
    found = trimtransfer.figures(currents)
    assert found["code16_ma"] == pytest.approx(6.0, rel=1e-6)
    assert found["low_pct"] == pytest.approx(-20.8, abs=1e-4)
    assert found["high_pct"] == pytest.approx(19.5, abs=1e-4)
    assert found["step_min_pct"] == pytest.approx(1.3, abs=1e-4)
    (tmp_path / "code31" / "point.txt").unlink()
    with pytest.raises(trimtransfer.TransferError, match="code31"):
        trimtransfer.read_corner(tmp_path)


def test_figures_give_the_least_and_largest_step():
    currents = 6.0e-3 + (numpy.arange(32) - 16) * STEP
    currents[20:] += 0.5 * STEP
    found = trimtransfer.figures(currents)
    assert found["step_min_pct"] == pytest.approx(1.3, abs=1e-4)
    assert found["step_max_pct"] == pytest.approx(1.95, abs=1e-4)
    with pytest.raises(trimtransfer.TransferError):
        trimtransfer.figures(currents[:31])


def test_deck_sets_the_trim_bits_and_forces_both_pins():
    # code 21 is 10101: trim4, trim2 and trim0 high
    text = trimtransfer.deck(21, CORNER)
    assert "vtrim4 trim4 0 1.2" in text and "vtrim3 trim3 0 0\n" in text
    assert "vtrim2 trim2 0 1.2" in text and "vtrim1 trim1 0 0\n" in text and "vtrim0 trim0 0 1.2" in text
    assert "xfsbias vref trim4 trim3 trim2 trim1 trim0 " in text
    assert "vforcep forcep 0 1.05" in text and "vforcen forcen 0 1.05" in text
    assert text.count(" dvdd 0 outp outn 0 txdac_switch") == 65
    assert ".subckt txdac_analog" not in text
