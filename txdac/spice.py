# =============================================================================================
# spice.py: ngspice runs for the project's Python
# =============================================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "txdac.limits.toml"
CONFIG = ROOT / "signoff" / "txdac.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

PROCESS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
SPREAD_LIB = {None: "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}

# ngspice error lines that void a run
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {corner["name"]: corner for corner in table["corner"]}


def options():
    """The simulator options of the sign-off configuration, so runs outside it match."""
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream).get("spice", {}).get("options", "")


def header(corner, extra=""):
    """Model, temperature and supply lines of one corner, as the sign-off tool writes them."""
    models = MODELS / "models"
    res = SPREAD_LIB[corner.get("res")]
    cap = SPREAD_LIB[corner.get("cap")]
    lines = [
        f"* {corner['name']}",
        f".lib {models}/cornerMOSlv.lib {PROCESS_LIB[corner['process']]}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".option seed=1 {options()} {extra}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Start-up file that loads the kit's compact models into ngspice."""
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", minutes=30):
    """Run one deck in batch mode in its own folder and return the log; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"{path}: ngspice failed ({found[0].strip() if found else 'exit %d' % done.returncode}); see {name}.log")
    return log


def read_columns(path, names):
    """Columns of a wrdata file, by the names given to it, as lists of floats.

    wrdata writes a scale column before each vector, so a file of n vectors has 2n columns.
    """
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable line {line!r}") from error
    if not rows or any(len(row) != 2 * len(names) for row in rows):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns in every row")
    columns = {"scale": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns
