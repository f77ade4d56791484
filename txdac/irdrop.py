# =============================================================================================
# irdrop.py: static drop of the array's avss grid
# =============================================================================================
"""Usage: python3 -m txdac.irdrop [--tables build/tables] [--doc doc/irdrop.rst]"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from txdac import arraylayout, arraynet, cellmap, circuit, linearity
from txdac.arraynet import unary_sites

# ---------------------------------------------------------------------------------------------
# Kit interconnect at typical (libs.tech/parasitics/itf, Magic's extraction style)
# ---------------------------------------------------------------------------------------------

SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# ---------------------------------------------------------------------------------------------
# Currents, operating point and targets
# ---------------------------------------------------------------------------------------------

UNIT_CURRENT = 6.0e-3 / 255          # one unit source, 23.53 uA
UNIT_WIDTH_UM, UNIT_LENGTH_UM = (float(re.search(rf"\b{name}=([0-9.]+)u", arraynet.UNIT)[1]) for name in ("w", "l"))
UNIT_VDS, UNIT_VSB = 0.3, 0.0
CORNERS = ["tt_1v20_27C", "ss_1v14_85C", "ss_1v14_m40C", "ff_1v26_m40C"]
TYINGS = {"both": ("bottom", "top"), "bottom": ("bottom",), "top": ("top",)}
TARGETS = {"spread_mv": 0.1, "inl_lsb": 0.02, "dnl_lsb": 0.02, "lost_percent": 1.0}

# binary site: unit 0 the 1-LSB source, units 1 and 2 the 2-LSB source, unit 3 a dummy
BINARY_UNITS = {63: (0,), 64: (1, 2)}


class IRDropError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Resistor network
# ---------------------------------------------------------------------------------------------

def nanometres(position):
    return round(position * 1000)


class Line:
    """The nodes of one wire, looked up by position in um."""

    def __init__(self, name, points):
        self.name, self.points = name, points

    def __getitem__(self, position):
        point = nanometres(position)
        if point not in self.points:
            raise IRDropError(f"{self.name} has no node at {position:.3f} um")
        return (self.name, point)

    def within(self, low, high):
        return [(self.name, point) for point in self.points if low <= point / 1000 <= high]

    def keys(self):
        return [(self.name, point) for point in self.points]


class Network:
    """Nodes by key, resistors, ideal joins, injected currents and a nodal solve against
    grounded nodes."""

    TOLERANCE = 1e-12                # residual against the injected current
    ITERATIONS = 100000

    def __init__(self):
        self.index = {}
        self.parent = []
        self.branches = []
        self.injected = {}

    def node(self, key):
        if key not in self.index:
            self.index[key] = len(self.parent)
            self.parent.append(len(self.parent))
        return self.index[key]

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        """Two keys that are one piece of metal."""
        self.parent[self.root(self.node(first))] = self.root(self.node(second))

    def resistor(self, first, second, ohms):
        if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
            raise IRDropError(f"resistor {first} to {second} of {ohms!r} ohm")
        self.branches.append((self.node(first), self.node(second), 1.0 / ohms))

    def inject(self, key, amps):
        index = self.node(key)
        self.injected[index] = self.injected.get(index, 0.0) + amps

    def line(self, name, sheet, width, positions):
        """A straight wire of one width with a node at each position (um)."""
        if not width > 0:
            raise IRDropError(f"{name} has a width of {width!r} um")
        points = sorted({nanometres(position) for position in positions})
        if not points:
            raise IRDropError(f"{name} has no node")
        self.node((name, points[0]))
        for first, second in zip(points, points[1:]):
            self.resistor((name, first), (name, second), sheet * (second - first) / 1000 / width)
        return Line(name, points)

    def solve(self, grounded):
        """Node voltages (key to volts) with grounded nodes at 0 V, and the current they sink.
        Conjugate gradients on the nodal equations, preconditioned by their diagonal."""
        roots = [self.root(index) for index in range(len(self.parent))]
        compact = {root: at for at, root in enumerate(sorted(set(roots)))}
        node_of = numpy.asarray([compact[root] for root in roots])
        count = len(compact)
        ground = numpy.zeros(count, dtype=bool)
        for key in grounded:
            if key in self.index:
                ground[node_of[self.index[key]]] = True
        if not ground.any():
            raise IRDropError("no grounded node in the network")
        kept = [(node_of[first], node_of[second], conductance) for first, second, conductance in self.branches
                if node_of[first] != node_of[second]]
        first, second, conductance = (numpy.asarray(values) for values in zip(*kept))
        self.reachable(first, second, ground, count)

        free = ~ground
        diagonal = numpy.bincount(first, conductance, count) + numpy.bincount(second, conductance, count)
        current = numpy.zeros(count)
        for index, amps in self.injected.items():
            current[node_of[index]] += amps

        def apply(volts):
            flow = conductance * (volts[first] - volts[second])
            result = numpy.bincount(first, flow, count) - numpy.bincount(second, flow, count)
            result[ground] = 0.0
            return result

        volts = numpy.zeros(count)
        residual = numpy.where(free, current, 0.0)
        scale = numpy.linalg.norm(residual)
        if scale == 0:
            raise IRDropError("no current is injected into the network")
        step = numpy.where(free, residual / diagonal, 0.0)
        product = residual @ step
        for _ in range(self.ITERATIONS):
            if numpy.linalg.norm(residual) <= self.TOLERANCE * scale:
                break
            applied = apply(step)
            length = product / (step @ applied)
            volts += length * step
            residual -= length * applied
            preconditioned = numpy.where(free, residual / diagonal, 0.0)
            updated = residual @ preconditioned
            step = preconditioned + updated / product * step
            product = updated
        else:
            raise IRDropError(f"the nodal solve did not converge in {self.ITERATIONS} iterations")

        flow = conductance * (volts[first] - volts[second])
        sunk = float(numpy.sum(flow[ground[second] & ~ground[first]]) - numpy.sum(flow[ground[first] & ~ground[second]])
                     + numpy.sum(current[ground]))
        return {key: float(volts[node_of[index]]) for key, index in self.index.items()}, sunk

    @staticmethod
    def reachable(first, second, ground, count):
        """Raise IRDropError unless every node has a path to a grounded one."""
        neighbours = [[] for _ in range(count)]
        for one, other in zip(first.tolist(), second.tolist()):
            neighbours[one].append(other)
            neighbours[other].append(one)
        reached = set(numpy.flatnonzero(ground).tolist())
        frontier = list(reached)
        while frontier:
            for other in neighbours[frontier.pop()]:
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        if len(reached) != count:
            raise IRDropError(f"{count - len(reached)} nodes of the network have no path to ground")


# ---------------------------------------------------------------------------------------------
# Geometry from txdac/arraylayout.py
# ---------------------------------------------------------------------------------------------

@dataclass
class Geometry:
    size: int
    ring: int
    binary_site: tuple
    site: tuple                      # pitch x, y
    rail: tuple                      # Metal1 rail, y span in the site
    strap: tuple                     # Metal2 strap, x span in the site
    ring_box: tuple                  # left, bottom, right, top of the tap ring
    ring_tap: float
    sources: list                    # x of each unit's two source columns, in the site
    stack_x: float                   # centre of the Via1 to Via4 cuts, in the site
    pad: tuple                       # Metal1 to Metal4 pad of the stack, in the site
    top_pad: tuple                   # Metal5 pad
    lower_rows: list                 # (y, cuts) of each row of Via1 to Via4 cuts
    upper_rows: list                 # (y, cuts) of each row of TopVia1 cuts
    top_strap: tuple                 # TopMetal1 strap, x span in the site
    bars: dict                       # bottom and top bar: x0, y0, x1, y1
    bar_cuts: dict                   # TopVia2 cut centres onto the TopMetal2 strap over each bar
    shields: list                    # (x, width) of each Metal3 avss shield

    @property
    def sites(self):
        return self.size + 2 * self.ring


def _constant(layout, name):
    if not hasattr(layout, name):
        raise IRDropError(f"txdac/arraylayout.py has no {name}; the grid cannot be read")
    return getattr(layout, name)


def read_geometry(layout=arraylayout):
    """The avss grid as txdac/arraylayout.py draws it, checked for sense."""
    size, ring = _constant(layout, "SIZE"), _constant(layout, "RING")
    site = (_constant(layout, "SITE_X"), _constant(layout, "SITE_Y"))
    columns = _constant(layout, "UNIT_COLUMNS")
    sources = [(x + columns[0], x + columns[-1]) for x in _constant(layout, "UNIT_XS")]
    for name in ("STACK_CUTS", "TOP_CUTS"):
        counts = _constant(layout, name)
        if len(counts) != 2 or min(counts) < 1:
            raise IRDropError(f"{name} {counts!r} leaves the avss stack without cuts")
    lower, upper = _constant(layout, "stack_cuts")()
    extent = _constant(layout, "extent")
    pad = extent(lower, _constant(layout, "VIA"), _constant(layout, "PAD_ENCLOSURE"))
    top_pad = extent(upper, _constant(layout, "TOP_CUT"), _constant(layout, "TOP_ENCLOSURE")[0])
    top_pad = (min(pad[0], top_pad[0]), min(pad[1], top_pad[1]), max(pad[2], top_pad[2]), max(pad[3], top_pad[3]))
    bottom, top = _constant(layout, "BARS")
    width = _constant(layout, "TRACK_WIDTH")
    shields = [(_constant(layout, "track_x")(column, track), width) for column, track in _constant(layout, "avss_shields")()]
    geometry = Geometry(
        size=size, ring=ring, binary_site=tuple(_constant(layout, "BINARY_SITE")), site=site,
        rail=tuple(_constant(layout, "RAIL_Y")), strap=tuple(_constant(layout, "STRAP_X")),
        ring_box=tuple(_constant(layout, "RING_BOX")), ring_tap=_constant(layout, "RING_TAP"),
        sources=sources,
        stack_x=float(numpy.mean([x for x, _ in lower])), pad=pad, top_pad=top_pad,
        lower_rows=rows_of(lower), upper_rows=rows_of(upper),
        top_strap=tuple(_constant(layout, "TOP_STRAP_X")), bars={"bottom": tuple(bottom), "top": tuple(top)},
        bar_cuts={"bottom": _constant(layout, "bar_cuts")(bottom), "top": _constant(layout, "bar_cuts")(top)},
        shields=shields)
    check(geometry, upper, _constant(layout, "TOP_CUT"))
    return geometry


def rows_of(cuts):
    """(y, number of cuts) of each row of an array of cuts, from the bottom."""
    counts = {}
    for _, y in cuts:
        counts[nanometres(y)] = counts.get(nanometres(y), 0) + 1
    return [(point / 1000, count) for point, count in sorted(counts.items())]


def check(geometry, top_cuts, top_cut):
    """Raise IRDropError where the drawn grid cannot be a working avss grid."""
    spans = {"rail": geometry.rail, "strap": geometry.strap, "TopMetal1 strap": geometry.top_strap}
    for name, (low, high) in spans.items():
        if not high > low:
            raise IRDropError(f"the {name} spans {low} to {high} um")
    if geometry.site[0] <= 0 or geometry.site[1] <= 0 or geometry.size < 1 or geometry.ring < 0:
        raise IRDropError(f"site pitch {geometry.site} or array size {geometry.size} is not drawable")
    x0, y0, x1, y1 = geometry.pad
    if x0 > geometry.strap[0] or x1 < geometry.strap[1] or y0 > geometry.rail[1] or y1 < geometry.rail[0]:
        raise IRDropError("the avss stack does not cover the crossing of the strap and the rail")
    for x, y in top_cuts:
        if not geometry.top_strap[0] + top_cut / 2 <= x <= geometry.top_strap[1] - top_cut / 2:
            raise IRDropError(f"TopVia1 at x {x} um lies outside the TopMetal1 strap")
    if len(geometry.sources) != cellmap.UNIT_SOURCES:
        raise IRDropError(f"a site holds {len(geometry.sources)} unit sources, not {cellmap.UNIT_SOURCES}")
    for x in (x for pair in geometry.sources for x in pair):
        if not 0 <= x <= geometry.site[0]:
            raise IRDropError(f"a source column at {x} um lies outside its site")
    bottom, top = geometry.bars["bottom"], geometry.bars["top"]
    for name, (left, low, right, high) in geometry.bars.items():
        if not (right > left and high > low):
            raise IRDropError(f"the {name} bar is empty")
    if not bottom[3] < top[1]:
        raise IRDropError("the bottom bar does not lie below the top bar")
    for name, cuts in geometry.bar_cuts.items():
        left, low, right, high = geometry.bars[name]
        if not cuts:
            raise IRDropError(f"the {name} bar has no TopVia2 cut onto its TopMetal2 strap")
        if any(not (left < x < right and low < y < high) for x, y in cuts):
            raise IRDropError(f"a TopVia2 cut lies outside the {name} bar")


# ---------------------------------------------------------------------------------------------
# The grid as a network
# ---------------------------------------------------------------------------------------------

def site_currents(geometry):
    """Current of each unit source (amps) at every site (row, column) of the array."""
    binary = {unit for units in BINARY_UNITS.values() for unit in units}
    currents = {}
    for row in range(geometry.size):
        for column in range(geometry.size):
            used = binary if (row, column) == geometry.binary_site else range(cellmap.UNIT_SOURCES)
            currents[(row, column)] = [UNIT_CURRENT if unit in used else 0.0 for unit in range(cellmap.UNIT_SOURCES)]
    return currents


def network(geometry, tied):
    """The avss grid as resistors, each unit's current injected at its two source columns.
    Returns the network, the grounded keys and each unit's two source keys by site."""
    if not tied or any(edge not in geometry.bars for edge in tied):
        raise IRDropError(f"tie avss along bottom, top or both, not {tied!r}")
    grid = Network()
    pitch_x, pitch_y = geometry.site
    sites = geometry.sites
    left, bottom, right, top = geometry.ring_box
    half_tap = geometry.ring_tap / 2
    stack_x = geometry.stack_x
    pad_x = (geometry.pad[0], geometry.pad[2])
    rail_centre = sum(geometry.rail) / 2
    lower_ys = [y for y, _ in geometry.lower_rows]
    upper_ys = [y for y, _ in geometry.upper_rows]
    cut_ys = [row * pitch_y + y for row in range(sites) for y in lower_ys]
    top_cut_ys = [row * pitch_y + y for row in range(sites) for y in upper_ys]
    strap_x = sum(geometry.strap) / 2

    # tap ring: the bottom side abuts the first row's rail and is taken as one line with it
    bottom_y, top_y = (bottom + geometry.rail[0]) / 2, top - half_tap
    rail_y = [row * pitch_y + sum(geometry.rail) / 2 for row in range(sites)]
    rail_width = [geometry.rail[1] - geometry.rail[0]] * sites
    rail_y[0], rail_width[0] = (bottom + geometry.rail[1]) / 2, geometry.rail[1] - bottom
    west, east = left + half_tap, right - half_tap
    shield_xs = [x for x, _ in geometry.shields]
    strap_xs = [column * pitch_x + strap_x for column in range(sites)]

    rails = []
    for row in range(sites):
        points = [west, east] + [column * pitch_x + stack_x for column in range(sites)]
        points += [column * pitch_x + x for column in range(sites) for pair in geometry.sources for x in pair]
        if row == 0:
            points += strap_xs + shield_xs
        rails.append(grid.line(("Metal1 rail", row), SHEET["Metal1"], rail_width[row], points))
    top_ring = grid.line(("Metal1 ring", "top"), SHEET["Metal1"], geometry.ring_tap, [west, east] + strap_xs + shield_xs)
    for x, name in ((west, "west"), (east, "east")):
        side = grid.line(("Metal1 ring", name), SHEET["Metal1"], geometry.ring_tap, rail_y + [top_y])
        for row in range(sites):
            grid.join(side[rail_y[row]], rails[row][x])
        grid.join(side[top_y], top_ring[x])

    # Metal2 straps, Via1 onto the ring at both ends
    straps = []
    for column in range(sites):
        x = strap_xs[column]
        strap = grid.line(("Metal2 strap", column), SHEET["Metal2"], geometry.strap[1] - geometry.strap[0],
                          [bottom, bottom_y, top_y, top] + cut_ys)
        grid.resistor(strap[bottom_y], rails[0][x], CUT["Via1"])
        grid.resistor(strap[top_y], top_ring[x], CUT["Via1"])
        straps.append(strap)

    # Metal3 shields: a one-cut stack onto the ring at both ends, and the site stacks they cross
    on_stack = {}
    for number, (x, width) in enumerate(geometry.shields):
        crossed = [column for column in range(sites) if pad_x[0] <= x - column * pitch_x <= pad_x[1]]
        shield = grid.line(("Metal3 shield", number), SHEET["Metal3"], width,
                           [bottom, bottom_y, top_y, top] + (cut_ys if crossed else []))
        for y, ring_node in ((bottom_y, rails[0][x]), (top_y, top_ring[x])):
            strap_here = [index for index, strap_at in enumerate(strap_xs)
                          if abs(strap_at - x) <= (geometry.strap[1] - geometry.strap[0]) / 2]
            if strap_here:
                grid.resistor(shield[y], straps[strap_here[0]][y], CUT["Via2"])
            else:
                grid.resistor(shield[y], ring_node, CUT["Via1"] + CUT["Via2"])
        for column in crossed:
            for row in range(sites):
                on_stack[(row, column)] = shield

    # TopMetal1 straps and bars
    bar_y = {edge: (bar[1] + bar[3]) / 2 for edge, bar in geometry.bars.items()}
    strap_width = geometry.top_strap[1] - geometry.top_strap[0]
    top_strap_x = sum(geometry.top_strap) / 2
    tops = []
    for column in range(sites):
        points = top_cut_ys + list(bar_y.values()) + [geometry.bars["bottom"][3], geometry.bars["top"][1]]
        tops.append(grid.line(("TopMetal1 strap", column), SHEET["TopMetal1"], strap_width, points))
    bars = {}
    for edge, bar in geometry.bars.items():
        bars[edge] = grid.line(("TopMetal1 bar", edge), SHEET["TopMetal1"], bar[3] - bar[1],
                               [column * pitch_x + top_strap_x for column in range(sites)])
        for column in range(sites):
            grid.join(tops[column][bar_y[edge]], bars[edge][column * pitch_x + top_strap_x])

    # TopMetal2 strap over each bar, the macro's avss pin, on its TopVia2 cuts. Each cut lands on
    # the bar's nearest node, and the strap is tied to the chip's ground at its two ends.
    pins = {}
    for edge, bar in geometry.bars.items():
        bar_xs = [column * pitch_x + top_strap_x for column in range(sites)]
        pins[edge] = grid.line(("TopMetal2 strap", edge), SHEET["TopMetal2"], bar[3] - bar[1], bar_xs + [bar[0], bar[2]])
        counts = {}
        for x, _ in geometry.bar_cuts[edge]:
            nearest = min(bar_xs, key=lambda at: abs(at - x))
            counts[nearest] = counts.get(nearest, 0) + 1
        for x, count in counts.items():
            grid.resistor(bars[edge][x], pins[edge][x], CUT["TopVia2"] / count)

    # via stack at every site, dummies included: a pad on each metal along the stack, joined
    # to the strap and shield that it widens, and each row of cuts between two pads
    pad_width, top_pad_width = geometry.pad[2] - geometry.pad[0], geometry.top_pad[2] - geometry.top_pad[0]
    for row in range(sites):
        origin = row * pitch_y
        for column in range(sites):
            pads = []
            for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
                extra = [origin + rail_centre] if metal == "Metal1" else []
                pads.append(grid.line((f"{metal} pad", row, column), SHEET[metal], pad_width,
                                      [origin + y for y in lower_ys] + extra))
            pads.append(grid.line(("Metal5 pad", row, column), SHEET["Metal5"], top_pad_width,
                                  [origin + y for y in lower_ys + upper_ys]))
            grid.join(pads[0][origin + rail_centre], rails[row][column * pitch_x + stack_x])
            joined = [(pads[1], straps[column])] + ([(pads[2], on_stack[(row, column)])] if (row, column) in on_stack else [])
            for pad, wire in joined:
                for y in lower_ys:
                    grid.join(pad[origin + y], wire[origin + y])
            for level, via in enumerate(("Via1", "Via2", "Via3", "Via4")):
                for y, count in geometry.lower_rows:
                    grid.resistor(pads[level][origin + y], pads[level + 1][origin + y], CUT[via] / count)
            for y, count in geometry.upper_rows:
                grid.resistor(pads[4][origin + y], tops[column][origin + y], CUT["TopVia1"] / count)

    # unit sources, half a unit's current at each source column
    units = {}
    for (row, column), currents in site_currents(geometry).items():
        rail, origin = rails[row + geometry.ring], (column + geometry.ring) * pitch_x
        units[(row, column)] = []
        for (first, second), amps in zip(geometry.sources, currents):
            keys = (rail[origin + first], rail[origin + second])
            for key in keys:
                grid.inject(key, amps / 2)
            units[(row, column)].append(keys)

    grounded = set()
    for edge in tied:
        grounded.update((pins[edge][geometry.bars[edge][0]], pins[edge][geometry.bars[edge][2]]))
    return grid, grounded, units


