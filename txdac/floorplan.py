# =============================================================================================
# floorplan.py: macro floorplan and the wire loads taken from it
# =============================================================================================
"""Usage: python3 -m txdac.floorplan [--figures] [--plot doc/floorplan.png]"""

import argparse
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from txdac import arraylayout
from txdac.arraynet import BINARY_SITE, SIZE, unary_sites

ROOT = Path(__file__).resolve().parent.parent
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

CELLS = 65

# ---------------------------------------------------------------------------------------------
# Interconnect
# ---------------------------------------------------------------------------------------------

# Magic's layer names in the kit's extraction style
MAGIC_NAMES = {"Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4",
               "Metal5": "allm5", "TopMetal1": "allm6", "TopMetal2": "allm7"}

# sheet resistance at typical, ohm/sq (libs.tech/parasitics/itf, Magic's extraction style)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}


@dataclass(frozen=True)
class Coefficients:
    """Nominal capacitance of one metal: area aF/um2 and perimeter aF/um to substrate,
    sidewall coupling sidewall / (separation + offset) aF/um."""

    area: float
    perimeter: float
    sidewall: float
    offset: float


def read_tech(text):
    """Capacitance coefficients of every metal from the nominal section, 'variants ()', of the
    kit's Magic extraction file."""
    found = {}
    inside = False
    pattern = re.compile(r"^default(sidewall|areacap|perimeter)\s+(\S+)\s+(\S+)\s+(-?[\d.]+)(?:\s+(-?[\d.]+))?\s*$")
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("variants"):
            if inside:
                break
            inside = line == "variants ()"
            continue
        match = pattern.match(line) if inside else None
        if match:
            kind, layer, _, value, offset = match.groups()
            found.setdefault(layer, {})[kind] = float(value)
            if kind == "sidewall":
                if offset is None:
                    raise ValueError(f"sidewall of {layer} has no offset")
                found[layer]["offset"] = float(offset)
    table = {}
    for metal, layer in MAGIC_NAMES.items():
        values = found.get(layer, {})
        missing = {"areacap", "perimeter", "sidewall", "offset"} - set(values)
        if missing:
            raise ValueError(f"the nominal section has no {', '.join(sorted(missing))} for {metal} ({layer})")
        table[metal] = Coefficients(values["areacap"], values["perimeter"], values["sidewall"], values["offset"])
    return table


@functools.cache
def kit_coefficients():
    if not TECH.is_file():
        raise FileNotFoundError(f"{TECH} is missing; set PDK_ROOT to the kit")
    return read_tech(TECH.read_text())


def per_um(metal, width, spacings=(), table=None):
    """Capacitance of a line to ground in aF/um: area and both edges to substrate, plus the
    sidewall coupling to each neighbour at its spacing, counted to ground."""
    table = table or kit_coefficients()
    if metal not in table:
        raise KeyError(f"unknown metal {metal!r}")
    if width <= 0 or any(spacing <= 0 for spacing in spacings):
        raise ValueError(f"{metal}: width {width} and spacings {spacings} must be positive")
    coefficients = table[metal]
    sidewall = sum(coefficients.sidewall / (spacing + coefficients.offset) for spacing in spacings)
    return coefficients.area * width + 2 * coefficients.perimeter + sidewall


@dataclass(frozen=True)
class Wire:
    """One straight run of one metal; spacings are its same-layer neighbours."""

    metal: str
    width: float
    length: float
    spacings: tuple = ()

    def __post_init__(self):
        if self.metal not in SHEET:
            raise KeyError(f"unknown metal {self.metal!r}")
        if self.length < 0:
            raise ValueError(f"{self.metal}: negative length {self.length}")

    @property
    def per_um(self):
        return per_um(self.metal, self.width, self.spacings)

    @property
    def capacitance(self):
        """Farads."""
        return self.per_um * self.length * 1e-18

    @property
    def resistance(self):
        """Ohms."""
        return SHEET[self.metal] * self.length / self.width

    def describe(self):
        beside = f", neighbours at {'/'.join(f'{spacing:.3g}' for spacing in self.spacings)} um" if self.spacings else ""
        return f"{self.metal} {self.width:g} um{beside}, {self.length:.2f} um at {self.per_um:.1f} aF/um"


def capacitance(wires):
    return sum(wire.capacitance for wire in wires)


def describe(wires):
    return " + ".join(wire.describe() for wire in wires if wire.length > 0)


# ---------------------------------------------------------------------------------------------
# Block sizes from their devices
# ---------------------------------------------------------------------------------------------

