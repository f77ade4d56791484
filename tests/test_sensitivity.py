# =============================================================================================
# test_sensitivity.py: the study's verdicts against its reference
# =============================================================================================

import json

import pytest

from txdac import sensitivity


def result(folder, bench, setting, figures, corner=None):
    """One finished case as one_case writes it; corner None is a case from before the corner key."""
    reltol, bound, xtrtol = setting
    item = {"bench": bench, "reltol": reltol, "bound_ps": bound * 1e12, "xtrtol": xtrtol, "seconds": 100.0,
            "periods": 10, "points": 1000, "figures": figures}
    if corner:
        item["corner"] = corner
    case = folder / sensitivity.case_name(bench, reltol, bound, xtrtol, corner or sensitivity.TYPICAL)
    case.mkdir(parents=True)
    (case / "result.json").write_text(json.dumps(item))


SFDR = {"sfdr_dbc": 57.0, "analog_mw": 9.5}


def test_inside_and_outside_the_allowance(tmp_path):
    result(tmp_path, "sfdr", sensitivity.REFERENCE, SFDR)
    result(tmp_path, "sfdr", ("1e-3", 100e-12, 7), SFDR | {"sfdr_dbc": 57.15})
    result(tmp_path, "sfdr", ("1e-3", 100e-12, 20), SFDR | {"sfdr_dbc": 56.7})
    verdicts = sensitivity.table(tmp_path)
    assert verdicts[("sfdr", "tt_1v20_27C", "1e-3", 100.0, 7)] is True
    assert verdicts[("sfdr", "tt_1v20_27C", "1e-3", 100.0, 20)] is False


def test_each_corner_against_its_own_reference(tmp_path):
    # at tt the case sits 0.1 dB from tt's reference, and 1 dB from the other corner's
    result(tmp_path, "sfdr", sensitivity.REFERENCE, SFDR)
    result(tmp_path, "sfdr", ("1e-3", 100e-12, 20), SFDR | {"sfdr_dbc": 57.1})
    result(tmp_path, "sfdr", sensitivity.REFERENCE, SFDR | {"sfdr_dbc": 56.0}, "ss_1v14_85C")
    result(tmp_path, "sfdr", ("1e-3", 100e-12, 20), SFDR | {"sfdr_dbc": 56.5}, "ss_1v14_85C")
    verdicts = sensitivity.table(tmp_path)
    assert verdicts[("sfdr", "tt_1v20_27C", "1e-3", 100.0, 20)] is True
    assert verdicts[("sfdr", "ss_1v14_85C", "1e-3", 100.0, 20)] is False


def test_worst_glitch_figure_decides_in_either_order(tmp_path):
    reference = {"energy_pvs": 0.30, "energy_63_64_pvs": 0.40, "energy_191_192_pvs": 0.46,
                 "feedthrough_0_lsb": 0.7, "feedthrough_255_lsb": 0.7}
    result(tmp_path, "glitch", sensitivity.REFERENCE, reference)
    result(tmp_path, "glitch", ("1e-3", 20e-12, 1), reference | {"energy_63_64_pvs": 0.45})
    result(tmp_path, "glitch", ("1e-3", 50e-12, 1), reference | {"energy_191_192_pvs": 0.41})
    verdicts = sensitivity.table(tmp_path)
    assert verdicts[("glitch", "tt_1v20_27C", "1e-3", 20.0, 1)] is False
    assert verdicts[("glitch", "tt_1v20_27C", "1e-3", 50.0, 1)] is False


def test_no_verdict_without_a_reference(tmp_path):
    result(tmp_path, "trim", ("1e-3", 100e-12, 20), {"ifs_ma": 5.9856})
    assert sensitivity.table(tmp_path) == {}


def test_garbled_or_incomplete_result_fails(tmp_path):
    result(tmp_path, "sfdr", sensitivity.REFERENCE, SFDR)
    result(tmp_path, "sfdr", ("1e-3", 100e-12, 20), {"analog_mw": 9.5})
    with pytest.raises(KeyError):
        sensitivity.table(tmp_path)
    case = tmp_path / "broken"
    case.mkdir()
    (case / "result.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        sensitivity.table(tmp_path)