def solve(geometry, tied):
    """Each unit source's voltage above the tied bars (volts), by site."""
    grid, grounded, units = network(geometry, tied)
    volts, sunk = grid.solve(grounded)
    injected = sum(grid.injected.values())
    if abs(sunk - injected) > 1e-6 * injected:
        raise IRDropError(f"the grid sinks {sunk * 1e3:.6f} mA of {injected * 1e3:.6f} mA injected")
    return {site: [(volts[first] + volts[second]) / 2 for first, second in keys] for site, keys in units.items()}


# ---------------------------------------------------------------------------------------------
# Unit source's gm/ID from build/tables
# ---------------------------------------------------------------------------------------------

def unit_gm_id(path):
    """gm/ID of sg13_lv_nmos at the unit's W/L, current, Vds and Vsb. Where the table holds no
    sweep at the unit's length, it is read at the unit's W/L on the lengths either side and
    interpolated in L."""
    path = Path(path)
    if not path.is_file():
        raise IRDropError(f"{path} is missing; make tables writes it")
    curves = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                if abs(float(row["vds"]) - UNIT_VDS) < 1e-9 and abs(float(row["vsb"]) - UNIT_VSB) < 1e-9:
                    curves.setdefault(float(row["l_um"]), []).append((float(row["id_a_per_um"]), float(row["gm_id"])))
            except (KeyError, TypeError, ValueError) as error:
                raise IRDropError(f"{path} has an unreadable row: {error}") from None

    # the table's lengths at or either side of the unit's, with their weights
    exact = [length for length in curves if abs(length - UNIT_LENGTH_UM) < 1e-9]
    below = [length for length in curves if length < UNIT_LENGTH_UM - 1e-9]
    above = [length for length in curves if length > UNIT_LENGTH_UM + 1e-9]
    if exact:
        weights = {exact[0]: 1.0}
    elif below and above:
        low, high = max(below), min(above)
        share = (UNIT_LENGTH_UM - low) / (high - low)
        weights = {low: 1.0 - share, high: share}
    else:
        raise IRDropError(f"{path} holds no lengths around the unit's L {UNIT_LENGTH_UM:g} um "
                          f"(Vds {UNIT_VDS:g} V, Vsb {UNIT_VSB:g})")

    value = 0.0
    for length, weight in weights.items():
        density = UNIT_CURRENT / (UNIT_WIDTH_UM / UNIT_LENGTH_UM * length)
        points = sorted(curves[length])
        if len(points) < 2 or not points[0][0] <= density <= points[-1][0]:
            raise IRDropError(f"{path} does not cover {density * 1e6:.3f} uA/um at L {length:g} um, "
                              f"Vds {UNIT_VDS:g} V, Vsb {UNIT_VSB:g}")
        currents, ratios = zip(*points)
        value += weight * float(numpy.interp(math.log(density), numpy.log(currents), ratios))
    if not 1 < value < 40:
        raise IRDropError(f"{path} gives gm/ID {value:.3g} at the unit's operating point")
    return value


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------

