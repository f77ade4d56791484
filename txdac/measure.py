# =============================================================================================
# measure.py: figures of the whole-circuit benches
# =============================================================================================

import math

import numpy

PERIOD = 2.0e-9
# differential output step of one code: 2 x 23.53 uA x 50 ohm
LSB_NOMINAL = 2 * 6.0e-3 / 255 * 50.0
MIDSCALE = 127.5
POINTS_PER_PERIOD = 32


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------------------------

def sine_record(length=128, cycles=13):
    """Coherent full-scale sine: code(n) = round(127.5 + 127.5 sin(2 pi cycles n / length))."""
    return [int(math.floor(127.5 + 127.5 * math.sin(2 * math.pi * cycles * n / length) + 0.5)) for n in range(length)]


def function_codes():
    return [0, 255, 1, 2, 3] + list(range(4, 253, 4)) + [127, 128, 127]


# Lower code of each LSB-to-unary carry (4k - 1 to 4k) whose worst energy is glitch.carries_pvs;
# the set spans the code range with both ends. 127 to 128 runs first, up twice and down once,
# and 63 to 64 and 191 to 192 have rows of their own.
GLITCH_CARRIES = [3, 63, 127, 191, 251]
MIDSCALE_CARRY = 127
ROW_CARRIES = [63, 191]
HELD_CODES = [0, 255]
HOLD_PERIODS = 4


def glitch_carries():
    """Every carry of the glitch run, mid-scale first, each checked to be an LSB-to-unary carry."""
    carries = [MIDSCALE_CARRY] + [carry for carry in dict.fromkeys(GLITCH_CARRIES + ROW_CARRIES) if carry != MIDSCALE_CARRY]
    for carry in carries:
        if not (isinstance(carry, int) and 0 < carry < 255 and carry % 4 == 3):
            raise MeasureError(f"{carry!r} is not the lower code of an LSB-to-unary carry")
    return carries


def glitch_steps():
    """Codes of the glitch run and, for each carry, the indices of its up and down steps.

    Codes 0 and 255 are held first. The mid-scale carry is stepped low, high, low, high and every
    other carry low, high, low, which gives each direction once at one period a carry.
    """
    codes = [code for code in HELD_CODES for _ in range(HOLD_PERIODS)]
    steps = {}
    for carry in glitch_carries():
        pattern = [carry, carry + 1] * 2 if carry == MIDSCALE_CARRY else [carry, carry + 1, carry]
        first = len(codes)
        codes += pattern
        indices = range(first + 1, len(codes))
        steps[carry] = ([index for index in indices if codes[index] > codes[index - 1]],
                        [index for index in indices if codes[index] < codes[index - 1]])
    return codes, steps


def glitch_codes():
    """Codes 0 and 255 held, then the carries: 0 0 0 0 255 255 255 255 127 128 127 128 3 4 3 ..."""
    return glitch_steps()[0]


def worst_carry(energies, carries=None):
    """The largest of the energies, by carry, over every carry of GLITCH_CARRIES."""
    carries = GLITCH_CARRIES if carries is None else carries
    missing = [carry for carry in carries if carry not in energies]
    if missing or not carries:
        raise MeasureError(f"no glitch energy for the carries {missing}" if missing else "no carries are given")
    values = [energies[carry] for carry in carries]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError("a carry's glitch energy is not a number of zero or more")
    return max(values)


