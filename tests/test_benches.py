# =============================================================================================
# test_benches.py: whole-circuit figures from synthetic waveforms
# =============================================================================================

import numpy
import pytest

from txdac import benches, circuit, measure

PERIOD = circuit.PERIOD
LSB = measure.LSB_NOMINAL
CORNER = {"name": "tt_1v20_27C", "vdd": 1.2, "params": {"vdd_digital": 1.2}}
# tree clock after the pin, and output after the capture edge
TREE = 0.4e-9
SWITCH = 0.1e-9


def triangle(time, at, area, width=20e-12):
    return numpy.clip(1 - numpy.abs(time - at) / (width / 2), 0, None) * 2 * area / width


def glitch_columns(energies, spikes):
    """Ideal glitch run with a triangle of the given area after each capture edge of a step
    into index, energies {index: V s}, and spikes {(index, fraction of a period): V}."""
    run = benches.glitch_run(15)
    codes = measure.glitch_codes()
    full = codes + [codes[-1]] * (run.periods - len(codes))
    capture_delay = PERIOD + PERIOD / 2 + TREE
    time, values = measure.ideal_waveform(full, run.edge(0), capture_delay + SWITCH, run.stop,
                                          start_code=codes[0], step=2e-12)
    for index, area in energies.items():
        values = values + triangle(time, run.edge(index) + capture_delay + 0.3e-9, area)
    for (index, fraction), height in spikes.items():
        values = values + triangle(time, run.edge(index) + capture_delay + fraction * PERIOD, height * 20e-12 / 2)
    phase = numpy.mod(time - circuit.FIRST_EDGE - TREE, PERIOD)
    ck0 = numpy.where(phase < PERIOD / 2, 1.2, 0.0)
    return run, {"time": time, "outp": -values / 2, "outn": values / 2, "xdut.ck0": ck0}