def cell_drops(sources, binary_site):
    """Mean source voltage of each of the 65 cells, in select-bit order."""
    drops = []
    for site in unary_sites():
        drops.append(float(numpy.mean(sources[site])))
    for cell in (63, 64):
        drops.append(float(numpy.mean([sources[binary_site][unit] for unit in BINARY_UNITS[cell]])))
    return drops


def figures(sources, geometry, gm_id):
    """Spread, cell current spread, INL, DNL and full scale lost for one gm/ID."""
    site_drops = {}
    for site, volts in sources.items():
        carrying = [volt for volt, amps in zip(volts, site_currents(geometry)[site]) if amps > 0]
        site_drops[site] = float(numpy.mean(carrying))
    drops = numpy.asarray(cell_drops(sources, geometry.binary_site))
    units = numpy.asarray([cellmap.UNIT_SOURCES] * cellmap.UNARY_CELLS + [len(BINARY_UNITS[cell]) for cell in (63, 64)],
                          dtype=float)
    errors = -gm_id * drops
    currents = units * UNIT_CURRENT * (1 + errors)
    output = [sum(current for current, bit in zip(currents, circuit.select_bits(code)) if bit) for code in range(256)]
    dnl, inl = linearity.nonlinearity(output)
    return {
        "site_drops": site_drops,
        "spread_mv": (max(site_drops.values()) - min(site_drops.values())) * 1e3,
        "mean_mv": float(numpy.sum(units * drops) / numpy.sum(units)) * 1e3,
        "cell_spread_percent": float(errors.max() - errors.min()) * 100,
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "lost_percent": float(-numpy.sum(units * errors) / numpy.sum(units)) * 100,
    }