ROW = 3.78                       # sg13g2_stdcell row height
DEVICE_AREA = 12.96 * ROW / 32   # sg13g2_dfrbpq_1: 32 devices in 12.96 x 3.78 um
ROUTING = 1.5                    # analog blocks: wiring and guard rings over the devices
SPACE = 0.5                      # around each device


def mos_outline(width, length, fingers):
    """Across the fingers and along them, as arraylayout draws a device with its gate bar."""
    across = 2 * arraylayout.END + fingers * length + (fingers - 1) * arraylayout.MIDDLE
    along = width / fingers + arraylayout.BAR_GAP + arraylayout.BAR
    return across, along


MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def device_area(line):
    """Footprint in um2 of one device line of a block netlist, with SPACE around it; 0 for a
    subcircuit of the project, which is sized from its own file."""
    words = line.split()
    values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
    model = next((word for word in words[1:] if "=" not in word and word in MODELS), None)
    if model is None:
        if words[-1].startswith("txdac_"):
            return 0.0
        raise ValueError(f"no known device in {line!r}")
    width, length = float(values["w"]), float(values["l"])
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        across, along = mos_outline(width, length, int(values.get("ng", 1)))
    elif model == "rppd":
        # folded body, contact heads 0.6 um at each end
        across, along = width, length + 1.2
    else:
        # MIM plate with its 0.6 um Metal5 enclosure
        across, along = width + 1.2, length + 1.2
    return (across + SPACE) * (along + SPACE)


def block_area(*names):
    """Footprint of the devices in spice/<name>.sp, times ROUTING."""
    total = 0.0
    for name in names:
        for line in (ROOT / "spice" / f"{name}.sp").read_text().splitlines():
            if line.lower().startswith("x"):
                total += device_area(line)
    return ROUTING * total


def device_count(name):
    return sum(1 for line in (ROOT / "spice" / f"{name}.sp").read_text().splitlines()
               if line.lower().startswith("x") and any(model in line.split() for model in MODELS[:2]))


# switch pair: two 8u/0.13u devices of two 4 um fingers, stacked with their gate bars facing
# each other at mid-height, so both gate pins sit on the cell's centre line
SWITCH_W, SWITCH_L, SWITCH_NG = 8.0, 0.13, 2
SWITCH_WIDTH = mos_outline(SWITCH_W, SWITCH_L, SWITCH_NG)[0] + 0.28
SWITCH_HEIGHT = 2 * mos_outline(SWITCH_W, SWITCH_L, SWITCH_NG)[1] + SPACE
GATE_PIN = SWITCH_HEIGHT / 2

# Latch and driver at the flip-flop's density (DEVICE_AREA) in three cell rows. The width holds
# the latch's 30 devices and fits the 4.11 um pitch of two latches a row in the binary column's
# nine-switch pitch; the slave clock's rhigh strip, 0.5 by 7 um, runs up the cell's height.
LATCH_HEIGHT = 3 * ROW
LATCH_WIDTH = 4.1

# Fixed for the latch bench: each latch sits over its switch, and gp and gn run straight up in
# Metal3, 0.2 um wide and 1.0 um from the partner, 6.0 um to the near row and 22.0 um to the far.
GATE_METAL, GATE_WIDTH, GATE_SPACING = "Metal3", 0.2, 1.0
GATE_NEAR, GATE_FAR = 6.0, 22.0

# decoder: Yosys's cell area of the decoder with its 65 sel buffers and row clock gates, 293
# cells from synth -flatten and abc on the typical Liberty (flow/decoder_power.sh's synthesis
# as of commit d8c225f), at 70 % utilisation and as wide as the latch rows
DECODER_CELL_AREA = 5646.262
DECODER_UTILISATION = 0.70

DRAIN_GAP = 1.0                  # array's switch edge to the switch row
SEL_GAP = 2.0                    # far latch row to the decoder, for the sel jogs
SIDE_GAP = 2.0                   # array's spines to the bias blocks, row end to the loads

# Output bus: TopMetal1, 5 um wide at the kit's minimum spacing of 1.64 um, keeps the drop
# from the far end of the row to the loads under 2 mV at 6 mA.
BUS_METAL, BUS_WIDTH, BUS_SPACING = "TopMetal1", 5.0, 1.64
FULL_SCALE = 6.0e-3

# switch drain strap: the Metal1 column over one 4 um drain finger, between two source
# columns 0.25 um away; the via stack up to the bus is left out
STRAP = (arraylayout.COLUMN, SWITCH_W / SWITCH_NG, (0.25, 0.25))

