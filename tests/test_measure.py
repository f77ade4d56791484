# =============================================================================================
# test_measure.py: known answers for the bench measurements
# =============================================================================================

import math

import numpy
import pytest

from txdac import measure

PERIOD = measure.PERIOD
FIRST = 1.0e-9
DELAY = 3.7e-9
LSB = measure.LSB_NOMINAL


def record_waveform(periods=140, delay=DELAY, start_code=128):
    codes = measure.sine_record()
    stop = FIRST + delay + periods * PERIOD
    time, values = measure.ideal_waveform(codes, FIRST, delay, stop, start_code=start_code)
    return codes, time, values, stop


# ---------------------------------------------------------------------------------------------
# SFDR
# ---------------------------------------------------------------------------------------------

def test_ideal_record_with_latency_gives_quantisation_ceiling():
    codes, time, values, stop = record_waveform()
    assert measure.sfdr(time, values, stop - 128 * PERIOD) == pytest.approx(58.2, abs=0.05)


def test_sampled_record_gives_57_4():
    spectrum = numpy.abs(numpy.fft.rfft(measure.sine_record()))[1:65] ** 2
    assert 10 * math.log10(spectrum[12] / numpy.delete(spectrum, 12).max()) == pytest.approx(57.4, abs=0.05)


def test_midscale_lead_in_inside_window_reads_about_34():
    codes, time, values, stop = record_waveform()
    # window placed as if the latency were absent: 1.5 periods of the mid-scale lead-in fall in
    figure = measure.sfdr(time, values, FIRST + DELAY - 1.5 * PERIOD)
    assert 32 < figure < 37


def test_second_harmonic_is_read_at_its_size():
    time = numpy.linspace(0, 256e-9, 256 * 64 + 1)
    tone = numpy.sin(2 * math.pi * 13 * time / 256e-9) + 0.01 * numpy.sin(2 * math.pi * 26 * time / 256e-9)
    assert measure.sfdr(time, tone, 0.0) == pytest.approx(40.0, abs=0.1)
    # a spur at half the level reads 6 dB better; a factor of 2 must show
    tone = numpy.sin(2 * math.pi * 13 * time / 256e-9) + 0.005 * numpy.sin(2 * math.pi * 26 * time / 256e-9)
    assert measure.sfdr(time, tone, 0.0) == pytest.approx(46.0, abs=0.1)


def test_cut_waveform_fails():
    codes, time, values, stop = record_waveform()
    keep = time < stop - 10 * PERIOD
    with pytest.raises(measure.MeasureError):
        measure.sfdr(time[keep], values[keep], stop - 128 * PERIOD)