def analyse(tables, geometry=None):
    """Figures for every tying at every corner: {tying: {corner: figures}}, and the gm/ID used."""
    geometry = read_geometry() if geometry is None else geometry
    gm_ids = {corner: unit_gm_id(Path(tables) / f"nmos_{corner}.csv") for corner in CORNERS}
    results = {}
    for tying, edges in TYINGS.items():
        sources = solve(geometry, edges)
        results[tying] = {corner: figures(sources, geometry, gm_id) for corner, gm_id in gm_ids.items()}
    return results, gm_ids


def missed(results):
    """Targets that the grid misses with both bars tied, as text."""
    found = []
    for corner, values in results["both"].items():
        for name, limit in TARGETS.items():
            if values[name] > limit:
                found.append(f"{name} {values[name]:.4g} > {limit:g} at {corner}")
    return found


# ---------------------------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def document(results, gm_ids, geometry):
    pitch_x, pitch_y = geometry.site
    bottom, top = geometry.bars["bottom"], geometry.bars["top"]
    lower_cuts = sum(count for _, count in geometry.lower_rows)
    upper_cuts = sum(count for _, count in geometry.upper_rows)
    lines = [
        "..",
        "   Generated by txdac/irdrop.py (make irdrop) from txdac/arraylayout.py and build/tables; do not edit.",
        "",
        "================================",
        "txdac_array avss grid: IR drop",
        "================================",
        "",
        "1 Grid",
        "======",
        "",
        "All 6.0 mA of full scale flow into avss at every code, so the drop of the array's avss grid "
        "is a static error of every cell. Each unit source's two source columns land on its site's "
        "Metal1 rail, and every site, dummies included, carries the same via stack from the crossing "
        "of its rail and its Metal2 strap up to a TopMetal1 strap over its column. The straps end on "
        "two TopMetal1 bars over the dummy rows at the bottom edge and at the top (switch) edge. A "
        "TopMetal2 strap lies over each bar on a field of TopVia2 cuts and is the macro's avss pin, "
        "labelled avss. The chip's ground must land on both ends of each TopMetal2 strap, at the "
        "array's four corners. The grid as txdac/arraylayout.py draws it is listed below.",
        "",
    ]
    lines += table(["Part", "Metal", "Geometry"], [
        ["Site rail", "Metal1 over the substrate tap",
         f"{geometry.rail[1] - geometry.rail[0]:.2f} um wide along every row, {pitch_x:g} um site pitch"],
        ["Site strap", "Metal2", f"{geometry.strap[1] - geometry.strap[0]:.2f} um wide along every column, "
                                 f"{pitch_y:g} um site pitch"],
        ["Shields", "Metal3", f"{len(geometry.shields)} avss tracks {geometry.shields[0][1]:.2f} um wide, each "
                              "on the tap ring at both ends by one cut a level"],
        ["Via stack", "Via1 to Via4 and TopVia1",
         f"{lower_cuts} cuts a level from Via1 to Via4 ({len(geometry.lower_rows)} rows of "
         f"{geometry.lower_rows[0][1]}) on pads {geometry.pad[2] - geometry.pad[0]:.2f} x "
         f"{geometry.pad[3] - geometry.pad[1]:.2f} um, {upper_cuts} TopVia1 cuts, at every site"],
        ["Column strap", "TopMetal1", f"{geometry.top_strap[1] - geometry.top_strap[0]:.2f} um wide over every "
                                      f"site column, {pitch_x - geometry.top_strap[1] + geometry.top_strap[0]:.2f} um apart"],
        ["Bars", "TopMetal1", f"{bottom[2] - bottom[0]:.1f} um long, {bottom[3] - bottom[1]:.1f} um (bottom) and "
                              f"{top[3] - top[1]:.1f} um (top) high"],
        ["Pin straps", "TopVia2 and TopMetal2",
         f"{len(geometry.bar_cuts['bottom'])} TopVia2 cuts under each strap, strap as large as its bar"],
        ["Tap ring", "Metal1", f"{geometry.ring_tap:g} um wide, one Via1 onto each Metal2 strap at both ends"],
    ])
    lines += [
        "",
        "2 Method",
        "========",
        "",
        "The grid is solved as a resistor network at the kit's typical sheet and via resistances, "
        "listed below. Every Metal1 rail has a node at each source column and at each stack, so each "
        "unit source injects its own current at its own place. Each stack has a node on every metal "
        "at every row of its cuts, and its pads widen the strap and shield that run through them. A "
        f"unary site carries four unit sources of {UNIT_CURRENT * 1e6:.2f} uA "
        f"({4 * UNIT_CURRENT * 1e6:.2f} uA), the binary site three ({3 * UNIT_CURRENT * 1e6:.1f} uA) and "
        "the dummies nothing. Each TopVia2 cut joins its bar to the TopMetal2 strap at the bar's node "
        "nearest to it, and a tied strap is held at 0 V at its two ends alone, which is the tie that "
        "the pin table of the datasheet asks for.",
        "",
    ]
    lines += table(["Layer", "Resistance"],
                   [[name, f"{value * 1e3:g} mOhm/sq"] for name, value in SHEET.items()]
                   + [[name, f"{value:g} Ohm a cut"] for name, value in CUT.items()])
    lines += [
        "",
        "A cell's current falls by gm/ID times the rise of its source, since its gate is held by vbn "
        "from outside the grid and its bulk by the tap under its own rail. gm/ID comes from the nmos "
        "tables of txdac/tables.py (make tables, ngspice sweeps of sg13_lv_nmos at each corner) for "
        f"the unit's W {UNIT_WIDTH_UM:g} um and L {UNIT_LENGTH_UM:g} um at {UNIT_CURRENT * 1e6:.2f} uA, "
        f"Vds {UNIT_VDS:g} V and Vsb 0. Where the tables hold no sweep at the unit's length, gm/ID is "
        "read at the unit's W/L on the lengths either side and interpolated in L. A site's drop is the mean source voltage of its unit sources that carry current, and "
        "the spread is the largest less the smallest drop over the 64 sites. INL and DNL are those of "
        "the 65 cell currents through the cell map (txdac.circuit.select_bits) against the endpoint "
        "line (txdac.linearity.nonlinearity), and the full scale lost is gm/ID times the "
        "current-weighted mean drop. Every figure comes from the drawn geometry, not from an "
        "extraction.",
        "",
        "3 Both bars tied",
        "================",
        "",
        "With both TopMetal2 straps tied at their ends the grid gives the figures below. The drops are the same at "
        "every corner, and each corner's gm/ID scales the errors.",
        "",
    ]
    lines += corner_table(results["both"], gm_ids)
    lines += [""] + map_lines(results["both"], geometry)
    lines += ["", "The outer rows and columns sit lower than the inner ones, because part of their current "
              "reaches TopMetal1 through the rails and Metal2 straps and the dummies' stacks beside them. "
              "This edge effect, more than the length of the TopMetal1 straps, sets the spread."]
    sections = (("bottom", "bottom edge"), ("top", "top (switch) edge"))
    lines += ["", "4 One bar tied", "==============", "",
              "With one TopMetal2 strap tied at its ends and the other left open, the open bar still ties "
              "the TopMetal1 straps' far ends together. "
              "The drop rises away from the tied bar, and the outermost rows and columns again sit lower."]
    for number, (tying, edge) in enumerate(sections, start=1):
        title = f"4.{number} Tied at the {edge}"
        lines += ["", title, "-" * len(title), "", f"With the strap at the {edge} tied alone, the grid gives these figures.", ""]
        lines += corner_table(results[tying], gm_ids)
        lines += [""] + map_lines(results[tying], geometry)
    targets = missed(results)
    lines += [
        "",
        "5 Targets",
        "=========",
        "",
        "With both straps tied the grid must hold the spread to 0.1 mV, the INL and DNL that the grid "
        "alone gives to 0.02 LSB each and the full scale lost to the mean drop to 1 %. "
        + ("Every target is met at every corner." if not targets else "It misses " + ", ".join(targets) + "."),
        "",
        "6 Left out",
        "==========",
        "",
        "The analysis leaves out the substrate and the silicided tap diffusion under the rails, which "
        "run in parallel with the Metal1 rails, and the metals' temperature coefficient, so every "
        "corner is solved with the typical interconnect. Every wire is taken as a line of its drawn "
        "width, so the spreading across a pad, across the TopMetal1 strap from the stack at its edge "
        "and across a bar is left out. The source columns above the rail and the branches that tie "
        "the dummies' gates and drains to avss carry no current and are not modelled. The chip's "
        "ground beyond the four tie points is common to every cell and is not counted.",
        "",
    ]
    return "\n".join(lines)


