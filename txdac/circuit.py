# =============================================================================================
# circuit.py: whole-circuit decks around txdac_analog and the decoder
# =============================================================================================

import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from txdac import cellmap, floorplan, spice

CELLS = 65
PERIOD = 2.0e-9
EDGE = 40e-12
# first rising clock edge at the pin; din changes half a period before each rising edge
FIRST_EDGE = 1.0e-9
# clock to sel of the decoder's output register and sel buffer at each Liberty corner (make timing)
SEL_LAUNCH = spice.ROOT / "build" / "timing" / "sel_launch.json"
# series resistance of the sel buffer's output stage
SEL_RESISTANCE = 1000
# each sel wire, decoder pin to latch input, by cell (txdac/floorplan.py)
SEL_WIRES = [floorplan.sel_wires(cell) for cell in floorplan.cells()]
SEL_CAPACITANCE = [floorplan.capacitance(wires) for wires in SEL_WIRES]
VREF = 0.400
NOMINAL_TRIM = 16
PRINT_STEP = 20e-12
# ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device (the decoder
# and its bridges) is in it; a run's xtrtol sets it (TX DAC simulation cost and accuracy,
# Section 4)
XTRTOL = 7
# Direct Newton fails on the whole circuit after 100 iterations and dynamic gmin stepping then
# takes about 300 more; source stepping alone takes about 90. Where source stepping fails, the
# deck runs again with ngspice's own order (TX DAC simulation cost and accuracy, Section 5).
OP_OPTIONS = "noopiter gminsteps=0"
OP_FAILED = "source stepping failed"

# sources of the decks; a study points these at a frozen copy
NETLIST_FOLDER = spice.ROOT / "spice"
COSIM = spice.ROOT / "build" / "txdac_decoder_cosim.vvp"


@dataclass
class Run:
    """One whole-circuit transient: codes from t = 0, one code a period."""

    codes: list
    periods: int
    trim: int = NOMINAL_TRIM
    forced: bool = False
    force_resistance: tuple = (1.0, 2.0)
    saves: list = field(default_factory=list)
    step: float = PRINT_STEP
    bound: float = 20e-12
    xtrtol: float = XTRTOL
    supplies: bool = False
    headroom: bool = False
    reset_periods: int = 1
    initial_code: int = 128

    def edge(self, index):
        """Rising clock edge at the pin that registers code index."""
        return FIRST_EDGE + (index + self.reset_periods) * PERIOD

    @property
    def stop(self):
        return FIRST_EDGE + (self.periods + self.reset_periods) * PERIOD


def corner_from_environment():
    """Corner of a command bench: from the sign-off tool's variables, else the typical corner."""
    name = os.environ.get("SIGNOFF_CORNER", "tt_1v20_27C")
    corners = spice.corners()
    if name in corners:
        corner = dict(corners[name])
    elif all(os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "PROCESS", "TEMP", "VDD")):
        # a corner that the locked file does not name (a crossing run); signoff's header
        # carries its models, so only its values are needed here
        corner = {"name": name, "process": os.environ["SIGNOFF_PROCESS"], "temp": float(os.environ["SIGNOFF_TEMP"])}
    else:
        raise spice.SimulationError(f"unknown corner {name}")
    if os.environ.get("SIGNOFF_VDD"):
        corner["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_VDD_DIGITAL"):
        corner.setdefault("params", {})["vdd_digital"] = float(os.environ["SIGNOFF_VDD_DIGITAL"])
    return corner


def header_text(corner):
    """The sign-off tool's header where it gave one, so its models and seed are used."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else spice.header(corner)


def netlist_text():
    """Leaf cells from the sign-off tool's netlist where it gave one, then the parents."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        cells = Path(path).read_text()
    else:
        cells = "\n".join((Path(NETLIST_FOLDER) / f"{name}.sp").read_text() for name in LEAF_CELLS)
    parents = "\n".join((Path(NETLIST_FOLDER) / name).read_text() for name in ("txdac_fsbias.sp", "txdac_analog.sp"))
    return cells + "\n" + parents


