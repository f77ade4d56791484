# =============================================================================================
# plots.py: datasheet plots
# =============================================================================================

import numpy


def spectrum(dbc, sfdr, corner, path, view):
    """Bar plot of bins 1 to 64 against the carrier."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    bins = numpy.arange(1, len(dbc) + 1)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.vlines(bins, -120, numpy.maximum(dbc, -120), color="tab:blue", linewidth=1.5)
    axes.set_xlim(0, len(dbc) + 1)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("bin (3.906 MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Output spectrum, bin-13 tone, {corner}, {view}: SFDR {sfdr:.1f} dBc", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    """Spectrum plot from the main transient of an sfdr bench run: WAVE CORNER OUT VIEW, where
    VIEW names the array's view in that run (schematic or extracted array)."""
    import sys

    from txdac import circuit, measure, spice

    wave, corner, out, view = sys.argv[1:5]
    columns = spice.read_columns(wave, ["outp", "outn", "clk", "xdut.ck0", "i(vavdd)", "i(vdvdd)"])
    time = numpy.asarray(columns["scale"])
    values = numpy.asarray(columns["outn"]) - numpy.asarray(columns["outp"])
    start = time[-1] - len(measure.sine_record()) * circuit.PERIOD
    spectrum(measure.spectrum_dbc(time, values, start), measure.sfdr(time, values, start), corner, out, view)


if __name__ == "__main__":
    main()
