# =============================================================================================
# sensitivity.py: bench figures against tolerance, time step and trtol
# =============================================================================================
"""Main transients of the whole-circuit benches at tt and a fixed trim code, under simulator
settings of a study, at most --jobs runs at a time. A setting is (reltol, largest step,
xtrtol); xtrtol is the trtol that ngspice uses once XSPICE devices are in the circuit (it
lowers it to 1 unless told otherwise).

The corner study runs the reference, the setting before this one and the bench's own setting at
another corner, with the trim code that the search finds there.

Usage: python3 -m txdac.sensitivity {step,reltol,corner} [--corner tt_1v20_27C] [--code 15]
                                    [--out build/sensitivity] [--netlists FOLDER]
                                    [--bench sfdr ...] [--jobs 3] [--table]
"""

import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from txdac import benches, circuit, measure, spice, trim

# reference of the step study: tight tolerance, small step, ngspice's own trtol with XSPICE
REFERENCE = ("1e-4", 10e-12, 1)
STEP_CANDIDATES = {
    "sfdr":     [("1e-3", 100e-12, 1), ("1e-3", 50e-12, 7), ("1e-3", 100e-12, 7), ("1e-3", 100e-12, 14),
                 ("1e-3", 100e-12, 20)],
    "function": [("1e-3", 100e-12, 1), ("1e-3", 50e-12, 7), ("1e-3", 100e-12, 7), ("1e-3", 100e-12, 14),
                 ("1e-3", 100e-12, 20)],
    "glitch":   [("1e-3", 20e-12, 1), ("1e-3", 20e-12, 7), ("1e-3", 50e-12, 7), ("1e-3", 50e-12, 1),
                 ("1e-3", 100e-12, 1)],
    "trim":     [("1e-3", 20e-12, 1), ("1e-3", 20e-12, 7), ("1e-3", 100e-12, 7), ("1e-3", 100e-12, 14),
                 ("1e-3", 100e-12, 20)],
}
# the setting of each bench before the second round of the step study
PREVIOUS = {
    "sfdr":     ("1e-3", 100e-12, 7),
    "function": ("1e-3", 100e-12, 7),
    "glitch":   ("1e-3", 20e-12, 1),
    "trim":     ("1e-3", 100e-12, 7),
}
TYPICAL = "tt_1v20_27C"
# the tolerance study runs at each bench's own step and xtrtol
TOLERANCES = ["1e-3", "1e-4", "1e-5"]
# allowed distance from the reference, by figure
ALLOWED = {
    "sfdr":     {"sfdr_dbc": 0.2},
    "function": {"code_error_lsb": 0.02},
    "glitch":   {"energy_pvs": 0.03, "energy_63_64_pvs": 0.03, "energy_191_192_pvs": 0.03},
    # a tenth of the 0.1 % to which the trim reading settles
    "trim":     {"ifs_ma": 0.0006},
}
# distances shown beside, not judged
SHOWN = {
    "sfdr":     ["analog_mw"],
    "function": ["headroom_mv"],
    "glitch":   ["feedthrough_0_lsb", "feedthrough_255_lsb"],
    "trim":     [],
}
BENCHES = list(ALLOWED)


def own_setting(bench):
    """The setting that the bench runs at in CI."""
    run = RUNS[bench](0)
    return ("1e-3", run.bound, run.xtrtol)


def trim_run(code, bound=trim.BOUND):
    return trim.reading_run(code, trim.RECHECK_PERIODS, bound)


def trim_figures(run, columns, corner):
    return {"ifs_ma": trim.reading_averages(run, columns, corner)[-1] * 1e3}


RUNS = {"sfdr": benches.sfdr_run, "function": benches.function_run, "glitch": benches.glitch_run, "trim": trim_run}
FIGURES = {"sfdr": benches.sfdr_figures, "function": benches.function_figures, "glitch": benches.glitch_figures,
           "trim": trim_figures}


def case_name(bench, reltol, bound, xtrtol, corner=TYPICAL):
    name = f"{bench}_reltol{reltol}_bound{bound * 1e12:.0f}ps_xtrtol{xtrtol:g}"
    return name if corner == TYPICAL else f"{name}_{corner}"