def test_garbled_waveform_fails():
    codes, time, values, stop = record_waveform()
    values = values.copy()
    values[100] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.sfdr(time, values, stop - 128 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.sfdr([], [], 0.0)


# ---------------------------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------------------------

def test_latency_of_ideal_record():
    codes, time, values, stop = record_waveform()
    assert measure.latency(time, values, codes, FIRST) == pytest.approx(DELAY, abs=2e-12)


def test_latency_of_falling_step_and_blip():
    codes = [255, 0, 0, 0]
    time, values = measure.ideal_waveform(codes, FIRST, 2.5e-9, 12e-9, start_code=255)
    # a blip toward the new code just after the step's edge is not the crossing
    blip = (time > FIRST + PERIOD + 0.2e-9) & (time < FIRST + PERIOD + 0.3e-9)
    values = numpy.where(blip, 0.0, values)
    assert measure.latency(time, values, codes, FIRST) == pytest.approx(2.5e-9, abs=2e-12)


def test_latency_needs_a_step_and_a_crossing():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.latency(time, numpy.zeros_like(time), [128, 129, 128], FIRST)
    with pytest.raises(measure.MeasureError):
        measure.latency(time, numpy.full_like(time, -0.3), [0, 255], FIRST)


# ---------------------------------------------------------------------------------------------
# Code error
# ---------------------------------------------------------------------------------------------

def test_code_error_of_a_straight_line_is_zero():
    codes = measure.function_codes()
    levels = [(code - 127.5) * LSB for code in codes]
    assert measure.code_error(codes, levels) == pytest.approx(0.0, abs=1e-9)


def test_code_error_reads_a_bow_in_lsb():
    codes = measure.function_codes()
    levels = [(code - 127.5) * LSB + 0.3 * LSB * math.sin(math.pi * code / 255) for code in codes]
    assert measure.code_error(codes, levels) == pytest.approx(0.3, abs=0.01)


def test_code_error_fails_on_inverted_output_and_missing_levels():
    codes = measure.function_codes()
    with pytest.raises(measure.MeasureError):
        measure.code_error(codes, [-(code - 127.5) * LSB for code in codes])
    with pytest.raises(measure.MeasureError):
        measure.code_error(codes, [0.0] * (len(codes) - 1))
    with pytest.raises(measure.MeasureError):
        measure.code_error([1, 2, 3], [0.0, 1.0, 2.0])


def test_settled_level_outside_the_run_fails():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.settled_levels_at(time, time, [11e-9])


# ---------------------------------------------------------------------------------------------
# Glitch energy
# ---------------------------------------------------------------------------------------------

def glitch(area_vs, width=20e-12, step=LSB, sign=1):
    """A clean step at 1 ns after the capture edge with a triangular glitch of the given area."""
    time = numpy.linspace(0, 4e-9, 40001)
    values = numpy.where(time >= 1e-9, step, 0.0)
    peak = 2 * area_vs / width
    triangle = numpy.clip(1 - numpy.abs(time - 1.5e-9) / (width / 2), 0, None) * peak * sign
    return time, values + triangle


def test_glitch_energy_of_known_triangle():
    time, values = glitch(0.5e-12)
    assert measure.glitch_energy(time, values, [0.5e-9], [0.0], [LSB]) == pytest.approx(0.5e-12, rel=0.02)


def test_glitch_energy_counts_both_signs():
    time, values = glitch(0.5e-12, sign=-1)
    assert measure.glitch_energy(time, values, [0.5e-9], [0.0], [LSB]) == pytest.approx(0.5e-12, rel=0.02)


def test_glitch_energy_picks_the_worse_in_both_orders():
    small_time, small = glitch(0.2e-12)
    large_time, large = glitch(0.6e-12)
    time = numpy.concatenate([small_time, large_time[1:] + 4e-9])
    values = numpy.concatenate([small, large[1:] - LSB])
    captures = [0.5e-9, 4.5e-9]
    first = measure.glitch_energy(time, values, captures, [0.0, -LSB], [LSB, 0.0])
    second = measure.glitch_energy(time, values, captures[::-1], [-LSB, 0.0], [0.0, LSB])
    assert first == pytest.approx(0.6e-12, rel=0.02)
    assert second == pytest.approx(0.6e-12, rel=0.02)


def test_glitch_window_past_the_run_fails():
    time, values = glitch(0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.glitch_energy(time, values, [3.5e-9], [0.0], [LSB])


def test_glitch_codes_hold_the_ends_then_step_each_carry():
    codes, steps = measure.glitch_steps()
    assert codes[:8] == [0] * 4 + [255] * 4
    assert codes[8:12] == [127, 128, 127, 128]
    assert codes[12:] == [3, 4, 3, 63, 64, 63, 191, 192, 191, 251, 252, 251]
    assert codes == measure.glitch_codes()
    assert steps[127] == ([9, 11], [10])
    assert steps[3] == ([13], [14]) and steps[251] == ([22], [23])


def test_glitch_steps_cover_every_carry_both_ways():
    codes, steps = measure.glitch_steps()
    assert set(steps) == set(measure.GLITCH_CARRIES) | set(measure.ROW_CARRIES)
    for carry, (ups, downs) in steps.items():
        assert ups and downs
        assert all((codes[index - 1], codes[index]) == (carry, carry + 1) for index in ups)
        assert all((codes[index - 1], codes[index]) == (carry + 1, carry) for index in downs)
    # both ends of the code range are among the carries
    assert min(measure.GLITCH_CARRIES) == 3 and max(measure.GLITCH_CARRIES) == 251


def test_glitch_carries_must_be_lsb_to_unary_carries(monkeypatch):
    for wrong in ([3, 64, 127], [3, 127, 255], [3, "63", 127]):
        monkeypatch.setattr(measure, "GLITCH_CARRIES", wrong)
        with pytest.raises(measure.MeasureError):
            measure.glitch_steps()


def test_worst_carry_picks_the_larger_in_both_orders():
    assert measure.worst_carry({3: 0.9, 63: 0.4}, [3, 63]) == 0.9
    assert measure.worst_carry({3: 0.4, 63: 0.9}, [3, 63]) == 0.9
    # a carry outside the set is not counted
    assert measure.worst_carry({3: 0.4, 63: 0.5, 127: 2.0}, [3, 63]) == 0.5


def test_worst_carry_fails_on_a_missing_or_garbled_energy():
    with pytest.raises(measure.MeasureError):
        measure.worst_carry({3: 0.4}, [3, 251])
    with pytest.raises(measure.MeasureError):
        measure.worst_carry({3: 0.4, 251: math.nan}, [3, 251])
    with pytest.raises(measure.MeasureError):
        measure.worst_carry({}, [])


# ---------------------------------------------------------------------------------------------
# Clock feedthrough
# ---------------------------------------------------------------------------------------------

def held(spikes, level=-0.3, width=40e-12):
    """A level held over 3 ns with triangular spikes, each (time, height)."""
    time = numpy.linspace(0, 3e-9, 3001)
    values = numpy.full_like(time, level)
    for at, height in spikes:
        values += numpy.clip(1 - numpy.abs(time - at) / (width / 2), 0, None) * height
    return time, values


def test_feedthrough_reads_level_and_peak():
    time, values = held([(1.0e-9, 0.5 * LSB)])
    level, peak = measure.feedthrough(time, values, 0.5e-9)
    assert level == pytest.approx(-0.3, abs=1e-9)
    assert peak == pytest.approx(0.5 * LSB, rel=0.01)
    # twice the spike reads twice the peak
    time, values = held([(1.0e-9, 1.0 * LSB)])
    assert measure.feedthrough(time, values, 0.5e-9)[1] == pytest.approx(1.0 * LSB, rel=0.01)


def test_feedthrough_takes_the_larger_excursion_in_both_orders():
    time, values = held([(1.0e-9, 0.3 * LSB), (2.0e-9, -0.7 * LSB)])
    assert measure.feedthrough(time, values, 0.5e-9)[1] == pytest.approx(0.7 * LSB, rel=0.01)
    time, values = held([(1.0e-9, -0.7 * LSB), (2.0e-9, 0.3 * LSB)])
    assert measure.feedthrough(time, values, 0.5e-9)[1] == pytest.approx(0.7 * LSB, rel=0.01)


def test_feedthrough_sees_only_its_own_period():
    time, values = held([(0.2e-9, 2.0 * LSB), (1.5e-9, 0.4 * LSB)])
    assert measure.feedthrough(time, values, 0.5e-9)[1] == pytest.approx(0.4 * LSB, rel=0.01)


def test_feedthrough_window_past_the_run_or_garbled_fails():
    time, values = held([(1.0e-9, 0.5 * LSB)])
    with pytest.raises(measure.MeasureError):
        measure.feedthrough(time, values, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.feedthrough(time[::400], values[::400], 0.5e-9)
    values = values.copy()
    values[1200] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.feedthrough(time, values, 0.5e-9)


# ---------------------------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------------------------

def test_settle_time_of_exponential():
    time = numpy.linspace(0, 10e-6, 10001)
    values = 94e-6 * (1 - numpy.exp(-time / 1e-6))
    assert measure.settle_time(time, values, 94e-6) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def test_waveform_that_never_rises_fails():
    time = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, numpy.zeros_like(time), 94e-6)


def test_waveform_pinned_high_fails():
    time = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, numpy.full_like(time, 2 * 94e-6), 94e-6)


# ---------------------------------------------------------------------------------------------
# Settling of an output step
# ---------------------------------------------------------------------------------------------

def exponential_step(low, high, tau, start=0.3e-9, stop=6.4e-9, spikes=0.0):
    """A step at start, then held; spikes adds a feedthrough spike at every 1 ns clock edge."""
    time = numpy.linspace(0, stop, 64001)
    values = low + (high - low) * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / tau))
    phase = numpy.mod(time - 0.1e-9, 1e-9)
    values += spikes * numpy.clip(1 - numpy.abs(phase - 0.5e-9) / 20e-12, 0, None)
    return time, values


