# =============================================================================================
# sensitivity.py: SFDR against the simulator's relative tolerance
# =============================================================================================
"""Runs the sfdr bench's main transient at tt with reltol 1e-3, 1e-4 and 1e-5 at one trim code,
in parallel, and prints SFDR and the cost per period of each.

Usage: python3 -m txdac.sensitivity [--code 15] [--out build/sensitivity]
"""

import argparse
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from txdac import benches, circuit, measure, spice

TOLERANCES = ["1e-3", "1e-4", "1e-5"]


def one(reltol, code, out):
    spice.options = lambda: f"reltol={reltol} method=gear"
    corner = spice.corners()["tt_1v20_27C"]
    record = measure.sine_record()
    periods = benches.LEAD_IN + benches.LATENCY_PERIODS + len(record) + 2
    run = circuit.Run(codes=record, periods=periods, trim=code)
    started = time.time()
    columns, stop = circuit.simulate(run, corner, Path(out) / f"reltol_{reltol}", minutes=600)
    seconds = time.time() - started
    values = numpy.asarray(columns["outn"]) - numpy.asarray(columns["outp"])
    figure = measure.sfdr(columns["time"], values, stop - len(record) * circuit.PERIOD)
    return reltol, figure, seconds / (periods + run.reset_periods), len(columns["time"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--out", default="build/sensitivity")
    arguments = parser.parse_args()
    with ProcessPoolExecutor(len(TOLERANCES)) as pool:
        results = list(pool.map(one, TOLERANCES, [arguments.code] * 3, [arguments.out] * 3))
    for reltol, figure, per_period, points in results:
        print(f"reltol {reltol}: sfdr_dbc = {figure:.3f}, {per_period:.1f} s per period, {points} time points")


if __name__ == "__main__":
    main()