LEAF_CELLS = ["txdac_opamp", "txdac_trimres", "txdac_casbias", "txdac_array", "txdac_switch",
              "txdac_latch", "txdac_clktree", "txdac_load"]


# ---------------------------------------------------------------------------------------------
# Probes inside the converter
# ---------------------------------------------------------------------------------------------

# Inner names of the schematic array and bias. An extracted array renames its inner nodes and
# devices, so every such name is kept here.
ARRAY = "xdut.xarray"
BINARY_SITE = "xs33"
# copies of the reference current into txdac_casbias, through its input straps
IREF = ["@r.xdut.xcasbias.rw0[i]", "@r.xdut.xcasbias.rw1[i]"]


def extracted():
    """Whether the array in the netlist is the reduced extraction (txdac/pexreduce.py), whose
    devices are named by their gate, drain and source nets and whose inner nets are flat."""
    return "xvbn_xs00_s_avss" in netlist_text()


def array_probes():
    """Unit Vdsat, unary cascode Vdsat, binary cascode Vdsat and each cell's source node."""
    sites = [f"xs{row}{column}" for row in range(8) for column in range(8) if f"xs{row}{column}" != BINARY_SITE]
    if extracted():
        unit = f"@n.{ARRAY}.xvbn_xs00_s_avss.nsg13_lv_nmos[vdss]"
        cascode = f"@n.{ARRAY}.xvcas_d0_xs00_s.nsg13_lv_nmos[vdss]"
        binary = [f"@n.{ARRAY}.xvcas_dl{bit}_{BINARY_SITE}_s{bit}.nsg13_lv_nmos[vdss]" for bit in range(2)]
        sources = [f"{ARRAY}.{site}_s" for site in sites] + [f"{ARRAY}.{BINARY_SITE}_s{bit}" for bit in range(2)]
    else:
        unit = f"@n.{ARRAY}.xs00.xu0.nsg13_lv_nmos[vdss]"
        cascode = f"@n.{ARRAY}.xs00.xc.nsg13_lv_nmos[vdss]"
        binary = [f"@n.{ARRAY}.{BINARY_SITE}.xc{bit}.nsg13_lv_nmos[vdss]" for bit in range(2)]
        sources = [f"{ARRAY}.{site}.s" for site in sites] + [f"{ARRAY}.{BINARY_SITE}.s{bit}" for bit in range(2)]
    return unit, cascode, binary, sources


def latch_nodes(index):
    """Nodes that the initial conditions set in one latch: the master's m and mb and the
    driver's gp and gn; the slave follows the master while the clock is low."""
    return [f"xdut.xlatch{index}.m", f"xdut.xlatch{index}.mb", f"xdut.gp{index}", f"xdut.gn{index}"]


def stacks():
    """Unit-source node, cascode drain and cascode Vdsat vector of every cell, unary then binary."""
    _, cascode, binary, sources = array_probes()
    drains = [f"xdut.d{slot}" for slot in range(63)] + [f"xdut.dl{bit}" for bit in range(2)]
    vdsats = [cascode] * 63 + binary
    return list(zip(sources, drains, vdsats))


# ---------------------------------------------------------------------------------------------
# Codes and logic levels
# ---------------------------------------------------------------------------------------------