def one_case(bench, reltol, bound, xtrtol, code, out, netlists, corner_name=TYPICAL):
    """One main transient; its figures, time points and run time, also written beside it."""
    if netlists:
        circuit.NETLIST_FOLDER = Path(netlists)
        circuit.COSIM = Path(netlists) / "txdac_decoder_cosim.vvp"
    spice.options = lambda: f"reltol={reltol} method=gear"
    corner = spice.corners()[corner_name]
    folder = Path(out) / case_name(bench, reltol, bound, xtrtol, corner_name)
    run = RUNS[bench](code, bound)
    run.xtrtol = xtrtol
    started = time.time()
    columns, stop = circuit.simulate(run, corner, folder, minutes=600)
    seconds = time.time() - started
    result = {"bench": bench, "corner": corner_name, "code": code, "reltol": reltol, "bound_ps": bound * 1e12,
              "xtrtol": xtrtol, "seconds": seconds,
              "periods": run.periods + run.reset_periods, "points": len(columns["time"]),
              "netlists": str(circuit.NETLIST_FOLDER), "extracted": circuit.extracted()}
    result["figures"] = FIGURES[bench](run, columns, corner)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def setting(item):
    return (item["reltol"], item["bound_ps"], item["xtrtol"])


def table(out):
    """Each finished case against its bench's reference; True where every figure is inside."""
    results = [json.loads(path.read_text()) for path in sorted(Path(out).glob("*/result.json"))]
    verdicts = {}
    reference_key = (REFERENCE[0], REFERENCE[1] * 1e12, REFERENCE[2])
    corners = sorted({item.get("corner", TYPICAL) for item in results}, key=lambda name: name != TYPICAL)
    for bench, corner in ((bench, corner) for corner in corners for bench in BENCHES):
        chosen = [item for item in results if item["bench"] == bench and item.get("corner", TYPICAL) == corner]
        reference = [item for item in chosen if setting(item) == reference_key]
        rows = sorted(chosen, key=setting)
        for item in rows:
            figures = item["figures"]
            text = ", ".join(f"{name} {value:.4f}" for name, value in figures.items())
            verdict = ""
            if reference and item is not reference[0]:
                distance = {name: abs(figures[name] - reference[0]["figures"][name]) for name in ALLOWED[bench]}
                passed = all(distance[name] <= ALLOWED[bench][name] for name in distance)
                verdicts[(bench, corner, *setting(item))] = passed
                distance |= {name: abs(figures[name] - reference[0]["figures"][name]) for name in SHOWN[bench]}
                verdict = ("pass" if passed else "FAIL") + " (" + ", ".join(f"d{name} {value:.4f}" for name, value in distance.items()) + ")"
            print(f"{bench:8s} {corner} reltol {item['reltol']} bound {item['bound_ps']:4.0f} ps xtrtol {item['xtrtol']:g}: "
                  f"{item['points']:7d} points, {item['seconds']:7.1f} s, {item['seconds'] / item['periods']:5.2f} s a period; "
                  f"{text} {verdict}")
    return verdicts


def cost(case):
    """Rough cost of a case, so that the longest runs start first and the pool ends together."""
    bench, reltol, bound, xtrtol = case
    tighter = {"1e-3": 1, "1e-4": 2, "1e-5": 4}[reltol]
    return RUNS[bench](0, bound).periods * tighter * max(1.0, 20e-12 / bound) / (1 if xtrtol == 1 else 2)


def cases(study, chosen):
    if study == "step":
        return [(bench, *REFERENCE) for bench in chosen] + [(bench, *case) for bench in chosen for case in STEP_CANDIDATES[bench]]
    if study == "corner":
        return [(bench, *case) for bench in chosen for case in (REFERENCE, PREVIOUS[bench], own_setting(bench))]
    return [(bench, reltol, *own_setting(bench)[1:]) for bench in chosen for reltol in TOLERANCES]


def study(arguments):
    todo = sorted(set(cases(arguments.study, arguments.bench or BENCHES)))
    todo = [case for case in todo if not (Path(arguments.out) / case_name(*case, arguments.corner) / "result.json").exists()]
    todo.sort(key=cost, reverse=True)
    with ProcessPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(one_case, *case, arguments.code, arguments.out, arguments.netlists, arguments.corner): case
                   for case in todo}
        for future in as_completed(futures):
            name = case_name(*futures[future], arguments.corner)
            try:
                result = future.result()
                print(f"done {name}: {result['seconds']:.0f} s", flush=True)
            except (measure.MeasureError, spice.SimulationError, trim.TrimError) as error:
                print(f"failed {name}: {error}", flush=True)
    table(arguments.out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["step", "reltol", "corner"])
    parser.add_argument("--corner", default=TYPICAL, help="the locked corner of the runs")
    parser.add_argument("--code", type=int, default=15, help="trim code, the one that the search finds at the corner")
    parser.add_argument("--out", default="build/sensitivity")
    parser.add_argument("--netlists", help="folder of frozen spice/*.sp and the decoder image")
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", action="store_true", help="print the table of finished runs only")
    arguments = parser.parse_args()
    if arguments.table:
        table(arguments.out)
    else:
        study(arguments)


if __name__ == "__main__":
    main()
