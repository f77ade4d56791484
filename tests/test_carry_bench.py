# =============================================================================================
# test_carry_bench.py: the carry deck's code setting and the glitch split
# =============================================================================================

import re

import numpy
import pytest

from txdac import carrybench, spice

CORNER = spice.corners()["tt_1v20_27C"]
CAPTURE = carrybench.CAPTURES["up"]
UNARY = 94e-6
BIT0 = 23.5e-6
LOAD = 50.0


def ramp(time, start, change, width=20e-12):
    return change * numpy.clip((time - start) / width, 0, 1)


def columns(unary_at, binary_at, binary_tail=0.0):
    """Each side's current of a unary cell stepping onto outp and the binary cells onto outn,
    each a 20 ps ramp, into 50 Ohm loads; a tail holds back part of the binary cells' current
    on outn for 100 ps after their ramp."""
    time = numpy.arange(0, 9.6e-9, 1e-12)
    unary = ramp(time, CAPTURE + unary_at, UNARY)
    binary = ramp(time, CAPTURE + binary_at, BIT0)
    tail = binary_tail * ((time >= CAPTURE + binary_at + 20e-12) & (time < CAPTURE + binary_at + 120e-12))
    data = {"scale": time, "unary_p": unary, "unary_n": UNARY - unary,
            "bit0_p": BIT0 - binary, "bit0_n": binary - tail / 3,
            "bit1_p": 2 * (BIT0 - binary), "bit1_n": 2 * binary - 2 * tail / 3,
            "d_unary": 0.6 + 0 * time, "d_bit0": 0.7 + 0 * time, "d_bit1": 0.68 + ramp(time, CAPTURE, -0.02)}
    data["outp"] = 1.2 - LOAD * (data["unary_p"] + data["bit0_p"] + data["bit1_p"])
    data["outn"] = 1.2 - LOAD * (data["unary_n"] + data["bit0_n"] + data["bit1_n"])
    return data


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("carry", carrybench.CARRIES)
def test_deck_sets_the_carry_once(carry):
    text = carrybench.deck(CORNER, carry)
    assert re.findall(r"(?m)^\.param carry = (\S+)$", text) == [str(carry)]
    assert ".include ../spice/txdac_fsbias.sp" not in text
    assert text.count(".subckt txdac_latch ") == 1 and text.count(".subckt txdac_switch ") == 1
    assert text.splitlines()[0].startswith("carry:")


def test_every_carry_is_an_lsb_to_unary_carry():
    assert all(carry % 4 == 3 for carry in carrybench.CARRIES)


# ---------------------------------------------------------------------------------------------
# Split
# ---------------------------------------------------------------------------------------------

def test_split_reads_the_skew_its_sign_and_the_common_node():
    late = carrybench.split(columns(300e-12, 360e-12), CAPTURE)
    early = carrybench.split(columns(360e-12, 300e-12), CAPTURE)
    assert late["unary_ps"] == pytest.approx(310, abs=1)
    assert late["skew_ps"] == pytest.approx(60, abs=1)
    assert early["skew_ps"] == pytest.approx(-60, abs=1)
    assert late["common_binary_mv"] == pytest.approx(-20, abs=0.1)
    assert late["common_unary_mv"] == pytest.approx(0, abs=0.1)


def test_split_reads_a_late_tail_as_a_positive_lag():
    values = carrybench.split(columns(300e-12, 300e-12, binary_tail=20e-6), CAPTURE)
    assert values["binary_lag_fc"] == pytest.approx(2.0, rel=0.05)
    assert abs(values["unary_lag_fc"]) < 0.2


def test_a_wider_skew_gives_more_energy():
    # the binary cells' 141 uA of differential current into 50 Ohm, 60 ps late: 0.42 pV s
    narrow = carrybench.split(columns(300e-12, 310e-12), CAPTURE)["energy_pvs"]
    wide = carrybench.split(columns(300e-12, 360e-12), CAPTURE)["energy_pvs"]
    assert wide == pytest.approx(0.42, rel=0.05)
    assert narrow < wide / 3


def test_a_garbled_or_short_waveform_fails():
    data = columns(300e-12, 360e-12)
    data["outn"] = data["outn"].copy()
    data["outn"][5000] = numpy.nan
    with pytest.raises(carrybench.CarryBenchError):
        carrybench.split(data, CAPTURE)
    data = columns(300e-12, 360e-12)
    short = {name: values[:7000] for name, values in data.items()}
    with pytest.raises(carrybench.CarryBenchError):
        carrybench.split(short, CAPTURE)
    flat = columns(300e-12, 360e-12)
    for name in ("bit0_p", "bit0_n", "bit1_p", "bit1_n"):
        flat[name] = 0 * flat[name] + BIT0
    with pytest.raises(carrybench.CarryBenchError):
        carrybench.split(flat, CAPTURE)
