# =============================================================================================
# modelrecords.py: long records of the real-number model
# =============================================================================================
"""Usage: python3 -m txdac.modelrecords sweep      --params FILE --out DIR [--every-bin]
       python3 -m txdac.modelrecords records    --params FILE --out DIR   (every bin, every step)
       python3 -m txdac.modelrecords montecarlo --params FILE --out DIR --unit-sigma S --lsb-sigma S
       python3 -m txdac.modelrecords tone6      --params FILE --out DIR
       python3 -m txdac.modelrecords carries    --params FILE --out DIR"""

import argparse
import sys
from pathlib import Path

import numpy

from txdac import measure, model

SWEEP_BINS      = list(range(1, 64, 2))
EVERY_BIN       = list(range(1, 64))
SWEEP_LENGTH    = 128
TONE_BIN        = 13
SAMPLES         = 1000
SEED            = 20481
GROUP           = 20
# Monte Carlo samples also run through Icarus, and the largest INL or DNL difference allowed
CHECKED_SAMPLES = 3
AGREEMENT_LSB   = 0.01
UNARY_UNITS     = 4
LSB_2_UNITS     = 2


def _header(params_path, what):
    return [f"# {what}", "# Written by txdac/modelrecords.py from the real-number model (Icarus),",
            f"# parameter file {params_path}", ""]


# ---------------------------------------------------------------------------------------------
# SFDR against the carrier bin
# ---------------------------------------------------------------------------------------------

def sweep(params, folder, bins=SWEEP_BINS, length=SWEEP_LENGTH):
    """SFDR of the full-scale record at each carrier bin, two runs at a time."""
    folder = Path(folder)
    figures = {}
    for first in range(0, len(bins), 2):
        started = []
        for lane, carrier in enumerate(bins[first:first + 2]):
            record = model.sine_record(length, carrier)
            started.append((carrier, record, model.start_run(params, record, model.record_periods(length),
                                                             folder / f"lane{lane}", name=f"bin{carrier}")))
        for carrier, record, item in started:
            time, values = model.finish_run(item)
            figures[carrier] = model.sfdr_of_run(time, values, record, model.record_periods(length), carrier)
    return figures


def write_sweep(figures, params_path, out, length=SWEEP_LENGTH):
    lines = _header(params_path, f"SFDR of the {length}-point full-scale record against the carrier bin")
    lines.append(f"{'bin':>4} {'mhz':>9} {'sfdr_dbc':>9}")
    for carrier, value in sorted(figures.items()):
        lines.append(f"{carrier:>4} {carrier / (length * model.PERIOD) / 1e6:>9.3f} {value:>9.2f}")
    (out / "sweep.txt").write_text("\n".join(lines) + "\n")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    carriers = sorted(figures)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    megahertz = [carrier / (length * model.PERIOD) / 1e6 for carrier in carriers]
    axes.plot(megahertz, [figures[carrier] for carrier in carriers], marker="o", markersize=3, linewidth=1)
    axes.set_xlabel("carrier (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title(f"Model SFDR, {length}-point record, {Path(params_path).name}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "sweep.png")
    pyplot.close(figure)


