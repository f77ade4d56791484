# =============================================================================================
# benches.py: whole-circuit benches, trimmed at their own corner
# =============================================================================================
"""Usage: python3 -m txdac.benches {function,sfdr,glitch,trim} [--plot FILE]"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from txdac import circuit, measure, spice, trim

PERIOD = circuit.PERIOD
LEAD_IN = 8
LATENCY_PERIODS = 2

# largest time step and trtol of each main transient (TX DAC simulation cost and accuracy,
# Section 4)
BOUND = {
    "function": 100e-12,
    "sfdr":     100e-12,
    "glitch":   20e-12,
}
XTRTOL = {
    "function": 20,
    "sfdr":     7,
    "glitch":   1,
}


def _folder(name, corner):
    return Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/{name}/{corner['name']}")


def _differential(columns):
    return numpy.asarray(columns["outn"]) - numpy.asarray(columns["outp"])


def falling_edges(time, values, level):
    """Times at which values falls through level."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    index = numpy.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def captures(run, columns, count, digital):
    """Capture edge of each code: the first falling edge of the tree clock ck0 after the
    decoder's output register has launched the code, one period after the code's own edge."""
    edges = falling_edges(columns["time"], columns["xdut.ck0"], digital / 2)
    found = []
    for index in range(count):
        launch = run.edge(index) + PERIOD
        later = edges[edges > launch]
        if later.size == 0:
            raise measure.MeasureError(f"no capture edge after code {index}")
        found.append(float(later[0]))
    return numpy.asarray(found)


def trimmed(corner, folder):
    code, readings = trim.find_code_static(corner, folder / "trim")
    print(f"trim_code = {code}")
    return code


def show(figures, formats):
    for name, value in figures.items():
        print(f"{name} = {value:{formats.get(name, '.4f')}}")


# ---------------------------------------------------------------------------------------------
# Function
# ---------------------------------------------------------------------------------------------

def function_run(code, bound=BOUND["function"]):
    codes = measure.function_codes()
    held = codes + [codes[-1]] * (LATENCY_PERIODS + 3)
    return circuit.Run(codes=held, periods=len(held), trim=code, headroom=True, bound=bound, xtrtol=XTRTOL["function"])


def function_figures(run, columns, corner):
    codes = measure.function_codes()
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, codes, run.edge(0))
    capture = captures(run, columns, len(codes), circuit.digital_supply(corner))
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)
    figures = {"latency_ns": delay * 1e9,
               "code_error_lsb": measure.code_error(codes, levels),
               "headroom_mv": circuit.headroom(columns) * 1e3,
               "midscale_offset_mv": midscale_offset(codes, levels) * 1e3}
    return figures | reference_ratio(columns)


def midscale_offset(codes, levels):
    """Differential output halfway between codes 127 and 128, ideally zero, from the last
    reading of each."""
    codes = list(codes)
    if 127 not in codes or 128 not in codes:
        raise measure.MeasureError("the mid-scale offset needs codes 127 and 128")
    last = {code: levels[len(codes) - 1 - codes[::-1].index(code)] for code in (127, 128)}
    return float((last[127] + last[128]) / 2)


def reference_ratio(columns):
    """iref1 / iref0 of the two copies into txdac_casbias over the run: median, least, most."""
    copies = [numpy.asarray(columns[name], dtype=float) for name in circuit.IREF]
    if any(current.size == 0 or not numpy.all(numpy.isfinite(current)) or numpy.min(current) <= 0 for current in copies):
        raise measure.MeasureError("a reference copy into txdac_casbias is missing or carries no current")
    ratio = copies[1] / copies[0]
    return {"iref_ratio": float(numpy.median(ratio)),
            "iref_ratio_min": float(numpy.min(ratio)),
            "iref_ratio_max": float(numpy.max(ratio))}


def function_bench(corner, folder):
    code = trimmed(corner, folder)
    run = function_run(code)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    show(function_figures(run, columns, corner), {"headroom_mv": ".2f", "midscale_offset_mv": ".4f"})


# ---------------------------------------------------------------------------------------------
# SFDR and power
# ---------------------------------------------------------------------------------------------

def decoder_power(folder):
    done = subprocess.run(["bash", str(spice.ROOT / "flow" / "decoder_power.sh")], cwd=spice.ROOT,
                          env=os.environ | {"BUILD": str(folder.resolve())}, capture_output=True, text=True)
    (folder / "decoder_power.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^decoder_mw = (\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise measure.MeasureError(f"the decoder power estimate failed; see {folder}/decoder_power.log")
    return float(found[1])


def sfdr_run(code, bound=BOUND["sfdr"]):
    record = measure.sine_record()
    periods = LEAD_IN + LATENCY_PERIODS + len(record) + 2
    return circuit.Run(codes=record, periods=periods, trim=code, supplies=True, bound=bound, xtrtol=XTRTOL["sfdr"])


def sfdr_window(run, columns):
    """Latency and the start of the last record's window."""
    record = measure.sine_record()
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, record, run.edge(0))
    start = run.stop - len(record) * PERIOD
    if start < run.edge(0) + LEAD_IN * PERIOD + delay:
        raise measure.MeasureError("the window starts inside the lead-in and latency")
    return delay, start


def sfdr_figures(run, columns, corner):
    delay, start = sfdr_window(run, columns)
    time = numpy.asarray(columns["time"])
    window = time >= start
    supplies = {"avdd_mw": -numpy.asarray(columns["i(vavdd)"]) * corner["vdd"],
                "dvdd_mw": -numpy.asarray(columns["i(vdvdd)"]) * circuit.digital_supply(corner)}
    figures = {"latency_ns": delay * 1e9, "sfdr_dbc": measure.sfdr(time, _differential(columns), start)}
    for name, power in supplies.items():
        figures[name] = float(numpy.trapezoid(power[window], time[window]) / (run.stop - start)) * 1e3
    figures["analog_mw"] = figures["avdd_mw"] + figures["dvdd_mw"]
    return figures