def select_bits(code):
    """sel0 to sel64 for a code: unary slots through the cell map, then the two binary cells."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    bits = [0] * CELLS
    for slot in cellmap.slots()[:code >> 2]:
        bits[slot] = 1
    bits[63], bits[64] = code & 1, (code >> 1) & 1
    return bits


def latch_states(code, high, card=".ic"):
    """Initial conditions (or nodesets) that put every latch in the state of code, so the
    operating point starts with valid switch levels instead of undecided latches."""
    lines = []
    for index, bit in enumerate(select_bits(code)):
        on, off = (high, 0) if bit else (0, high)
        values = (on, off, on, off)
        lines.append(card + " " + " ".join(f"v({node})={value:g}" for node, value in zip(latch_nodes(index), values)))
    return lines


def _bits(code, bit):
    return (code >> bit) & 1


def _pwl(levels, high, first_change):
    """PWL of a logic signal that takes levels[n] from first_change + (n - 1) T, with real edges."""
    points = [f"0 {high * levels[0]:g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = first_change + (index - 1) * PERIOD
            points += [f"{at:.6e} {high * levels[index - 1]:g}", f"{at + EDGE:.6e} {high * levels[index]:g}"]
    return " ".join(points)


def digital_supply(corner):
    """dvdd of a corner: its vdd_digital where it sets one, else its vdd."""
    return corner.get("params", {}).get("vdd_digital", corner["vdd"])


def clock_to_sel(corner):
    """Latest clock to sel in seconds at the Liberty corner of the corner's process (tt typical,
    ss slow with its late derate, ff fast); a crossing run's process comes from SIGNOFF_PROCESS."""
    from txdac import seltiming

    return seltiming.clock_to_sel(corner["process"], SEL_LAUNCH)


# ---------------------------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------------------------

def _supplies():
    return ["* supplies", "vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {vdd_digital}", ""]


def _reference(trim, digital):
    lines = ["* reference from the bandgap through 1 kohm, static trim code",
             f"vvref vrefsrc 0 {VREF}",
             "rvref vrefsrc vref 1k"]
    lines += [f"vtrim{bit} trim{bit} 0 {digital * _bits(trim, bit):g}" for bit in range(5)]
    return lines + [""]


def _converter():
    ports = " ".join(f"sel{index}" for index in range(CELLS))
    return ["* converter", f"xdut {ports} clk vref trim4 trim3 trim2 trim1 trim0 outp outn avdd 0 dvdd 0 txdac_analog", ""]


def _forced(corner, resistance):
    low = corner["vdd"] - 0.150
    # Four-wire forcing: the source drives its pin through the path resistance and senses at
    # the pin, so the pin sits at exactly avdd - 150 mV whatever the current.
    return ["* tester force and sense, avdd - 150 mV at each pin",
            f"bforcep fp 0 v = {low:g} + 1e4 * ({low:g} - v(outp))",
            "vsensep fp fpx 0",
            f"rpathp fpx outp {resistance[0]:g}",
            f"bforcen fn 0 v = {low:g} + 1e4 * ({low:g} - v(outn))",
            "vsensen fn fnx 0",
            f"rpathn fnx outn {resistance[1]:g}", ""]


def run_deck(text, folder, name, minutes):
    """Run a deck whose operating point is found by source stepping alone; where that fails,
    run it again with ngspice's own order (direct Newton, gmin stepping, source stepping). The
    first run's log is kept beside the second's."""
    log = Path(folder) / f"{name}.log"
    # a run that times out writes no log, so an earlier run's log must not be read for it
    log.unlink(missing_ok=True)
    line = f".option klu {OP_OPTIONS}\n"
    try:
        return spice.run(text, folder, name, minutes=minutes)
    except spice.SimulationError:
        if line not in text or not log.exists() or OP_FAILED not in log.read_text():
            raise
        log.rename(Path(folder) / f"{name}_source_stepping.log")
        return spice.run(text.replace(line, ".option klu\n"), folder, name, minutes=minutes)


def _control(saves, analysis, file, settings=()):
    return [f".option klu {OP_OPTIONS}", ".control", *settings, "save " + " ".join(saves), analysis,
            f"wrdata {file} " + " ".join(_vector(name) for name in saves), ".endc", ".end"]


def _vector(name):
    return name if name.startswith(("i(", "@")) else f"v({name})"


# ---------------------------------------------------------------------------------------------
# Clocked transient
# ---------------------------------------------------------------------------------------------