def _waveform(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != values.size:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the waveform's time runs backwards")
    return time, values


def _sample(time, values, at):
    at = numpy.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(f"a sample at {at.max() * 1e9:.3f} ns lies outside the run (0 to {time[-1] * 1e9:.3f} ns)")
    return numpy.interp(at, time, values)


# ---------------------------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------------------------

def latency(time, values, codes, first_edge, period=PERIOD, lsb=LSB_NOMINAL, least_step=16):
    """Delay from the clock edge that registers a code to the output's midpoint crossing for it.

    The first step of at least least_step codes is taken. Its midpoint is the nominal
    differential level halfway between the two codes. The output must first be seen within a
    quarter step of the earlier code after the step's edge, so a late earlier code or a blip
    is not taken for it.
    """
    time, values = _waveform(time, values)
    for index in range(1, len(codes)):
        step = codes[index] - codes[index - 1]
        if abs(step) >= least_step:
            break
    else:
        raise MeasureError(f"the codes hold no step of {least_step} codes or more")
    edge = first_edge + index * period
    start = numpy.searchsorted(time, edge)
    if start >= time.size:
        raise MeasureError("the run ends before the latency step is launched")
    target = (0.5 * (codes[index] + codes[index - 1]) - MIDSCALE) * lsb
    side = numpy.sign(values[start:] - target) * math.copysign(1, step)
    earlier = (codes[index - 1] - MIDSCALE) * lsb
    before = numpy.nonzero(numpy.abs(values[start:] - earlier) < 0.25 * abs(step) * lsb)[0]
    if before.size == 0:
        raise MeasureError("the output never settles near the earlier code of the latency step")
    after = numpy.nonzero(side[before[0]:] > 0)[0]
    if after.size == 0:
        raise MeasureError("the output never crosses the midpoint of the latency step")
    k = start + before[0] + after[0]
    t0, t1, v0, v1 = time[k - 1], time[k], values[k - 1], values[k]
    at = t0 + (target - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return at - edge


# ---------------------------------------------------------------------------------------------
# SFDR
# ---------------------------------------------------------------------------------------------

def sfdr(time, values, start, periods=128, carrier=13, period=PERIOD, points=POINTS_PER_PERIOD):
    """SFDR in dBc of the window of `periods` periods from `start`, resampled at `points` per period.

    No window function; carrier in bin `carrier`, spurs from bin 1 to bin periods / 2.
    """
    time, values = _waveform(time, values)
    end = start + periods * period
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window ends at {end * 1e9:.3f} ns, after the run's end at {time[-1] * 1e9:.3f} ns")
    if start < time[0]:
        raise MeasureError("the window starts before the run")
    at = start + (numpy.arange(periods * points) + 0.5) * period / points
    spectrum = numpy.abs(numpy.fft.rfft(_sample(time, values, at)))
    power = spectrum[1:periods // 2 + 1] ** 2
    signal = power[carrier - 1]
    spurs = numpy.delete(power, carrier - 1)
    if signal <= 0 or spurs.max() <= 0:
        raise MeasureError("the spectrum has no carrier or no spur")
    return 10 * math.log10(signal / spurs.max())


def spectrum_dbc(time, values, start, periods=128, carrier=13, period=PERIOD, points=POINTS_PER_PERIOD):
    """Bins 1 to periods / 2 in dB against the carrier, for the plot."""
    time, values = _waveform(time, values)
    at = start + (numpy.arange(periods * points) + 0.5) * period / points
    spectrum = numpy.abs(numpy.fft.rfft(_sample(time, values, at)))[1:periods // 2 + 1]
    return 20 * numpy.log10(numpy.maximum(spectrum, 1e-30) / spectrum[carrier - 1])


def ideal_waveform(codes, first_edge, delay, stop, period=PERIOD, lsb=LSB_NOMINAL, start_code=128, step=1e-12):
    """Zero-order-hold output of a perfect converter: code n appears at first_edge + n T + delay."""
    time = numpy.arange(0.0, stop + step / 2, step)
    index = numpy.floor((time - first_edge - delay) / period).astype(int)
    table = numpy.asarray(codes, dtype=float)
    values = numpy.where(index < 0, start_code, table[numpy.clip(index, 0, None) % len(codes)])
    return time, (values - MIDSCALE) * lsb


# ---------------------------------------------------------------------------------------------
# Static error against the endpoint line
# ---------------------------------------------------------------------------------------------

def settled_levels_at(time, values, at):
    """Output level at each of the given times, which must lie inside the run."""
    time, values = _waveform(time, values)
    return _sample(time, values, at)


def code_error(codes, levels):
    """Worst |error| in LSB against the line through codes 0 and 255."""
    codes = list(codes)
    levels = numpy.asarray(levels, dtype=float)
    if len(codes) != levels.size:
        raise MeasureError("one level is needed for every code")
    if 0 not in codes or 255 not in codes:
        raise MeasureError("the endpoint line needs codes 0 and 255")
    zero, full = levels[codes.index(0)], levels[codes.index(255)]
    lsb = (full - zero) / 255
    if lsb <= 0:
        raise MeasureError("the output does not rise from code 0 to code 255")
    line = zero + numpy.asarray(codes) * lsb
    return float(numpy.max(numpy.abs(levels - line)) / lsb)


# ---------------------------------------------------------------------------------------------
# Glitch energy
# ---------------------------------------------------------------------------------------------

def glitch_energy(time, values, captures, before, after, period=PERIOD):
    """Integral of |v - step| over one period from each capture edge; the step jumps from
    before[i] to after[i] at the first midpoint crossing. Returns the worst, in V s."""
    time, values = _waveform(time, values)
    worst = 0.0
    for capture, low, high in zip(captures, before, after):
        if capture + period > time[-1] * (1 + 1e-9):
            raise MeasureError("a glitch window ends after the run")
        mask = (time >= capture) & (time <= capture + period)
        t, v = time[mask], values[mask]
        if t.size < 3:
            raise MeasureError("a glitch window holds too few points")
        middle = 0.5 * (low + high)
        side = numpy.sign(v - middle) == numpy.sign(high - low)
        if not side.any():
            raise MeasureError("the output never crosses the midpoint of a glitch step")
        jump = t[numpy.argmax(side)]
        step = numpy.where(t < jump, low, high)
        worst = max(worst, float(numpy.trapezoid(numpy.abs(v - step), t)))
    return worst


# ---------------------------------------------------------------------------------------------
# Clock feedthrough
# ---------------------------------------------------------------------------------------------

def feedthrough(time, values, start, period=PERIOD, least_points=20):
    """Settled level and peak deviation from it over one period from start, in volts.

    The settled level is the median of the window, so a short excursion does not move it.
    """
    time, values = _waveform(time, values)
    if start < time[0] or start + period > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the feedthrough window at {start * 1e9:.3f} ns lies outside the run")
    mask = (time >= start) & (time <= start + period)
    if mask.sum() < least_points:
        raise MeasureError(f"the feedthrough window holds {mask.sum()} points, fewer than {least_points}")
    window = values[mask]
    level = float(numpy.median(window))
    return level, float(numpy.max(numpy.abs(window - level)))


# ---------------------------------------------------------------------------------------------
# Settling of an output step
# ---------------------------------------------------------------------------------------------

def step_settling(time, values, capture, before, after, lsb, period=PERIOD, band=0.5, later=2):
    """Time from the output's midpoint crossing after capture to the moment after which it stays
    within band LSB of its settled waveform, over one period from capture.

    The settled waveform is the output `later` periods on, while the same code still holds, so
    clock feedthrough at the same phase of the clock cancels and only the step's own settling
    is read. An output still outside the band at the period's end fails.
    """
    time, values = _waveform(time, values)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    end = capture + period
    if capture < time[0] or end + later * period > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the settling window at {capture * 1e9:.3f} ns and its reference lie outside the run")
    if abs(after - before) < 2 * band * lsb:
        raise MeasureError("the step is no larger than the settling band")
    mask = (time >= capture) & (time <= end)
    t, v = time[mask], values[mask]
    if t.size < 3:
        raise MeasureError("the settling window holds too few points")
    middle = 0.5 * (before + after)
    beyond = numpy.nonzero((v - middle) * math.copysign(1, after - before) > 0)[0]
    if beyond.size == 0:
        raise MeasureError("the output never crosses the midpoint of the settling step")
    k = beyond[0]
    crossing = t[k] if k == 0 else t[k - 1] + (middle - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
    error = v - numpy.interp(t + later * period, time, values)
    outside = numpy.nonzero(numpy.abs(error) > band * lsb)[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasureError(f"the output is still more than {band} LSB from its settled waveform at the period's end")
    last = outside[-1] if outside.size else k
    # the moment it enters the band, between the last point outside and the next one
    edge = math.copysign(band * lsb, error[last])
    slope = error[last + 1] - error[last]
    entered = t[last] + (edge - error[last]) * (t[last + 1] - t[last]) / slope if slope != 0 else t[last + 1]
    return max(0.0, float(entered - crossing))


# ---------------------------------------------------------------------------------------------
# Settling of a start-up waveform
# ---------------------------------------------------------------------------------------------

def settle_time(time, values, target, band=0.01, final_limit=0.05):
    """Time after which the waveform stays within band of target; fails where the final value
    misses target by more than final_limit."""
    time, values = _waveform(time, values)
    if target == 0:
        raise MeasureError("the target is zero")
    final = values[-1]
    if abs(final - target) > final_limit * abs(target):
        raise MeasureError(f"the final value {final:.6g} misses the target {target:.6g} by more than {final_limit:.0%}")
    outside = numpy.nonzero(numpy.abs(values - target) > band * abs(target))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError("the waveform is still outside the band at the end of the run")
    return float(time[outside[-1] + 1])