def read_sweep(path):
    """(MHz, SFDR) columns of a sweep.txt table; a garbled or empty table fails."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#") or line.split()[0] == "bin":
            continue
        words = line.split()
        try:
            rows.append((float(words[1]), float(words[2])))
        except (ValueError, IndexError) as error:
            raise model.ModelError(f"{path}: unreadable line {line!r}") from error
    if not rows:
        raise model.ModelError(f"{path}: no sweep rows")
    return numpy.asarray(rows)


def plot_sweeps(paths, labels, out, marks=()):
    """The datasheet's plot: each sweep table as a curve, and transistor figures as marks
    given as (label, MHz, dBc)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for path, label in zip(paths, labels, strict=True):
        rows = read_sweep(path)
        axes.plot(rows[:, 0], rows[:, 1], marker="o", markersize=3, linewidth=1, label=f"model, {label}")
    for label, megahertz, value in marks:
        axes.plot([megahertz], [value], marker="x", markersize=7, linestyle="none", label=f"transistors, {label}")
    axes.set_xlabel("output frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("SFDR of the 128-point full-scale record", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


# ---------------------------------------------------------------------------------------------
# Mismatch Monte Carlo
# ---------------------------------------------------------------------------------------------

def draw_currents(params, samples, unit_sigma, lsb_sigma, seed=SEED):
    """Cell currents of each sample, one row a sample. A unary cell is four unit sources and
    the 2-LSB cell two, each drawn on its own; lsb_sigma is the relative sigma of a unit
    source at the binary site."""
    params = model.check_parameters(params)
    nominal = numpy.asarray([cell[0] for cell in params["cells"]])
    generator = numpy.random.default_rng(seed)
    unary = 1 + unit_sigma * generator.standard_normal((samples, model.LSB_1, UNARY_UNITS))
    binary = 1 + lsb_sigma * generator.standard_normal((samples, 1 + LSB_2_UNITS))
    factors = numpy.concatenate([unary.mean(axis=2), binary[:, :1], binary[:, 1:].mean(axis=1, keepdims=True)],
                                axis=1)
    return nominal * factors


def nonlinearity(levels):
    """Worst |INL| and |DNL| in LSB against the endpoint line, one of each a row."""
    levels = numpy.atleast_2d(numpy.asarray(levels, dtype=float))
    lsb = (levels[:, -1:] - levels[:, :1]) / 255
    if numpy.any(lsb <= 0) or not numpy.all(numpy.isfinite(levels)):
        raise model.ModelError("a sample's output does not rise from code 0 to code 255")
    inl = (levels - levels[:, :1]) / lsb - numpy.arange(levels.shape[1])
    dnl = numpy.diff(levels, axis=1) / lsb - 1
    return numpy.max(numpy.abs(inl), axis=1), numpy.max(numpy.abs(dnl), axis=1)


def montecarlo(params, folder, unit_sigma, lsb_sigma, samples=SAMPLES, seed=SEED, checked=CHECKED_SAMPLES):
    """Worst |INL| and |DNL| of every sample from the model's settled equations, and the
    largest difference from the Icarus model's own static levels on the first samples."""
    params = model.check_parameters(params)
    currents = draw_currents(params, samples, unit_sigma, lsb_sigma, seed)
    conductance = [cell[1] for cell in params["cells"]]
    inl, dnl = nonlinearity(model.settled_levels(currents, conductance, params["rload"]))

    difference = 0.0
    for index in range(checked):
        sample = model.with_currents(params, currents[index])
        levels = model.static_levels(sample, folder, name=f"sample{index}")
        icarus_inl, icarus_dnl = nonlinearity(levels)
        difference = max(difference, abs(icarus_inl[0] - inl[index]), abs(icarus_dnl[0] - dnl[index]))
    return inl, dnl, difference


def write_montecarlo(inl, dnl, difference, unit_sigma, lsb_sigma, seed, params_path, out,
                     checked=CHECKED_SAMPLES):
    groups = len(inl) // GROUP
    lines = _header(params_path, f"Static linearity over {len(inl)} mismatch samples")
    lines += [f"unit_sigma_pct = {100 * unit_sigma:.3f}",
              f"lsb_sigma_pct = {100 * lsb_sigma:.3f}",
              f"seed = {seed}",
              f"samples = {len(inl)}",
              f"icarus_samples = {checked}",
              f"icarus_difference_lsb = {difference:.2e}",
              ""]
    for name, values in (("inl", inl), ("dnl", dnl)):
        worst = values[:groups * GROUP].reshape(groups, GROUP).max(axis=1)
        lines += [f"{name}_median_lsb = {numpy.median(values):.4f}",
                  f"{name}_p90_lsb = {numpy.percentile(values, 90):.4f}",
                  f"{name}_p99_lsb = {numpy.percentile(values, 99):.4f}",
                  f"{name}_max_lsb = {numpy.max(values):.4f}",
                  f"{name}_worst_of_{GROUP}_median_lsb = {numpy.median(worst):.4f}",
                  f"{name}_worst_of_{GROUP}_p90_lsb = {numpy.percentile(worst, 90):.4f}"]
    (out / "montecarlo.txt").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------------------------
# Tone at -6 dBFS
# ---------------------------------------------------------------------------------------------

def tone6(params, folder):
    """SFDR of code(n) = round(127.5 + 63.75 sin(2 pi 13 n / 128))."""
    return model.sfdr(params, folder, carrier=TONE_BIN, amplitude=63.75, name="tone6")


# ---------------------------------------------------------------------------------------------
# Glitch at every step
# ---------------------------------------------------------------------------------------------

CARRY_GROUP = 32


def carries(params, folder, group=CARRY_GROUP):
    """Glitch energy of every step k to k + 1, the worse direction, in V s; the steps run in
    groups of `group`, two runs at a time."""
    folder = Path(folder)
    lows = list(range(255))
    groups = [lows[first:first + group] for first in range(0, len(lows), group)]
    energies = {}
    for first in range(0, len(groups), 2):
        started = [model.start_glitch(params, folder / f"lane{lane}", chosen, f"from{chosen[0]}")
                   for lane, chosen in enumerate(groups[first:first + 2])]
        for item in started:
            energies.update(model.finish_glitch(item))
    return energies


def write_carries(energies, params_path, out):
    lines = _header(params_path, "Glitch energy of every step k to k + 1, the worse direction")
    lines.append(f"{'k':>4} {'pvs':>8}")
    lines += [f"{low:>4} {energy * 1e12:>8.4f}" for low, energy in sorted(energies.items())]
    (out / "carries.txt").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the real-number model.")
    parser.add_argument("record", choices=["sweep", "montecarlo", "tone6", "carries", "records", "plot"])
    parser.add_argument("--every-bin", action="store_true", help="every carrier bin from 1 to 63 (sweep)")
    parser.add_argument("--params", help="parameter file of the model")
    parser.add_argument("--out", required=True, help="folder of the results and runs (plot: the PNG)")
    parser.add_argument("--sweeps", nargs="+", help="sweep.txt tables (plot)")
    parser.add_argument("--labels", nargs="+", help="a label for each table (plot)")
    parser.add_argument("--mark", nargs=3, action="append", default=[], metavar=("LABEL", "MHZ", "DBC"),
                        help="a transistor figure to mark (plot)")
    parser.add_argument("--unit-sigma", type=float, help="relative sigma of a unit source (montecarlo)")
    parser.add_argument("--lsb-sigma", type=float,
                        help="relative sigma of a unit source at the binary site (montecarlo)")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    if args.record == "plot":
        if not args.sweeps or not args.labels or len(args.sweeps) != len(args.labels):
            parser.error("plot needs --sweeps and one --labels entry for each")
        try:
            marks = [(label, float(megahertz), float(value)) for label, megahertz, value in args.mark]
            plot_sweeps(args.sweeps, args.labels, args.out, marks)
        except (ValueError, OSError, model.ModelError) as error:
            print(f"model records failed: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.params:
        parser.error(f"{args.record} needs --params")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = model.read_parameters(args.params)
        if args.record in ("sweep", "records"):
            bins = EVERY_BIN if args.every_bin or args.record == "records" else SWEEP_BINS
            figures = sweep(params, out / "sweep", bins)
            write_sweep(figures, args.params, out)
            print(f"sfdr_bin13_dbc = {figures[13]:.2f}")
            print(f"sfdr_worst_dbc = {min(figures.values()):.2f} at bin {min(figures, key=figures.get)}")
        if args.record in ("carries", "records"):
            energies = carries(params, out / "carries")
            write_carries(energies, args.params, out)
            worst = max(energies, key=energies.get)
            print(f"glitch_worst_pvs = {energies[worst] * 1e12:.4f} at {worst} to {worst + 1}")
            for low in model.GLITCH_CARRIES:
                print(f"energy_{low}_{low + 1}_pvs = {energies[low] * 1e12:.4f}")
        if args.record == "montecarlo":
            if args.unit_sigma is None or args.lsb_sigma is None:
                parser.error("montecarlo needs --unit-sigma and --lsb-sigma")
            if args.samples < GROUP:
                parser.error(f"montecarlo needs at least {GROUP} samples")
            inl, dnl, difference = montecarlo(params, out / "montecarlo", args.unit_sigma, args.lsb_sigma,
                                              args.samples, args.seed)
            write_montecarlo(inl, dnl, difference, args.unit_sigma, args.lsb_sigma, args.seed, args.params,
                             out)
            print(f"inl_median_lsb = {numpy.median(inl):.4f}")
            print(f"dnl_median_lsb = {numpy.median(dnl):.4f}")
            print(f"icarus_difference_lsb = {difference:.2e}")
            if difference > AGREEMENT_LSB:
                print(f"the settled equations and the Icarus model differ by more than {AGREEMENT_LSB} LSB",
                      file=sys.stderr)
                return 1
        if args.record == "tone6":
            figure = tone6(params, out / "tone6")
            lines = _header(args.params, "SFDR of the -6 dBFS bin-13 tone, 128-point record")
            (out / "tone6.txt").write_text("\n".join(lines + [f"sfdr_dbc = {figure:.2f}"]) + "\n")
            print(f"sfdr_dbc = {figure:.2f}")
    except (model.ModelError, measure.MeasureError) as error:
        print(f"{args.record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
