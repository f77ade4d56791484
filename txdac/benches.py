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
    code, readings = trim.find_code(corner, folder / "trim")
    print(f"trim_code = {code}")
    return code


def _digital(corner):
    return corner.get("params", {}).get("vdd_digital", corner["vdd"])


# ---------------------------------------------------------------------------------------------
# Function
# ---------------------------------------------------------------------------------------------

def function_bench(corner, folder):
    code = trimmed(corner, folder)
    codes = measure.function_codes()
    held = codes + [codes[-1]] * (LATENCY_PERIODS + 3)
    run = circuit.Run(codes=held, periods=len(held), trim=code, headroom=True)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, codes, run.edge(0))
    capture = captures(run, columns, len(codes), _digital(corner))
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)
    error = measure.code_error(codes, levels)
    print(f"latency_ns = {delay * 1e9:.4f}")
    print(f"code_error_lsb = {error:.4f}")
    print(f"headroom_mv = {circuit.headroom(columns) * 1e3:.2f}")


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


def sfdr_bench(corner, folder, plot=None):
    code = trimmed(corner, folder)
    record = measure.sine_record()
    periods = LEAD_IN + LATENCY_PERIODS + len(record) + 2
    run = circuit.Run(codes=record, periods=periods, trim=code, supplies=True)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, record, run.edge(0))
    start = stop - len(record) * PERIOD
    if start < run.edge(0) + LEAD_IN * PERIOD + delay:
        raise measure.MeasureError("the window starts inside the lead-in and latency")
    figure = measure.sfdr(time, values, start)

    window = numpy.asarray(time) >= start
    analog = -(numpy.asarray(columns["i(vavdd)"]) * corner["vdd"] + numpy.asarray(columns["i(vdvdd)"]) * _digital(corner))
    analog_w = float(numpy.trapezoid(analog[window], numpy.asarray(time)[window]) / (stop - start))
    decoder_w = decoder_power(folder / "decoder") * 1e-3
    print(f"latency_ns = {delay * 1e9:.4f}")
    print(f"sfdr_dbc = {figure:.3f}")
    print(f"analog_mw = {analog_w * 1e3:.3f}")
    print(f"decoder_mw = {decoder_w * 1e3:.3f}")
    print(f"power_mw = {(analog_w + decoder_w) * 1e3:.3f}")
    if plot:
        from txdac import plots
        plots.spectrum(measure.spectrum_dbc(time, values, start), figure, corner["name"], plot)


# ---------------------------------------------------------------------------------------------
# Glitch
# ---------------------------------------------------------------------------------------------

def glitch_bench(corner, folder):
    code = trimmed(corner, folder)
    lead = [0, 255]
    codes = lead + measure.glitch_codes()
    held = codes + [codes[-1]] * (LATENCY_PERIODS + 2)
    run = circuit.Run(codes=held, periods=len(held), trim=code, step=5e-12)
    columns, stop = circuit.simulate(run, corner, folder / "main")
    time, values = columns["time"], _differential(columns)
    delay = measure.latency(time, values, codes, run.edge(0))
    capture = captures(run, columns, len(codes), _digital(corner))
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)
    steps = range(len(lead) + 1, len(codes))
    rising = [index for index in steps if codes[index] > codes[index - 1]]
    falling = [index for index in steps if codes[index] < codes[index - 1]]
    worst = {}
    for name, chosen in (("up", rising), ("down", falling)):
        worst[name] = measure.glitch_energy(time, values, capture[chosen], levels[[index - 1 for index in chosen]], levels[chosen])
    print(f"latency_ns = {delay * 1e9:.4f}")
    print(f"energy_up_pvs = {worst['up'] * 1e12:.4f}")
    print(f"energy_down_pvs = {worst['down'] * 1e12:.4f}")
    print(f"energy_pvs = {max(worst.values()) * 1e12:.4f}")


# ---------------------------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------------------------

def trim_bench(corner, folder):
    code, readings = trim.find_code(corner, folder)

    # The final code is read again long after start-up, so a slow gate bias cannot pass.
    current, averages = trim.read_current(corner, folder / "recheck", code, periods=trim.RECHECK_PERIODS, settle=False)
    drift = abs(averages[-1] - averages[-2]) / abs(averages[-1])
    print(f"recheck: code {code}, {current * 1e3:.4f} mA after {len(averages)} periods, last step {drift:.2e}")
    if drift > trim.AGREEMENT:
        raise trim.TrimError(f"the recheck has not settled: {drift:.2e}")
    print(f"readings = {len(readings)}")
    print(f"code = {code}")
    print(f"ifs_ma = {current * 1e3:.5f}")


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