# drain lines: the array's Metal3 track runs on to the switch between its neighbours, then a
# Metal4 jog across to the switch's source pin
TRACK_SPACING = arraylayout.TRACK_PITCH - arraylayout.TRACK_WIDTH

# sel: Metal5 down from the decoder pin, one Metal4 jog in the gap above the far row
SEL_METAL, SEL_JOG, SEL_WIDTH = "Metal5", "Metal4", 0.3

# clock tree: Metal4 in the channel's tracks at 1 um pitch, local trunks in Metal2, stubs to
# the ck pins in Metal3
TREE_METAL, TREE_WIDTH, TREE_SPACINGS = "Metal4", 0.5, (0.5, 0.5)
TRUNK_METAL, TRUNK_WIDTH = "Metal2", 0.3
STUB_METAL, STUB_WIDTH = "Metal3", 0.2
LEAF_WIDTH = 5.0                 # leaf driver and its dummy ck load, one cell row tall

# cell currents at full scale, A
UNARY_CURRENT = 4 * FULL_SCALE / 255
BINARY_CURRENT = (FULL_SCALE / 255, 2 * FULL_SCALE / 255)

# delay of the latch and driver against gate load at ss_1v14_m40C (274 ps bare, 410 ps at 20 fF)
DELAY_PER_FF = 6.8e-12


# ---------------------------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------------------------

SITES = SIZE + 2 * arraylayout.RING
ARRAY_WIDTH = SITES * arraylayout.SITE_X
ARRAY_HEIGHT = SITES * arraylayout.SITE_Y


def drain_port(index):
    return f"d{index}" if index < 63 else f"dl{index - 63}"


def drain_track(index):
    """Array column and Metal3 track of cell index's drain."""
    if index < 63:
        row, column = unary_sites()[index]
        return column, row + 1
    if index == 63:
        return BINARY_SITE[1], BINARY_SITE[0] + 1
    if index == 64:
        return BINARY_SITE[1], arraylayout.LAST_TRACK
    raise ValueError(f"no cell {index}")


PORTS = [drain_port(index) for index in range(CELLS)]


@functools.cache
def drawn_tracks():
    """x and top end of every drain port's Metal3 track in the drawn array."""
    top = next(cell for cell in arraylayout.layout().cells if cell.name == "txdac_array")
    labels = {label.text: label.origin for label in top.labels if label.layer == arraylayout.METAL3[0]}
    tracks = {}
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) != arraylayout.METAL3:
            continue
        (left, bottom), (right, upper) = polygon.bounding_box()
        for name, (x, y) in labels.items():
            if name in PORTS and left <= x <= right and bottom <= y <= upper:
                tracks[name] = ((left + right) / 2, upper)
    if set(tracks) != set(PORTS):
        raise ValueError(f"drain tracks without a label: {sorted(set(PORTS) - set(tracks))}")
    return tracks


@functools.cache
def switch_edge():
    """y of the array's switch edge, where every drain track ends."""
    tops = {round(upper, 6) for _, upper in drawn_tracks().values()}
    if len(tops) != 1:
        raise ValueError(f"drain tracks end at different heights: {sorted(tops)}")
    return tops.pop()


# ---------------------------------------------------------------------------------------------
# Cells: switch, latch
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    index: int
    port: str
    column: int
    track: int
    track_x: float
    position: int
    x: float
    row: str

    @property
    def gate_length(self):
        return GATE_NEAR if self.row == "near" else GATE_FAR


@functools.cache
def cells():
    """The 65 cells by index, each with its switch and latch centred at x."""
    tracks = {index: drain_track(index) for index in range(CELLS)}
    xs = {index: arraylayout.track_x(*tracks[index]) for index in range(CELLS)}
    for index, x in xs.items():
        drawn = drawn_tracks()[drain_port(index)][0]
        if abs(drawn - x) > 1e-6:
            raise ValueError(f"{drain_port(index)}: track_x gives {x}, the layout {drawn}")
    order = sorted(range(CELLS), key=lambda index: xs[index])
    positions = {index: position for position, index in enumerate(order)}
    found = []
    for index in range(CELLS):
        column = tracks[index][0]
        members = sorted((other for other in range(CELLS) if tracks[other][0] == column), key=lambda other: xs[other])
        left = (column + arraylayout.RING) * arraylayout.SITE_X
        x = left + (members.index(index) + 0.5) * arraylayout.SITE_X / len(members)
        found.append(Cell(index, drain_port(index), column, tracks[index][1], xs[index], positions[index], x,
                          "near" if positions[index] % 2 == 0 else "far"))
    return found


