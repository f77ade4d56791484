# =============================================================================================
# test_insertion.py: clock tree insertion delay and the latch row's capture latency
# =============================================================================================

import pytest

from txdac import insertion

LOG = """No. of Data Rows : 3350
supply              =  1.140000e+00
skew_ps = 0.272
insertion_ps = 507.611
edge_ps = 50.01
power_uw = 579.714
"""


def test_insertion_is_read():
    assert insertion.insertion_ps(LOG) == pytest.approx(507.611)


@pytest.mark.parametrize("log", [
    LOG.replace("insertion_ps = 507.611\n", ""),
    LOG.replace("507.611", "5o7.611"),
    LOG + "insertion_ps = 271.438\n",
    LOG.replace("507.611", "-1"),
])
def test_missing_or_garbled_insertion_fails(log):
    with pytest.raises(insertion.InsertionError):
        insertion.insertion_ps(log)


@pytest.mark.parametrize("hot, cold", [(507.6, 493.2), (493.2, 507.6)])
def test_setup_takes_the_earlier_slow_edge_and_hold_the_latest(hot, cold):
    setup, hold = insertion.latencies({"ss_1v14_85C": hot, "ss_1v14_m40C": cold, "ff_1v26_m40C": 271.4})
    assert setup == pytest.approx(0.4932)
    assert hold == pytest.approx(0.5076)


def test_fast_corner_is_left_out_of_setup_and_counted_for_hold():
    setup, hold = insertion.latencies({"ss_1v14_85C": 400.0, "ss_1v14_m40C": 450.0, "ff_1v26_m40C": 600.0})
    assert setup == pytest.approx(0.400)
    assert hold == pytest.approx(0.600)


def test_missing_corner_fails():
    with pytest.raises(insertion.InsertionError, match="ff_1v26_m40C"):
        insertion.latencies({"ss_1v14_85C": 507.6, "ss_1v14_m40C": 493.2})


def test_written_tcl_holds_both_latencies(tmp_path):
    insertion.write({"ss_1v14_85C": 507.6, "ss_1v14_m40C": 493.2, "ff_1v26_m40C": 271.4}, tmp_path)
    lines = (tmp_path / "insertion.tcl").read_text().splitlines()
    assert "set latch_latency_setup 0.4932" in lines
    assert "set latch_latency_hold  0.5076" in lines