def map_lines(by_corner, geometry):
    values = next(iter(by_corner.values()))
    lines = [f"The drop of each site at full scale is given below in uV, row 7 (at the switch edge) at "
             f"the top and the binary site marked B. The mean drop is {values['mean_mv'] * 1e3:.0f} uV.", ""]
    return lines + drop_map(values["site_drops"], geometry)


def corner_table(by_corner, gm_ids):
    rows = []
    for corner, values in by_corner.items():
        rows.append([corner, f"{gm_ids[corner]:.1f}", f"{values['spread_mv'] * 1e3:.1f}", f"{values['mean_mv'] * 1e3:.0f}",
                     f"{values['cell_spread_percent']:.3f}", f"{values['inl_lsb']:.4f}", f"{values['dnl_lsb']:.4f}",
                     f"{values['lost_percent']:.2f}"])
    return table(["Corner", "gm/ID (1/V)", "Spread (uV)", "Mean drop (uV)", "Cell spread (%)", "INL (LSB)",
                  "DNL (LSB)", "Full scale lost (%)"], rows)


def drop_map(site_drops, geometry):
    rows = []
    for row in reversed(range(geometry.size)):
        cells = [f"{site_drops[(row, column)] * 1e6:.0f}" + (" B" if (row, column) == geometry.binary_site else "")
                 for column in range(geometry.size)]
        rows.append([f"{row}"] + cells)
    return table(["Row"] + [f"col {column}" for column in range(geometry.size)], rows)


# ---------------------------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Solves the array's avss grid and writes its datasheet section.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--doc", default="doc/irdrop.rst")
    arguments = parser.parse_args()
    try:
        geometry = read_geometry()
        results, gm_ids = analyse(arguments.tables, geometry)
    except (IRDropError, linearity.LinearityError) as error:
        print(f"irdrop failed: {error}", file=sys.stderr)
        sys.exit(1)
    for tying, by_corner in results.items():
        for corner, values in by_corner.items():
            print(f"{tying:6} {corner:13} gm/ID {gm_ids[corner]:5.2f}  spread {values['spread_mv'] * 1e3:7.2f} uV  "
                  f"mean {values['mean_mv'] * 1e3:6.1f} uV  cells {values['cell_spread_percent']:.4f} %  "
                  f"INL {values['inl_lsb']:.4f}  DNL {values['dnl_lsb']:.4f}  lost {values['lost_percent']:.3f} %")
    Path(arguments.doc).write_text(document(results, gm_ids, geometry))
    print(f"wrote {arguments.doc}")
    targets = missed(results)
    for line in targets:
        print(f"missed: {line}", file=sys.stderr)
    sys.exit(1 if targets else 0)


if __name__ == "__main__":
    main()