def deck(run, corner, folder):
    """The deck text; copies the decoder image into folder, since ngspice lowers the case of sim_args."""
    folder = Path(folder)
    image = Path(COSIM)
    if not image.exists():
        raise spice.SimulationError(f"{image} is missing; run make first")
    link = folder / "decoder.vvp"
    link.unlink(missing_ok=True)
    shutil.copyfile(image, link)
    digital = digital_supply(corner)
    codes = [run.codes[0]] * run.reset_periods + [run.codes[index % len(run.codes)] for index in range(run.periods)]
    stop = run.stop

    lines = ["* txdac whole circuit", header_text(corner), netlist_text(), ""]
    lines += _supplies()
    lines += ["* clock and reset through 50 ohm",
              f"vclk clksrc 0 pulse(0 {{vdd_digital}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD})",
              "rclk clksrc clk 50",
              f"vrst rstsrc 0 pwl(0 {{vdd_digital}} 10p {{vdd_digital}} 50p 0 {FIRST_EDGE + (run.reset_periods - 0.5) * PERIOD:.6e} 0 "
              f"{FIRST_EDGE + (run.reset_periods - 0.5) * PERIOD + EDGE:.6e} {{vdd_digital}})",
              "rrst rstsrc rst_n 50", ""]
    lines.append("* code, changing half a period ahead of each rising edge")
    for bit in range(8):
        levels = [_bits(code, bit) for code in codes]
        lines.append(f"vdin{bit} din{bit} 0 pwl({_pwl(levels, digital, FIRST_EDGE - PERIOD / 2 + PERIOD)})")
    lines.append("")
    lines += _reference(run.trim, digital)

    lines += ["* decoder in Icarus",
              ".model decoder d_cosim simulation=\"ivlng\" sim_args=[\"./decoder.vvp\"]",
              f"+ delay={clock_to_sel(corner):.4g}",
              ".model bridgein adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2} rise_delay=1p fall_delay=1p",
              f".model bridgeout dac_bridge out_low=0 out_high={{vdd_digital}} out_undef={{vdd_digital/2}} t_rise={EDGE} t_fall={EDGE}",
              "abridgein [rst_n clk din7 din6 din5 din4 din3 din2 din1 din0] "
              "[drst dclk dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] bridgein",
              "adecoder [drst dclk dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [" +
              " ".join(f"dsel{index}" for index in reversed(range(CELLS))) + "] decoder",
              "abridgeout [" + " ".join(f"dsel{index}" for index in reversed(range(CELLS))) + "] [" +
              " ".join(f"selsrc{index}" for index in reversed(range(CELLS))) + "] bridgeout"]
    lines.append(f"* sel buffer output resistance {SEL_RESISTANCE} ohm")
    lines += [f"rsel{index} selsrc{index} sel{index} {SEL_RESISTANCE}" for index in range(CELLS)]
    lines.append("* sel wires from the floorplan (txdac/floorplan.py), decoder pin to latch input")
    for index, wires in enumerate(SEL_WIRES):
        lines += [f"* sel{index}: {floorplan.describe(wires)}", f"csel{index} sel{index} 0 {SEL_CAPACITANCE[index]:.4g}"]
    lines.append("")

    lines += _converter()
    if run.forced:
        lines += _forced(corner, run.force_resistance)
    else:
        lines += ["* pad capacitance", "cpadp outp 0 0.5p", "cpadn outn 0 0.5p", ""]

    lines.append("* latches in the reset code's state at the operating point")
    lines += latch_states(run.initial_code, digital)
    lines.append("")

    saves = ["outp", "outn", "clk", "xdut.ck0", *run.saves]
    if run.headroom:
        saves += headroom_saves()
    if run.forced:
        saves += ["i(vsensep)", "i(vsensen)"]
    if run.supplies:
        saves += ["i(vavdd)", "i(vdvdd)"]
    lines += _control(saves, f"tran {run.step:.4g} {stop:.6e} 0 {run.bound:.4g}", "wave.txt", [f"set xtrtol={run.xtrtol:g}"])
    return "\n".join(lines) + "\n", saves, stop


def headroom_saves():
    """Nodes and device values from which the smallest Vds - Vdsat of the stack is read."""
    unit, cascode, binary, _ = array_probes()
    saves = [unit, cascode, *binary, *IREF]
    for source, drain, _ in stacks():
        saves += [source, drain]
    return saves