def by_position():
    return sorted(cells(), key=lambda cell: cell.position)


# ---------------------------------------------------------------------------------------------
# Rows, bottom to top
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    switch_bottom: float
    gate_y: float
    near_bottom: float
    near_top: float
    far_bottom: float
    far_top: float
    decoder_bottom: float
    decoder_top: float
    decoder_left: float
    decoder_right: float
    row_left: float
    row_right: float


def decoder_size(width):
    rows = math.ceil(DECODER_CELL_AREA / DECODER_UTILISATION / width / ROW)
    return width, rows * ROW


@functools.cache
def plan():
    switch_bottom = switch_edge() + DRAIN_GAP
    gate_y = switch_bottom + GATE_PIN
    near_bottom = gate_y + GATE_NEAR
    far_bottom = gate_y + GATE_FAR
    near_top, far_top = near_bottom + LATCH_HEIGHT, far_bottom + LATCH_HEIGHT
    row_left = (arraylayout.RING) * arraylayout.SITE_X
    row_right = (SIZE + arraylayout.RING) * arraylayout.SITE_X
    width, height = decoder_size(row_right - row_left)
    decoder_bottom = far_top + SEL_GAP
    result = Plan(switch_bottom, gate_y, near_bottom, near_top, far_bottom, far_top, decoder_bottom,
                  decoder_bottom + height, row_left, row_left + width, row_left, row_right)
    check(result)
    return result


def check(result):
    """Rows must not overlap, the channel must hold the leaf drivers, and each latch its devices."""
    if result.near_bottom < result.switch_bottom + SWITCH_HEIGHT:
        raise ValueError("the near latch row overlaps the switch row")
    if result.far_bottom - result.near_top < ROW:
        raise ValueError(f"the clock channel, {result.far_bottom - result.near_top:.2f} um, cannot hold a leaf driver")
    needed = device_count("txdac_latch") * DEVICE_AREA
    if LATCH_WIDTH * LATCH_HEIGHT < needed:
        raise ValueError(f"txdac_latch needs {needed:.1f} um2, its outline holds {LATCH_WIDTH * LATCH_HEIGHT:.1f}")
    found = by_position()
    for row in ("near", "far"):
        members = [cell for cell in found if cell.row == row]
        for left, right in zip(members, members[1:]):
            if right.x - left.x < LATCH_WIDTH:
                raise ValueError(f"latches of cells {left.index} and {right.index} overlap")
    for left, right in zip(found, found[1:]):
        if right.x - left.x < SWITCH_WIDTH:
            raise ValueError(f"switches of cells {left.index} and {right.index} overlap")


def latch_bottom(cell):
    return plan().near_bottom if cell.row == "near" else plan().far_bottom


# ---------------------------------------------------------------------------------------------
# Wires of each cell
# ---------------------------------------------------------------------------------------------

def gate_wire(cell):
    """gp or gn of one cell, driver to switch gate."""
    return Wire(GATE_METAL, GATE_WIDTH, cell.gate_length, (GATE_SPACING,))


def drain_wires(cell):
    """Array edge to the switch's source pin: the track's run, then the jog to the switch."""
    return (Wire("Metal3", arraylayout.TRACK_WIDTH, DRAIN_GAP, (TRACK_SPACING, TRACK_SPACING)),
            Wire("Metal4", arraylayout.TRACK_WIDTH, abs(cell.x - cell.track_x)))


def strap_wire():
    """One switch output, outp or outn, inside the switch."""
    width, length, spacings = STRAP
    return Wire("Metal1", width, length, spacings)


def sel_pin_x(cell):
    """Decoder pins along its lower edge at an even pitch, in drain-track order."""
    result = plan()
    pitch = (result.decoder_right - result.decoder_left) / CELLS
    return result.decoder_left + (cell.position + 0.5) * pitch


def sel_wires(cell):
    """Decoder pin to the latch's sel pin, on the latch's upper edge."""
    result = plan()
    latch_top = result.near_top if cell.row == "near" else result.far_top
    spacing = (result.decoder_right - result.decoder_left) / CELLS - SEL_WIDTH
    return (Wire(SEL_METAL, SEL_WIDTH, result.decoder_bottom - latch_top, (spacing, spacing)),
            Wire(SEL_JOG, SEL_WIDTH, abs(sel_pin_x(cell) - cell.x)))


