# =============================================================================================
# sensitivity.py: bench figures against tolerance and time step
# =============================================================================================
"""Main transients of the whole-circuit benches at tt and a fixed trim code, under simulator
settings of a study, at most --jobs runs at a time.

Usage: python3 -m txdac.sensitivity reltol [--code 15] [--out build/sensitivity]
       python3 -m txdac.sensitivity bound [--code 15] [--out build/sensitivity] [--netlists FOLDER]
                                          [--bench sfdr ...] [--jobs 3] [--table]
"""

import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy

from txdac import benches, circuit, measure, spice

TOLERANCES = ["1e-3", "1e-4", "1e-5"]

# reference and candidates of the time-step study: (reltol, largest step)
REFERENCE = ("1e-4", 10e-12)
CANDIDATES = {
    "sfdr":     [("1e-3", 20e-12), ("1e-3", 50e-12), ("1e-3", 100e-12)],
    "function": [("1e-3", 20e-12), ("1e-3", 50e-12), ("1e-3", 100e-12)],
    "glitch":   [("1e-3", 5e-12), ("1e-3", 20e-12), ("1e-3", 50e-12), ("1e-3", 100e-12)],
}
# allowed distance from the reference, by figure
ALLOWED = {
    "sfdr":     {"sfdr_dbc": 0.2},
    "function": {"code_error_lsb": 0.02},
    "glitch":   {"energy_pvs": 0.03, "energy_63_64_pvs": 0.03, "energy_191_192_pvs": 0.03},
}
# distances shown beside, not judged
SHOWN = {
    "sfdr":     [],
    "function": ["headroom_mv"],
    "glitch":   ["feedthrough_0_lsb", "feedthrough_255_lsb"],
}
RUNS = {"sfdr": benches.sfdr_run, "function": benches.function_run, "glitch": benches.glitch_run}
FIGURES = {"sfdr": benches.sfdr_figures, "function": benches.function_figures, "glitch": benches.glitch_figures}


# ---------------------------------------------------------------------------------------------
# Relative tolerance of the sfdr run
# ---------------------------------------------------------------------------------------------

def one_tolerance(reltol, code, out):
    spice.options = lambda: f"reltol={reltol} method=gear"
    corner = spice.corners()["tt_1v20_27C"]
    run = benches.sfdr_run(code)
    started = time.time()
    columns, stop = circuit.simulate(run, corner, Path(out) / f"reltol_{reltol}", minutes=600)
    seconds = time.time() - started
    figure = benches.sfdr_figures(run, columns, corner)["sfdr_dbc"]
    return reltol, figure, seconds / (run.periods + run.reset_periods), len(columns["time"])


def tolerance_study(arguments):
    with ProcessPoolExecutor(min(arguments.jobs, len(TOLERANCES))) as pool:
        results = list(pool.map(one_tolerance, TOLERANCES, [arguments.code] * 3, [arguments.out] * 3))
    for reltol, figure, per_period, points in results:
        print(f"reltol {reltol}: sfdr_dbc = {figure:.3f}, {per_period:.1f} s per period, {points} time points")


# ---------------------------------------------------------------------------------------------
# Largest time step of each bench
# ---------------------------------------------------------------------------------------------

def case_name(bench, reltol, bound):
    return f"{bench}_reltol{reltol}_bound{bound * 1e12:.0f}ps"


def one_bound(bench, reltol, bound, code, out, netlists):
    """One main transient; its figures, time points and run time, also written beside it."""
    if netlists:
        circuit.NETLIST_FOLDER = Path(netlists)
        circuit.COSIM = Path(netlists) / "txdac_decoder_cosim.vvp"
    spice.options = lambda: f"reltol={reltol} method=gear"
    corner = spice.corners()["tt_1v20_27C"]
    folder = Path(out) / case_name(bench, reltol, bound)
    run = RUNS[bench](code, bound)
    started = time.time()
    columns, stop = circuit.simulate(run, corner, folder, minutes=600)
    seconds = time.time() - started
    result = {"bench": bench, "reltol": reltol, "bound_ps": bound * 1e12, "seconds": seconds,
              "periods": run.periods + run.reset_periods, "points": len(columns["time"]),
              "netlists": str(circuit.NETLIST_FOLDER)}
    result["figures"] = FIGURES[bench](run, columns, corner)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def table(out):
    """Each finished case against its bench's reference; True where every figure is inside."""
    results = [json.loads(path.read_text()) for path in sorted(Path(out).glob("*/result.json"))]
    verdicts = {}
    for bench in CANDIDATES:
        reference = [item for item in results if item["bench"] == bench and
                     (item["reltol"], item["bound_ps"]) == (REFERENCE[0], REFERENCE[1] * 1e12)]
        rows = sorted((item for item in results if item["bench"] == bench), key=lambda item: (item["reltol"], item["bound_ps"]))
        for item in rows:
            figures = item["figures"]
            text = ", ".join(f"{name} {value:.4f}" for name, value in figures.items())
            verdict = ""
            if reference and item is not reference[0]:
                distance = {name: abs(figures[name] - reference[0]["figures"][name]) for name in ALLOWED[bench]}
                passed = all(distance[name] <= ALLOWED[bench][name] for name in distance)
                verdicts[(bench, item["bound_ps"])] = passed
                distance |= {name: abs(figures[name] - reference[0]["figures"][name]) for name in SHOWN[bench]}
                verdict = ("pass" if passed else "FAIL") + " (" + ", ".join(f"d{name} {value:.4f}" for name, value in distance.items()) + ")"
            print(f"{bench:8s} reltol {item['reltol']} bound {item['bound_ps']:5.0f} ps: {item['points']:7d} points, "
                  f"{item['seconds']:7.1f} s, {item['seconds'] / item['periods']:5.2f} s a period; {text} {verdict}")
    return verdicts


def cost(case):
    """Rough cost of a case, so that the longest runs start first and the pool ends together."""
    bench, reltol, bound = case
    return RUNS[bench](0).periods * (2 if reltol == REFERENCE[0] else 1) * max(1.0, 20e-12 / bound)


def bound_study(arguments):
    chosen = arguments.bench or list(CANDIDATES)
    cases = [(bench, *REFERENCE) for bench in chosen] + [(bench, *case) for bench in chosen for case in CANDIDATES[bench]]
    cases = [case for case in cases if not (Path(arguments.out) / case_name(*case) / "result.json").exists()]
    cases.sort(key=cost, reverse=True)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(one_bound, *case, arguments.code, arguments.out, arguments.netlists): case for case in cases}
        for future in as_completed(futures):
            try:
                result = future.result()
                print(f"done {case_name(*futures[future])}: {result['seconds']:.0f} s", flush=True)
            except (measure.MeasureError, spice.SimulationError) as error:
                print(f"failed {case_name(*futures[future])}: {error}", flush=True)
    table(arguments.out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["reltol", "bound"])
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--out", default="build/sensitivity")
    parser.add_argument("--netlists", help="folder of frozen spice/*.sp and the decoder image")
    parser.add_argument("--bench", action="append", choices=list(CANDIDATES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", action="store_true", help="print the table of finished runs only")
    arguments = parser.parse_args()
    if arguments.table:
        table(arguments.out)
    elif arguments.study == "reltol":
        tolerance_study(arguments)
    else:
        bound_study(arguments)


if __name__ == "__main__":
    main()