def headroom(columns):
    """Smallest Vds - Vdsat over the run of every unit source and cascode, in volts.

    Every unit source has the same gate and size and so, mismatch aside, the same Vdsat, and
    one device gives it over time. Each cascode size (unary, 1-LSB, 2-LSB) gets its own device.
    """
    import numpy

    unit = numpy.asarray(columns[array_probes()[0]])
    worst = float("inf")
    for source, drain, vdsat in stacks():
        vs = numpy.asarray(columns[source])
        vd = numpy.asarray(columns[drain])
        worst = min(worst, float(numpy.min(vs - unit)), float(numpy.min(vd - vs - numpy.asarray(columns[vdsat]))))
    return worst


def simulate(run, corner, folder, minutes=60):
    """Run the deck in folder and return its waveforms by saved name, and the stop time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, saves, stop = deck(run, corner, folder)
    run_deck(text, folder, "whole", minutes)
    columns = spice.read_columns(folder / "wave.txt", saves)
    columns["time"] = columns.pop("scale")
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the transient stopped at {columns['time'][-1]:.4g} s, before {stop:.4g} s")
    return columns, stop


# ---------------------------------------------------------------------------------------------
# Static reading
# ---------------------------------------------------------------------------------------------

# The short reading needs only the DC current at code 255, which the latches set by their
# drivers' static levels: gp at dvdd through the on pull-up and gn at 0 V through the pull-down,
# with no DC load on either. So the deck holds the bias, the array, the loads and the switch
# pairs of txdac_analog, with each gate at that level, and takes a plain operating point. The
# latches and clock tree, which made it bistable and slow (about 12 s a reading at tt against 3 s),
# stay in the clocked readings, and the trim bench fails where the two searches pick different codes.
STATIC_BLOCKS = ("xfsbias", "xcasbias", "xarray", "xload", "xswitch")


def static_blocks():
    """The instance lines of txdac_analog that carry DC current, at top level with avss at 0."""
    text = (Path(NETLIST_FOLDER) / "txdac_analog.sp").read_text()
    body = text[text.lower().index(".subckt txdac_analog"):]
    body = body[:body.lower().index(".ends")]
    kept = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(STATIC_BLOCKS):
            kept.append(" ".join("0" if word in ("avss", "dvss") else word for word in words))
    switches = [line for line in kept if line.lower().startswith("xswitch")]
    if len(switches) != CELLS or not all(any(line.lower().startswith(name) for line in kept) for name in STATIC_BLOCKS):
        raise spice.SimulationError("txdac_analog.sp does not hold the bias, array, loads and 65 switch pairs")
    return kept


def static_deck(code, trim, corner):
    """Operating point at a code of the bias, array, loads and switch pairs, each switch gate at
    its driver's static level; pins forced four-wire as in the clocked reading."""
    digital = digital_supply(corner)
    lines = ["* txdac bias, array, loads and switches, operating point", header_text(corner), netlist_text(), ""]
    lines += _supplies()
    lines += _reference(trim, digital)
    lines += ["* blocks of txdac_analog that carry DC current", *static_blocks(), ""]
    lines.append(f"* switch gates at the drivers' static levels for code {code}")
    for index, bit in enumerate(select_bits(code)):
        lines += [f"vgp{index} gp{index} 0 {digital * bit:g}", f"vgn{index} gn{index} 0 {digital * (1 - bit):g}"]
    lines.append("")
    lines += _forced(corner, (1.0, 2.0))
    saves = ["i(vsensep)", "i(vsensen)"]
    lines += _control(saves, "op", "static.txt")
    return "\n".join(lines) + "\n", saves


def operating_point(code, trim, corner, folder, minutes=20):
    """The sense currents of the static reading by saved name."""
    folder = Path(folder)
    text, saves = static_deck(code, trim, corner)
    run_deck(text, folder, "static", minutes)
    columns = spice.read_columns(folder / "static.txt", saves)
    columns.pop("scale", None)
    if any(len(columns[name]) != 1 for name in saves):
        raise spice.SimulationError(f"{folder}: the static reading holds no single operating point")
    return columns
