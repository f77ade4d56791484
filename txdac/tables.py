# =============================================================================================
# tables.py: gm/ID and delay tables from ngspice sweeps
# =============================================================================================
"""Writes build/tables/{nmos,pmos}_CORNER.csv and inv_delay_CORNER.csv, latch_delay_CORNER.csv.

Usage: python3 -m txdac.tables [--out build/tables] [--jobs 4]
"""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from txdac import spice

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]
VSB = [0.0, 0.2, 0.45]
VDS = [0.1, 0.2, 0.3, 0.6]
VGS_STEP = 0.02
FANOUTS = [1, 2, 4, 8, 16]
COLUMNS = ["l_um", "vsb", "vds", "vgs", "id_a_per_um", "gm_id", "vdsat_v", "gds_id", "ft_hz"]


# ---------------------------------------------------------------------------------------------
# Transistor sweeps
# ---------------------------------------------------------------------------------------------

def _device_grid():
    return [(length, vsb, vds) for length in LENGTHS_UM for vsb in VSB for vds in VDS]


def transistor_deck(corner, kind):
    """One 1-um-wide device for each (L, Vsb, Vds), all on one swept gate."""
    sign = 1 if kind == "nmos" else -1
    lines = [f"* {kind} gm/ID sweep", spice.header(corner).rstrip()]
    saves = []
    for index, (length, vsb, vds) in enumerate(_device_grid()):
        lines.append(f"xm{index} d{index} g 0 b{index} sg13_lv_{kind} w=1u l={length}u ng=1")
        lines.append(f"vd{index} d{index} 0 {sign * vds}")
        lines.append(f"vb{index} b{index} 0 {-sign * vsb}")
        device = f"@n.xm{index}.nsg13_lv_{kind}"
        saves += [f"{device}[ids]", f"{device}[gm]", f"{device}[gds]", f"{device}[vdss]", f"{device}[cgg]"]
    lines.append("vg g 0 0")
    lines.append(".control")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * 1.2} {sign * VGS_STEP}")
    lines.append(f"wrdata sweep.txt {' '.join(saves)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", len(saves)


def transistor_table(corner, kind, folder):
    deck, count = transistor_deck(corner, kind)
    spice.run(deck, folder, kind)
    names = [f"v{index}" for index in range(count)]
    data = spice.read_columns(Path(folder) / "sweep.txt", names)
    rows = []
    for index, (length, vsb, vds) in enumerate(_device_grid()):
        ids, gm, gds, vdss, cgg = (data[f"v{5 * index + part}"] for part in range(5))
        for point, vg in enumerate(data["scale"]):
            current = abs(ids[point])
            if current < 1e-12:
                continue
            rows.append({
                "l_um": length, "vsb": vsb, "vds": vds, "vgs": round(abs(vg), 4),
                "id_a_per_um": current,
                "gm_id": gm[point] / current,
                "vdsat_v": abs(vdss[point]),
                "gds_id": gds[point] / current,
                "ft_hz": gm[point] / (2 * math.pi * cgg[point]) if cgg[point] > 0 else 0.0,
            })
    return rows


# ---------------------------------------------------------------------------------------------
# Delay against fanout
# ---------------------------------------------------------------------------------------------

INVERTER = """
.subckt inv a y vdd
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt latch d ck q vdd
* clocked inverter into a keeper pair, transparent while ck is high
xn1 m1 d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xn2 x ck m1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2 x ckb m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp1 m2 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1 ck ckb vdd inv
xi2 x q vdd inv
xi3 q x vdd weak
.ends
.subckt weak a y vdd
xn y a 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
xp y a vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
.ends
"""


def delay_deck(corner, cell, fanout):
    period = 2e-9
    lines = [f"* {cell} delay at fanout {fanout}", spice.header(corner).rstrip(), INVERTER,
             "vs vdd 0 {vdd}",
             f"vin src 0 pulse(0 {{vdd}} 0.2n 40p 40p {period / 2 - 40e-12} {period})",
             "xdrv src a vdd inv"]
    if cell == "inv":
        lines.append("xdut a y vdd inv")
        first, second = "fall=1", "rise=1"
    else:
        lines += [f"vd d 0 pulse(0 {{vdd}} 0.6n 40p 40p {period - 40e-12} {2 * period})", "xdut d a y vdd latch"]
        first, second = "rise=1", "rise=2"
    lines += [f"xload{index} y l{index} vdd inv" for index in range(fanout)]
    half = corner["vdd"] / 2
    lines += [".control", f"tran 1p {2 * period}",
              f"meas tran rise trig v(a) val={half} {first} targ v(y) val={half} rise=1",
              f"meas tran fall trig v(a) val={half} {second} targ v(y) val={half} fall=1",
              "echo \"delay_ps = $&rise $&fall\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_table(corner, cell, folder):
    rows = []
    for fanout in FANOUTS:
        log = spice.run(delay_deck(corner, cell, fanout), folder, f"{cell}_fo{fanout}")
        values = [line.split("=", 1)[1].split() for line in log.splitlines() if line.startswith("delay_ps =")]
        if not values or len(values[0]) != 2:
            raise spice.SimulationError(f"{cell} at fanout {fanout}: no delay measured")
        first, second = (float(value) for value in values[0])
        rows.append({"fanout": fanout, "delay_ps": round(0.5 * (first + second) * 1e12, 2),
                     "rise_ps": round(first * 1e12, 2), "fall_ps": round(second * 1e12, 2)})
    return rows


# ---------------------------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------------------------

def write(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def build(out, jobs):
    out = Path(out)
    work = out / "runs"
    tasks = []
    for name, corner in spice.corners().items():
        for kind in ("nmos", "pmos"):
            tasks.append((out / f"{kind}_{name}.csv", COLUMNS,
                          lambda corner=corner, kind=kind, name=name: transistor_table(corner, kind, work / f"{kind}_{name}")))
        for cell in ("inv", "latch"):
            tasks.append((out / f"{cell}_delay_{name}.csv", ["fanout", "delay_ps", "rise_ps", "fall_ps"],
                          lambda corner=corner, cell=cell, name=name: delay_table(corner, cell, work / f"{cell}_{name}")))
    with ThreadPoolExecutor(jobs) as pool:
        results = [(path, columns, pool.submit(task)) for path, columns, task in tasks]
    for path, columns, future in results:
        write(path, future.result(), columns)
        print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    build(arguments.out, arguments.jobs)


if __name__ == "__main__":
    main()
