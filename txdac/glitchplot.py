# =============================================================================================
# glitchplot.py: differential output around the 127 to 128 step
# =============================================================================================
# Caption: Differential output v(outn) - v(outp) around the 127 to 128 step with the larger
# glitch energy of the two in the glitch bench's record, and the ideal step that the energy is
# measured against, from a glitch bench run (`signoff sim signoff/txdac.toml glitch --corner
# CORNER`); the printed caption names the corner, the trim code, the energy and the array's
# view (extracted or schematic) in that run.
"""Usage: python3 -m txdac.glitchplot --run FOLDER --plot FILE"""

import argparse
import sys
from pathlib import Path

import numpy

from txdac import benches, circuit, measure, spice
from txdac.nonlinplot import PlotError, parameters, printed, view

PERIOD = circuit.PERIOD
SAVES = ["outp", "outn", "clk", "xdut.ck0"]
# shown from a quarter period ahead of the capture edge to one period after it
BEFORE = PERIOD / 4


# ---------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------

def up_steps():
    """Indices of the glitch record's steps from 127 to 128."""
    codes = measure.glitch_codes()
    return [index for index in range(1, len(codes)) if (codes[index - 1], codes[index]) == (127, 128)]


def read_step(folder):
    """Time from the capture edge, the output and the ideal step of the worse 127 to 128 step,
    with its energy in V s and the figures that the bench printed."""
    folder = Path(folder)
    wave = folder / "main" / "wave.txt"
    if not wave.exists():
        raise PlotError(f"{wave} is missing")
    figures = printed(folder)
    if "trim_code" not in figures or "energy_up_pvs" not in figures:
        raise PlotError(f"{folder}/command.log holds no trim_code or energy_up_pvs")
    digital = parameters(folder).get("vdd_digital")
    if digital is None:
        raise PlotError(f"{folder}: its header sets no vdd_digital")

    columns = spice.read_columns(wave, SAVES)
    columns["time"] = columns.pop("scale")
    run = benches.glitch_run(int(figures["trim_code"]))
    codes = measure.glitch_codes()
    time = numpy.asarray(columns["time"])
    values = numpy.asarray(columns["outn"]) - numpy.asarray(columns["outp"])
    capture = benches.captures(run, columns, len(codes), digital)
    levels = measure.settled_levels_at(time, values, capture + 0.9 * PERIOD)

    energies = {index: measure.glitch_energy(time, values, capture[[index]], levels[[index - 1]], levels[[index]])
                for index in up_steps()}
    index = max(energies, key=energies.get)
    mask = (time >= capture[index] - BEFORE) & (time <= capture[index] + PERIOD)
    low, high = levels[index - 1], levels[index]
    after = time[mask] >= capture[index]
    crossed = after & (values[mask] - 0.5 * (low + high) > 0)
    if not crossed.any():
        raise PlotError("the output never crosses the midpoint of the 127 to 128 step")
    jump = time[mask][numpy.argmax(crossed)]
    ideal = numpy.where(time[mask] < jump, low, high)
    return time[mask] - capture[index], values[mask], ideal, energies[index], figures


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

def plot(time, values, ideal, title, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.5), dpi=100)
    axes.plot(1e9 * time, 1e3 * values, linewidth=1.0, color="tab:blue", label="v(outn) - v(outp)")
    axes.plot(1e9 * time, 1e3 * ideal, linewidth=1.0, color="0.3", linestyle="--", label="ideal step")
    axes.set_xlabel("time from the capture edge (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_xlim(1e9 * time[0], 1e9 * time[-1])
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="output around the 127 to 128 step")
    parser.add_argument("--run", required=True, help="folder of one corner of a glitch bench run")
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    try:
        time, values, ideal, energy, figures = read_step(folder)
        # the worse up step is the bench's own energy_up_pvs
        if abs(energy * 1e12 - figures["energy_up_pvs"]) > 1e-3:
            raise PlotError(f"the step's energy reads {energy * 1e12:.4f} pV s here against "
                            f"{figures['energy_up_pvs']} in command.log")
        shown = view(folder)
    except (PlotError, measure.MeasureError, spice.SimulationError) as error:
        print(f"glitchplot failed: {error}", file=sys.stderr)
        sys.exit(1)
    corner, code = folder.name, int(figures["trim_code"])
    plot(time, values, ideal, f"127 to 128, {corner}, trim code {code}, {shown}: {energy * 1e12:.3f} pV·s", arguments.plot)
    print(f"Caption: Differential output around the 127 to 128 step at {corner} (trim code {code}), the worse of "
          f"its two such steps ({energy * 1e12:.3f} pV·s against the ideal step drawn dashed; "
          f"{figures.get('energy_down_pvs', float('nan')):.3f} pV·s from 128 to 127), from the glitch bench of "
          f"`signoff sim signoff/txdac.toml glitch --corner {corner}` (run in {folder}), {shown}.")


if __name__ == "__main__":
    main()
