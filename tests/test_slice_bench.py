# =============================================================================================
# test_slice_bench.py: the slice deck's levels, sel setting and figures
# =============================================================================================

import re

import pytest

from txdac import slicebench, spice

CORNER = spice.corners()["tt_1v20_27C"]
LOG = """feedthrough_uv = 13.56
common_dip_mv = 38.3
outp_v = 0.8999
outn_v = 1.19995
"""


def param(text, name):
    found = re.findall(rf"(?m)^\.param {name} = (\S+)$", text)
    assert len(found) == 1
    return found[0]


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("code, held, step", [(0, 1, 0), (255, 0, 1), (127, 1, 1)])
def test_deck_sets_the_levels_and_sel_once(code, held, step):
    text = slicebench.deck(CORNER, code, held, step)
    assert (param(text, "code"), param(text, "held"), param(text, "step")) == (str(code), str(held), str(step))
    assert ".include ../spice/txdac_fsbias.sp" not in text
    assert text.count(".subckt txdac_latch ") == 1 and text.count(".subckt txdac_fsbias ") == 1
    assert text.splitlines()[0].startswith("slice:")


def test_every_case_is_run_once():
    assert len(set(slicebench.CASES)) == len(slicebench.CASES) == 12
    assert {code for code, _, _ in slicebench.CASES} == {0, 127, 255}


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------

def test_figures_read_each_value():
    values = slicebench.figures(LOG)
    assert values["feedthrough_uv"] == pytest.approx(13.56)
    assert values["common_dip_mv"] == pytest.approx(38.3)
    assert values["outp_v"] < values["outn_v"]


@pytest.mark.parametrize("log", [LOG.replace("feedthrough_uv = 13.56\n", ""),
                                 LOG + "feedthrough_uv = 14.0\n",
                                 LOG.replace("38.3", "nan"),
                                 LOG.replace("0.8999", "0.89.99")])
def test_a_missing_repeated_or_garbled_figure_fails(log):
    with pytest.raises(slicebench.SliceBenchError):
        slicebench.figures(log)