def sfdr_bench(corner, folder, plot=None):
    code = trimmed(corner, folder)
    run = sfdr_run(code)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    figures = sfdr_figures(run, columns, corner)
    figures["decoder_mw"] = decoder_power(folder / "decoder")
    figures["power_mw"] = figures["analog_mw"] + figures["decoder_mw"]
    show(figures, {"sfdr_dbc": ".3f", "avdd_mw": ".3f", "dvdd_mw": ".3f", "analog_mw": ".3f", "decoder_mw": ".3f",
                   "power_mw": ".3f"})
    if plot:
        from txdac import plots
        delay, start = sfdr_window(run, columns)
        plots.spectrum(measure.spectrum_dbc(columns["time"], _differential(columns), start),
                       figures["sfdr_dbc"], corner["name"], plot,
                       "extracted array" if circuit.extracted() else "schematic")


# ---------------------------------------------------------------------------------------------
# Glitch and clock feedthrough
# ---------------------------------------------------------------------------------------------

def glitch_run(code, bound=BOUND["glitch"]):
    codes = measure.glitch_codes()
    held = codes + [codes[-1]] * (LATENCY_PERIODS + 2)
    return circuit.Run(codes=held, periods=len(held), trim=code, bound=bound, xtrtol=XTRTOL["glitch"])


def glitch_figures(run, columns, corner):
    codes, steps = measure.glitch_steps()
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, codes, run.edge(0))
    capture = captures(run, columns, len(codes), circuit.digital_supply(corner))
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)
    figures = {"latency_ns": delay * 1e9}

    # each carry's steps, the worse direction
    energies = {}
    for carry, (ups, downs) in steps.items():
        worst = {name: measure.glitch_energy(time, values, capture[chosen], levels[[index - 1 for index in chosen]],
                                             levels[chosen]) * 1e12
                 for name, chosen in (("up", ups), ("down", downs))}
        energies[carry] = max(worst.values())
        if carry == measure.MIDSCALE_CARRY:
            figures["energy_up_pvs"] = worst["up"]
            figures["energy_down_pvs"] = worst["down"]
            figures["energy_pvs"] = energies[carry]
    for carry in steps:
        figures[f"energy_{carry}_{carry + 1}_pvs"] = energies[carry]
    figures["carries_pvs"] = measure.worst_carry(energies)

    # Each held code is read in its third period, from a quarter period ahead of its capture
    # edge, so both tree clock edges fall inside and the code neither changes nor is launched.
    held = {}
    for order, code in enumerate(measure.HELD_CODES):
        index = order * measure.HOLD_PERIODS + 2
        held[code] = measure.feedthrough(time, values, capture[index] - PERIOD / 4)
    lsb = (held[255][0] - held[0][0]) / 255
    if lsb <= 0:
        raise measure.MeasureError("the output does not rise from code 0 to code 255")
    for code in measure.HELD_CODES:
        figures[f"feedthrough_{code}_lsb"] = held[code][1] / lsb

    # full-scale step 0 to 255, against the same code two periods on
    step = measure.HOLD_PERIODS
    figures["settle_ns"] = measure.step_settling(time, values, capture[step], held[0][0], held[255][0], lsb) * 1e9
    return figures


def glitch_bench(corner, folder):
    code = trimmed(corner, folder)
    run = glitch_run(code)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    show(glitch_figures(run, columns, corner), {})


# ---------------------------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------------------------

def trim_bench(corner, folder):
    # the tester's program on the clocked readings, its final reading the 76-period recheck
    result = trim.program(*trim.simulated_tester(corner, folder), show=lambda line: print(line, flush=True))
    print("\n".join(trim.report(result)))
    short, short_readings = trim.find_code_static(corner, folder / "short")
    code, readings = result.code, result.readings

    # code 0 is never read by a search
    if code in readings:
        print(f"search: code {code}, {readings[code] * 1e3:.4f} mA clocked, {short_readings[code] * 1e3:.4f} mA short"
              if code in short_readings else f"search: code {code}, {readings[code] * 1e3:.4f} mA clocked")
    if short != code:
        raise trim.TrimError(f"the short search picks code {short}, the clocked search code {code}")
    print(f"readings = {len(readings)}")
    print(f"code = {code}")
    print(f"short_code = {short}")
    if code in readings:
        print(f"search_ma = {readings[code] * 1e3:.5f}")
        print(f"short_ma = {short_readings[code] * 1e3:.5f}")
    print(f"ifs_ma = {result.current * 1e3:.5f}")
    if not result.in_range:
        raise trim.TrimError(f"code {code} leaves {result.residual * 1e3:+.4f} mA: out of the trim range")


def main():
    parser = argparse.ArgumentParser(description="whole-circuit bench")
    parser.add_argument("bench", choices=["function", "sfdr", "glitch", "trim"])
    parser.add_argument("--plot", help="spectrum PNG (sfdr)")
    arguments = parser.parse_args()
    corner = circuit.corner_from_environment()
    folder = _folder(arguments.bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.bench == "function":
            function_bench(corner, folder)
        elif arguments.bench == "sfdr":
            sfdr_bench(corner, folder, arguments.plot)
        elif arguments.bench == "trim":
            trim_bench(corner, folder)
        else:
            glitch_bench(corner, folder)
    except (measure.MeasureError, trim.TrimError, spice.SimulationError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