# ---------------------------------------------------------------------------------------------
# Output bus and loads
# ---------------------------------------------------------------------------------------------

def load_outline():
    """Both rppd loads, one above the other, beyond the row's right end."""
    across, along = 0.0, 0.0
    for line in (ROOT / "spice" / "txdac_load.sp").read_text().splitlines():
        if line.lower().startswith("x"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            across = max(across, float(values["w"]) + SPACE)
            along += float(values["l"]) + 1.2 + SPACE
    left = plan().row_right + SIDE_GAP
    bottom = plan().switch_bottom
    return left, bottom, left + across, bottom + ROUTING * along


def bus_wire():
    """outp or outn from the row's first switch to the loads."""
    return Wire(BUS_METAL, BUS_WIDTH, load_outline()[0] - by_position()[0].x, (BUS_SPACING,))


def cell_current(cell):
    return UNARY_CURRENT if cell.index < 63 else BINARY_CURRENT[cell.index - 63]


def line_drop(taps, end, ohms_per_um):
    """Largest drop along a line fed from its end at x = end, V, for taps of (x, current): each
    current runs from its tap to the end, so a tap sees the drop of every stretch it shares."""
    if not taps:
        raise ValueError("a line with no taps")
    if any(x > end for x, _ in taps):
        raise ValueError("a tap lies beyond the line's end")
    return max(sum(current * ohms_per_um * (end - max(x, other)) for other, current in taps) for x, _ in taps)


def bus_drop():
    """Largest drop along the output bus at full scale, V."""
    taps = [(cell.x, cell_current(cell)) for cell in cells()]
    return line_drop(taps, load_outline()[0], SHEET[BUS_METAL] / BUS_WIDTH)


# ---------------------------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    start: str
    end: str
    x0: float
    x1: float
    wire: Wire


@dataclass(frozen=True)
class Leaf:
    column: int
    x: float
    node: str
    taps: tuple          # (cell index or None for the dummy, x)


def channel_y():
    return (plan().near_top + plan().far_bottom) / 2


def leaf_x(column):
    return (column + arraylayout.RING + 0.5) * arraylayout.SITE_X


def buffer_outline():
    """Input chain, taper and root driver at the channel's left end."""
    right = plan().row_left - 2.5
    return 1.0, plan().near_bottom, right, plan().far_top


def clock_tree():
    """Feed from the root driver to the tree's root, then three levels of equal branches to
    one leaf driver over each array column. Tree nodes are named by their path (t, t0, t01, ...)."""
    levels = int(math.log2(SIZE))
    if 2 ** levels != SIZE:
        raise ValueError("a balanced binary tree needs a power of two of leaves")
    root = (leaf_x(0) + leaf_x(SIZE - 1)) / 2
    segments = [Segment("root", "t", buffer_outline()[2], root,
                        Wire(TREE_METAL, TREE_WIDTH, root - buffer_outline()[2], TREE_SPACINGS))]
    nodes = {"t": root}
    for level in range(1, levels + 1):
        half = arraylayout.SITE_X * SIZE / 2 ** (level + 1)
        for parent in [name for name in nodes if len(name) == level]:
            for bit, sign in (("0", -1), ("1", 1)):
                child = parent + bit
                nodes[child] = nodes[parent] + sign * half
                segments.append(Segment(parent, child, nodes[parent], nodes[child],
                                        Wire(TREE_METAL, TREE_WIDTH, half, TREE_SPACINGS)))
    leaves = []
    for column in range(SIZE):
        node = "t" + format(column, f"0{levels}b")
        if abs(nodes[node] - leaf_x(column)) > 1e-9:
            raise ValueError(f"leaf {node} is not over column {column}")
        members = sorted((cell for cell in cells() if cell.column == column), key=lambda cell: cell.x)
        taps = [(cell.index, cell.x) for cell in members]
        taps += [(None, leaf_x(column))] * (leaf_load() - len(members))
        leaves.append(Leaf(column, leaf_x(column), node, tuple(taps)))
    return segments, leaves


def leaf_load():
    """Latch clock inputs on every leaf: the largest column's, dummies making up the rest."""
    counts = [sum(1 for cell in cells() if cell.column == column) for column in range(SIZE)]
    return max(counts)


def path_length(segments, leaf):
    """Tree wire from the root to a leaf driver's input."""
    ends = {segment.end: segment for segment in segments}
    total, node = 0.0, leaf.node
    while node in ends and node != "t":
        total += ends[node].wire.length
        node = ends[node].start
    if node != "t":
        raise ValueError(f"{leaf.node} does not reach the root")
    return total


def trunk_wire(length):
    return Wire(TRUNK_METAL, TRUNK_WIDTH, length)


def stub_wire():
    """Local trunk, on the channel's centre line, to a latch's ck pin on its edge."""
    return Wire(STUB_METAL, STUB_WIDTH, channel_y() - plan().near_top)


# ---------------------------------------------------------------------------------------------
# Bias blocks
# ---------------------------------------------------------------------------------------------

# the array's west vbn spine, as arraylayout draws it
SPINE_X = -4.0


def bias_outlines():
    """fsbias (with its op-amp and trim resistor) and casbias, stacked at the array's left
    side, casbias at the top beside the vbn and vcas spine ends."""
    right = SPINE_X - arraylayout.LINE_WIDTH / 2 - SIDE_GAP
    bottom, top = -arraylayout.RING_TAP, switch_edge()
    fsbias = block_area("txdac_fsbias", "txdac_opamp", "txdac_trimres")
    casbias = block_area("txdac_casbias")
    width = (fsbias + casbias) / (top - bottom)
    split = bottom + (top - bottom) * fsbias / (fsbias + casbias)
    return {"txdac_fsbias": (right - width, bottom, right, split), "txdac_casbias": (right - width, split, right, top)}


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------

def figures():
    result = plan()
    found = cells()
    gates = {cell.row: capacitance([gate_wire(cell)]) for cell in found}
    sels = [capacitance(sel_wires(cell)) for cell in found]
    sel_lengths = [sum(wire.length for wire in sel_wires(cell)) for cell in found]
    drains = [capacitance(drain_wires(cell)) for cell in found]
    segments, leaves = clock_tree()
    paths = [path_length(segments, leaf) for leaf in leaves]
    levels = {}
    for segment in segments[1:]:
        levels.setdefault(len(segment.end) - 1, set()).add(round(segment.wire.length, 6))
    left, bottom, right, top = macro_outline()
    values = {
        "macro_width_um": right - left,
        "macro_height_um": top - bottom,
        "array_width_um": ARRAY_WIDTH,
        "array_height_um": ARRAY_HEIGHT,
        "switch_edge_um": switch_edge(),
        "switch_pitch_min_um": min(b.x - a.x for a, b in zip(by_position(), by_position()[1:])),
        "drain_offset_max_um": max(abs(cell.x - cell.track_x) for cell in found),
        "latch_um2": LATCH_WIDTH * LATCH_HEIGHT,
        "channel_um": result.far_bottom - result.near_top,
        "decoder_width_um": result.decoder_right - result.decoder_left,
        "decoder_height_um": result.decoder_top - result.decoder_bottom,
        "decoder_utilisation": DECODER_CELL_AREA / ((result.decoder_right - result.decoder_left) * (result.decoder_top - result.decoder_bottom)),
        "gate_near_um": GATE_NEAR,
        "gate_far_um": GATE_FAR,
        "gate_near_ff": gates["near"] * 1e15,
        "gate_far_ff": gates["far"] * 1e15,
        "gate_spread_ps_ss_1v14_m40C": (gates["far"] - gates["near"]) * 1e15 * DELAY_PER_FF * 1e12,
        "sel_min_um": min(sel_lengths),
        "sel_max_um": max(sel_lengths),
        "sel_min_ff": min(sels) * 1e15,
        "sel_max_ff": max(sels) * 1e15,
        "drain_min_ff": min(drains) * 1e15,
        "drain_max_ff": max(drains) * 1e15,
        "switch_strap_ff": strap_wire().capacitance * 1e15,
        "bus_length_um": bus_wire().length,
        "bus_ff": bus_wire().capacitance * 1e15,
        "bus_ohm": bus_wire().resistance,
        "bus_ir_drop_mv": bus_drop() * 1e3,
        "clock_feed_um": segments[0].wire.length,
    }
    for level in sorted(levels):
        (length,) = levels[level]
        values[f"clock_level{level}_um"] = length
    values["clock_path_min_um"] = min(paths)
    values["clock_path_max_um"] = max(paths)
    values["clock_tree_ff"] = capacitance(segment.wire for segment in segments) * 1e15
    values["clock_stub_um"] = stub_wire().length
    values["leaf_load"] = leaf_load()
    return values


def macro_outline():
    bias = bias_outlines()
    left = min(box[0] for box in bias.values())
    right = max(load_outline()[2], ARRAY_WIDTH + arraylayout.RING_TAP + 3.8 + arraylayout.LINE_WIDTH / 2)
    return left, -arraylayout.RING_TAP - 1.0, right, plan().decoder_top


# ---------------------------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------------------------

COLOURS = {"array": "#c7d7e8", "switch": "#2e8b57", "latch": "#f4a460", "decoder": "#bcbd22",
           "bias": "#9467bd", "load": "#d62728", "clock": "#1f77b4", "gate": "#e377c2", "sel": "#7f7f7f",
           "bus": "#8c564b", "drain": "black"}


def draw(out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch, Rectangle

    result = plan()
    segments, leaves = clock_tree()
    centre = channel_y()
    channel = result.far_bottom - result.near_top
    figure, (whole, detail) = pyplot.subplots(1, 2, figsize=(12.0, 6.6), dpi=100,
                                              gridspec_kw={"width_ratios": [1.15, 1]})

    def box(axes, left, bottom, right, top, colour, label=None, alpha=0.6, size=7):
        axes.add_patch(Rectangle((left, bottom), right - left, top - bottom, facecolor=colour,
                                 edgecolor="black", linewidth=0.3, alpha=alpha))
        if label:
            axes.text((left + right) / 2, (bottom + top) / 2, label, ha="center", va="center", fontsize=size,
                      clip_on=True)

    def line(axes, xs, ys, kind, width):
        axes.plot(xs, ys, color=COLOURS[kind], linewidth=width, solid_capstyle="butt")

    # blocks and wires, drawn alike in both panels
    for axes in (whole, detail):
        box(axes, -arraylayout.RING_TAP, -arraylayout.RING_TAP, ARRAY_WIDTH + arraylayout.RING_TAP,
            switch_edge(), COLOURS["array"], None, 0.8)
        for name, (left, bottom, right, top) in bias_outlines().items():
            box(axes, left, bottom, right, top, COLOURS["bias"], name, 0.45)
        box(axes, *load_outline(), COLOURS["load"], "txdac_load", 0.45, 6)
        box(axes, *buffer_outline(), COLOURS["clock"], "clock\nchain", 0.45, 6)
        box(axes, result.decoder_left, result.decoder_bottom, result.decoder_right, result.decoder_top,
            COLOURS["decoder"], f"txdac_decoder, {DECODER_CELL_AREA:.0f} um2 of cells", 0.5, 8)
        first = by_position()[0].x
        for offset in (0.0, BUS_WIDTH + BUS_SPACING):
            axes.add_patch(Rectangle((first, result.switch_bottom + offset), bus_wire().length, BUS_WIDTH,
                                     facecolor=COLOURS["bus"], alpha=0.3, edgecolor="none"))
        for cell in cells():
            box(axes, cell.x - SWITCH_WIDTH / 2, result.switch_bottom, cell.x + SWITCH_WIDTH / 2,
                result.switch_bottom + SWITCH_HEIGHT, COLOURS["switch"], None, 0.8)
            bottom = latch_bottom(cell)
            box(axes, cell.x - LATCH_WIDTH / 2, bottom, cell.x + LATCH_WIDTH / 2, bottom + LATCH_HEIGHT,
                COLOURS["latch"], None, 0.7)
            for side in (-1, 1):
                x = cell.x + side * (GATE_SPACING + GATE_WIDTH) / 2
                line(axes, [x, x], [result.gate_y, bottom], "gate", 0.7)
            top = result.near_top if cell.row == "near" else result.far_top
            jog = result.decoder_bottom - SEL_GAP / 2
            line(axes, [sel_pin_x(cell), sel_pin_x(cell), cell.x + 0.9, cell.x + 0.9],
                 [result.decoder_bottom, jog, jog, top], "sel", 0.5)
            line(axes, [cell.track_x, cell.track_x, cell.x, cell.x],
                 [switch_edge() - 4.0, result.switch_bottom - 0.5, result.switch_bottom - 0.5, result.switch_bottom], "drain", 0.5)
            edge = result.near_top if cell.row == "near" else result.far_bottom
            line(axes, [cell.x - 0.9, cell.x - 0.9], [centre, edge], "clock", 0.5)
        heights = {"root": 0.42, 1: 0.30, 2: 0.18, 3: -0.30}
        for segment in segments:
            level = "root" if segment.start == "root" else len(segment.end) - 1
            y = centre + channel * heights[level]
            line(axes, [segment.x0, segment.x1], [y, y], "clock", 1.0)
        for leaf in leaves:
            box(axes, leaf.x - LEAF_WIDTH / 2, centre - ROW / 2, leaf.x + LEAF_WIDTH / 2, centre + ROW / 2,
                COLOURS["clock"], None, 0.3)
            xs = [x - 0.9 for _, x in leaf.taps]
            line(axes, [min(xs), max(xs)], [centre, centre], "clock", 0.6)

    left, bottom, right, top = macro_outline()
    whole.set_xlim(left - 4, right + 4)
    whole.set_ylim(bottom - 4, top + 4)
    whole.set_title(f"Macro outline {right - left:.0f} x {top - bottom:.0f} um", fontsize=9)
    whole.text(ARRAY_WIDTH / 2, ARRAY_HEIGHT / 2,
               f"txdac_array, drawn\n{ARRAY_WIDTH:.1f} x {ARRAY_HEIGHT:.1f} um of sites\nswitch edge at y = {switch_edge():.1f} um",
               ha="center", va="center", fontsize=8)

    # detail around the binary column, with the fixed gate wire lengths
    detail.set_xlim(64, 100)
    detail.set_ylim(switch_edge() - 4, result.decoder_bottom + 5)
    detail.set_title("Row detail, array columns 3 and 4 (column 3 holds dl0 and dl1)", fontsize=9)
    near = next(cell for cell in by_position() if cell.row == "near" and cell.x > 84)
    far = next(cell for cell in by_position() if cell.row == "far" and cell.x > 84)
    for cell, length in ((near, GATE_NEAR), (far, GATE_FAR)):
        x = cell.x + 0.6
        detail.annotate("", xy=(x, result.gate_y), xytext=(x, result.gate_y + length),
                        arrowprops={"arrowstyle": "<->", "linewidth": 0.6})
        detail.text(x + 0.3, result.gate_y + length / 2, f"gp, gn\n{length:.1f} um", fontsize=6, va="center",
                    bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none", "pad": 0.5})
    notes = [(result.switch_bottom + SWITCH_HEIGHT / 2, f"switch row, {SWITCH_WIDTH:.2f} x {SWITCH_HEIGHT:.1f} um a pair"),
             ((result.near_bottom + result.near_top) / 2, f"near latch row, {LATCH_WIDTH:.1f} x {LATCH_HEIGHT:.2f} um"),
             (centre, f"clock channel, {channel:.2f} um"),
             ((result.far_bottom + result.far_top) / 2, "far latch row")]
    for y, text in notes:
        detail.text(64.4, y, text, ha="left", va="center", fontsize=7,
                    bbox={"facecolor": "white", "alpha": 0.8, "edgecolor": "none", "pad": 1})

    for axes in (whole, detail):
        axes.set_aspect("equal")
        axes.set_xlabel("x (um)")
        axes.set_ylabel("y (um)")
        axes.tick_params(labelsize=7)
    handles = [Patch(color=COLOURS[kind], alpha=0.6, label=label) for kind, label in
               (("switch", "switch pair"), ("latch", "latch and driver"), ("bus", "outp, outn bus (TopMetal1)"))]
    handles += [Line2D([], [], color=COLOURS[kind], label=label) for kind, label in
                (("drain", "drain line"), ("gate", "gp, gn (Metal3)"), ("clock", "clock tree, leaves, ck stubs"),
                 ("sel", "sel (Metal5)"))]
    figure.legend(handles=handles, loc="lower center", ncol=7, fontsize=7, frameon=False)
    figure.suptitle("TX DAC floorplan from txdac/floorplan.py: block outlines and wires, not a layout", fontsize=10)
    figure.text(0.99, 0.005, "txdac/floorplan.py", ha="right", va="bottom", fontsize=6, color="grey")
    figure.subplots_adjust(left=0.06, right=0.99, bottom=0.12, top=0.90, wspace=0.15)
    figure.savefig(out)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Floorplan of the TX DAC macro and its wire loads.")
    parser.add_argument("--figures", action="store_true", help="print the key loads")
    parser.add_argument("--plot", help="write the floorplan figure to this PNG")
    arguments = parser.parse_args()
    if not arguments.figures and not arguments.plot:
        parser.error("nothing to do: give --figures or --plot")
    if arguments.figures:
        for name, value in figures().items():
            print(f"{name} = {value:.4g}")
    if arguments.plot:
        Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
        draw(arguments.plot)


if __name__ == "__main__":
    main()