def test_glitch_figures_read_each_pair_and_direction():
    # 127 to 128 up at index 9 and 11, down at 10; 3 to 4 up at 13; 63 to 64 up at 16;
    # 191 to 192 down at 20; 251 to 252 down at 23
    energies = {9: 0.2e-12, 10: 0.5e-12, 13: 0.7e-12, 16: 0.3e-12, 20: 0.6e-12, 23: 0.4e-12}
    run, columns = glitch_columns(energies, {})
    figures = benches.glitch_figures(run, columns, CORNER)
    assert figures["energy_up_pvs"] == pytest.approx(0.2, abs=0.01)
    assert figures["energy_down_pvs"] == pytest.approx(0.5, abs=0.01)
    assert figures["energy_pvs"] == pytest.approx(0.5, abs=0.01)
    assert figures["energy_127_128_pvs"] == pytest.approx(0.5, abs=0.01)
    assert figures["energy_3_4_pvs"] == pytest.approx(0.7, abs=0.01)
    assert figures["energy_63_64_pvs"] == pytest.approx(0.3, abs=0.01)
    assert figures["energy_191_192_pvs"] == pytest.approx(0.6, abs=0.01)
    assert figures["energy_251_252_pvs"] == pytest.approx(0.4, abs=0.01)
    assert figures["carries_pvs"] == pytest.approx(0.7, abs=0.01)
    assert figures["feedthrough_0_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["latency_ns"] == pytest.approx((PERIOD + PERIOD / 2 + TREE + SWITCH) * 1e9, abs=0.01)


def test_carries_figure_takes_the_worst_carry_at_either_end():
    # the worst at the top end (252 to 251), then at the bottom end (3 to 4)
    run, columns = glitch_columns({13: 0.3e-12, 23: 0.8e-12}, {})
    assert benches.glitch_figures(run, columns, CORNER)["carries_pvs"] == pytest.approx(0.8, abs=0.01)
    run, columns = glitch_columns({13: 0.8e-12, 23: 0.3e-12}, {})
    assert benches.glitch_figures(run, columns, CORNER)["carries_pvs"] == pytest.approx(0.8, abs=0.01)


def test_feedthrough_reads_both_clock_edges_of_each_held_code():
    # code 0 is read in period 2 and code 255 in period 6; edges at 0 and half a period
    spikes = {(2, 0.0): 0.3 * LSB, (2, 0.5): -0.6 * LSB, (6, 0.0): -0.8 * LSB, (6, 0.5): 0.2 * LSB}
    run, columns = glitch_columns({}, spikes)
    figures = benches.glitch_figures(run, columns, CORNER)
    assert figures["feedthrough_0_lsb"] == pytest.approx(0.6, abs=0.02)
    assert figures["feedthrough_255_lsb"] == pytest.approx(0.8, abs=0.02)
    assert figures["energy_pvs"] == pytest.approx(0.0, abs=0.01)


def test_glitch_run_cut_short_fails():
    run, columns = glitch_columns({}, {})
    keep = columns["time"] < run.stop - 3 * PERIOD
    with pytest.raises(measure.MeasureError):
        benches.glitch_figures(run, {name: numpy.asarray(value)[keep] for name, value in columns.items()}, CORNER)


# ---------------------------------------------------------------------------------------------
# Headroom and reference copies
# ---------------------------------------------------------------------------------------------

def stack_columns(unit=0.15, cascode=0.13, lsb=(0.13, 0.13), source=0.25, drain=0.50):
    names = circuit.array_probes()
    columns = {names[0]: [unit], names[1]: [cascode], names[2][0]: [lsb[0]], names[2][1]: [lsb[1]]}
    for node, top, _ in circuit.stacks():
        columns[node] = [source]
        columns[top] = [drain]
    return columns


def test_headroom_takes_the_smaller_of_source_and_cascode():
    assert circuit.headroom(stack_columns()) == pytest.approx(0.10)
    assert circuit.headroom(stack_columns(source=0.20)) == pytest.approx(0.05)


def test_headroom_uses_each_binary_cascode_own_vdsat():
    assert circuit.headroom(stack_columns(lsb=(0.13, 0.21))) == pytest.approx(0.04)
    assert circuit.headroom(stack_columns(lsb=(0.22, 0.13))) == pytest.approx(0.03)
    with pytest.raises(KeyError):
        columns = stack_columns()
        del columns[circuit.array_probes()[2][1]]
        circuit.headroom(columns)


def test_stacks_cover_every_cell_once():
    found = circuit.stacks()
    assert len(found) == circuit.CELLS
    assert len({top for _, top, _ in found}) == circuit.CELLS
    assert [vdsat for *_, vdsat in found[-2:]] == circuit.array_probes()[2]


def test_probes_follow_the_array_view(monkeypatch):
    monkeypatch.setattr(circuit, "netlist_text", lambda: "xvbn_xs00_s_avss xs00_s vbn avss avss")
    unit, cascode, binary, sources = circuit.array_probes()
    assert unit == "@n.xdut.xarray.xvbn_xs00_s_avss.nsg13_lv_nmos[vdss]"
    assert sources[0] == "xdut.xarray.xs00_s" and sources[-1] == "xdut.xarray.xs33_s1"
    monkeypatch.setattr(circuit, "netlist_text", lambda: "xu0 s vbn avss avss")
    assert circuit.array_probes()[3][0] == "xdut.xarray.xs00.s"


# ---------------------------------------------------------------------------------------------
# Reference copies
# ---------------------------------------------------------------------------------------------

def test_reference_ratio_of_known_copies_and_its_order():
    columns = {circuit.IREF[0]: [94e-6, 95e-6, 94e-6], circuit.IREF[1]: [376e-6, 370e-6, 380e-6]}
    figures = benches.reference_ratio(columns)
    assert figures["iref_ratio"] == pytest.approx(4.0)
    assert figures["iref_ratio_min"] == pytest.approx(370 / 95)
    assert figures["iref_ratio_max"] == pytest.approx(380 / 94)
    swapped = {circuit.IREF[0]: columns[circuit.IREF[1]], circuit.IREF[1]: columns[circuit.IREF[0]]}
    assert benches.reference_ratio(swapped)["iref_ratio"] == pytest.approx(0.25)


def test_reference_ratio_fails_on_a_dead_or_garbled_copy():
    with pytest.raises(measure.MeasureError):
        benches.reference_ratio({circuit.IREF[0]: [94e-6, 0.0], circuit.IREF[1]: [376e-6, 376e-6]})
    with pytest.raises(measure.MeasureError):
        benches.reference_ratio({circuit.IREF[0]: [94e-6, float("nan")], circuit.IREF[1]: [376e-6, 376e-6]})
    with pytest.raises(KeyError):
        benches.reference_ratio({circuit.IREF[0]: [94e-6]})


# ---------------------------------------------------------------------------------------------
# Mid-scale offset and power by supply
# ---------------------------------------------------------------------------------------------

def test_midscale_offset_is_halfway_between_the_last_127_and_128():
    codes = measure.function_codes()
    levels = numpy.asarray([(code - 127.5) * LSB for code in codes])
    assert benches.midscale_offset(codes, levels) == pytest.approx(0.0, abs=1e-12)
    shifted = levels + 0.3e-3
    assert benches.midscale_offset(codes, shifted) == pytest.approx(0.3e-3)
    # the last 127 counts, not the first
    changed = levels.copy()
    changed[len(codes) - 1] += 2e-3
    assert benches.midscale_offset(codes, changed) == pytest.approx(1e-3)


def test_midscale_offset_needs_both_codes():
    with pytest.raises(measure.MeasureError):
        benches.midscale_offset([0, 255, 127], numpy.zeros(3))


def test_sfdr_figures_split_power_by_supply():
    run = benches.sfdr_run(16)
    record = measure.sine_record()
    time, values = measure.ideal_waveform(record, run.edge(0), 3.7e-9, run.stop, step=5e-12)
    columns = {"time": time, "outp": -values / 2, "outn": values / 2,
               "i(vavdd)": numpy.full(time.size, -7.5e-3), "i(vdvdd)": numpy.full(time.size, -2.0e-3)}
    figures = benches.sfdr_figures(run, columns, CORNER)
    assert figures["avdd_mw"] == pytest.approx(9.0, rel=1e-4)
    assert figures["dvdd_mw"] == pytest.approx(2.4, rel=1e-4)
    assert figures["analog_mw"] == pytest.approx(11.4, rel=1e-4)
    assert figures["sfdr_dbc"] == pytest.approx(58.2, abs=0.1)