def test_step_settling_of_exponential_full_scale():
    # midpoint at tau ln 2, within 0.5 LSB of 255 LSB at tau ln 510
    tau = 50e-12
    low, high = -127.5 * LSB, 127.5 * LSB
    time, values = exponential_step(low, high, tau)
    expected = tau * (math.log(510) - math.log(2))
    assert measure.step_settling(time, values, 0.2e-9, low, high, LSB) == pytest.approx(expected, rel=0.01)
    # twice the time constant reads twice the time
    time, values = exponential_step(low, high, 2 * tau)
    assert measure.step_settling(time, values, 0.2e-9, low, high, LSB) == pytest.approx(2 * expected, rel=0.01)


def test_step_settling_reads_a_falling_step_alike():
    tau = 50e-12
    time, values = exponential_step(127.5 * LSB, -127.5 * LSB, tau)
    expected = tau * (math.log(510) - math.log(2))
    assert measure.step_settling(time, values, 0.2e-9, 127.5 * LSB, -127.5 * LSB, LSB) == pytest.approx(expected, rel=0.01)


def test_step_settling_leaves_out_clock_feedthrough():
    # a 2 LSB spike at every clock edge repeats two periods on, so it cancels
    tau = 50e-12
    low, high = -127.5 * LSB, 127.5 * LSB
    time, values = exponential_step(low, high, tau, spikes=2 * LSB)
    expected = tau * (math.log(510) - math.log(2))
    assert measure.step_settling(time, values, 0.2e-9, low, high, LSB) == pytest.approx(expected, rel=0.01)


def test_step_settling_counts_a_late_excursion():
    tau = 50e-12
    low, high = -127.5 * LSB, 127.5 * LSB
    time, values = exponential_step(low, high, tau)
    # a 2 LSB bump at 0.9 ns, in this period alone, ends the settling only after it
    values = values + 2 * LSB * numpy.clip(1 - numpy.abs(time - 0.9e-9) / 20e-12, 0, None)
    settled = measure.step_settling(time, values, 0.2e-9, low, high, LSB)
    crossing = 0.3e-9 + tau * math.log(2)
    assert settled == pytest.approx(0.9e-9 + 15e-12 - crossing, abs=2e-12)


def test_step_settling_fails_unsettled_missing_or_garbled():
    low, high = -127.5 * LSB, 127.5 * LSB
    time, values = exponential_step(low, high, 400e-12)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, values, 0.2e-9, low, high, LSB)
    time, values = exponential_step(low, high, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, values, 2.5e-9, low, high, LSB)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, numpy.full_like(time, low), 0.2e-9, low, high, LSB)
    values = values.copy()
    values[5000] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.step_settling(time, values, 0.2e-9, low, high, LSB)
