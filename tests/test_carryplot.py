# =============================================================================================
# test_carryplot.py: tables of the glitch-against-code plot
# =============================================================================================

import pytest

from txdac import carryplot


def test_model_table_with_header_is_read_by_code(tmp_path):
    path = tmp_path / "carries.txt"
    path.write_text("# Glitch energy\n\n   k      pvs\n   0   0.3700\n   3   0.6190\n 254   0.5000\n")
    assert carryplot.read_table(path) == {0: pytest.approx(0.37), 3: pytest.approx(0.619), 254: pytest.approx(0.5)}


def test_sweep_table_is_read_by_code(tmp_path):
    path = tmp_path / "carries_ss.txt"
    path.write_text("# carry  energy_pvs\n  3  1.0917\n251  0.9904\n")
    rows = carryplot.read_table(path)
    assert rows[3] > rows[251]
    assert rows == {3: pytest.approx(1.0917), 251: pytest.approx(0.9904)}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "  3  0.5\n  3  0.6\n", "  3  fast\n", "255  0.5\n",
                                  "  3  -0.1\n", "  3  0.5  0.6\n", "  3  nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "carries.txt"
    path.write_text(text)
    with pytest.raises(carryplot.PlotError):
        carryplot.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        carryplot.read_table(tmp_path / "none.txt")


def test_corner_and_path_are_split():
    assert carryplot.named_paths(["tt_1v20_27C=a/b.txt"]) == [("tt_1v20_27C", "a/b.txt")]
    with pytest.raises(carryplot.PlotError):
        carryplot.named_paths(["a/b.txt"])


def test_plot_is_written(tmp_path):
    model = tmp_path / "carries.txt"
    model.write_text("".join(f"{k} {0.3 + 0.001 * abs(k - 127)}\n" for k in range(255)))
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("3 0.7\n251 0.65\n")
    out = tmp_path / "plot.png"
    carryplot.plot([("tt", model)], [("tt", sweep)], out)
    assert out.stat().st_size > 1000
