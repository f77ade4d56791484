# =============================================================================================
# cellmap.py: centro-symmetric switching order of the unary array
# =============================================================================================

import argparse
import math
import numbers
import sys
from functools import lru_cache

# ---------------------------------------------------------------------------------------------
# Array geometry
# ---------------------------------------------------------------------------------------------

SIZE          = 8
CENTRE        = (SIZE - 1) / 2
BINARY_SITE   = (3, 3)
UNARY_CELLS   = SIZE * SIZE - 1
UNIT_SOURCES  = 4
CODES         = 256
SLOT_BITS     = 6

HEADER_NAME   = "txdac_cell_map.svh"


def check_site(site):
    if not isinstance(site, tuple) or len(site) != 2:
        raise TypeError(f"site must be a (row, column) tuple, got {site!r}")
    row, column = site
    for value in (row, column):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise TypeError(f"site coordinates must be integers, got {site!r}")
        if not 0 <= value < SIZE:
            raise ValueError(f"site {site!r} lies outside the {SIZE} x {SIZE} array")
    return (int(row), int(column))


def mirror(site):
    row, column = check_site(site)
    return (SIZE - 1 - row, SIZE - 1 - column)


def unary_sites():
    return [(row, column) for row in range(SIZE) for column in range(SIZE)
            if (row, column) != BINARY_SITE]


# ---------------------------------------------------------------------------------------------
# Physical slots
# ---------------------------------------------------------------------------------------------

def slot(site):
    site = check_site(site)
    if site == BINARY_SITE:
        raise ValueError(f"site {site} holds the binary cells and has no unary slot")
    raster = site[0] * SIZE + site[1]
    return raster if raster < BINARY_SITE[0] * SIZE + BINARY_SITE[1] else raster - 1


def site_of_slot(index):
    if isinstance(index, bool) or not isinstance(index, numbers.Integral):
        raise TypeError(f"slot must be an integer, got {index!r}")
    if not 0 <= index < UNARY_CELLS:
        raise ValueError(f"slot {index} outside 0 to {UNARY_CELLS - 1}")
    return unary_sites()[index]


def raster_order():
    return unary_sites()


# ---------------------------------------------------------------------------------------------
# Switching order
# ---------------------------------------------------------------------------------------------

def quadratic_terms(site):
    dy = site[0] - CENTRE
    dx = site[1] - CENTRE
    return (dx * dx, dy * dy, dx * dy)


@lru_cache(maxsize=None)
def _centro_symmetric_order():
    sites = unary_sites()
    single = mirror(BINARY_SITE)
    mean = [sum(quadratic_terms(site)[term] for site in sites) / UNARY_CELLS for term in range(3)]

    pairs = []
    for site in sites:
        if site != single and site < mirror(site):
            pairs.append((site, mirror(site)))

    # Greedy pair choice on the running sums of x^2, y^2 and xy. Every term is symmetric
    # about the centre, so both cells of a pair add the same amount and linear terms cancel.
    order = [single]
    running = [quadratic_terms(single)[term] - mean[term] for term in range(3)]
    while pairs:
        def cost(pair):
            terms = quadratic_terms(pair[0])
            return sum((running[term] + 2 * (terms[term] - mean[term])) ** 2 for term in range(3))

        best = min(pairs, key=cost)
        pairs.remove(best)
        order.extend(best)
        terms = quadratic_terms(best[0])
        running = [running[term] + 2 * (terms[term] - mean[term]) for term in range(3)]
    return tuple(order)


def cell_map():
    return list(_centro_symmetric_order())


def slots(order=None):
    return [slot(site) for site in check_order(cell_map() if order is None else order)]


def check_order(order):
    if isinstance(order, (str, bytes)) or not hasattr(order, "__iter__"):
        raise TypeError(f"order must be a sequence of sites, got {type(order).__name__}")
    order = [check_site(site) for site in order]
    if len(order) != UNARY_CELLS:
        raise ValueError(f"order holds {len(order)} sites, {UNARY_CELLS} expected")
    if BINARY_SITE in order:
        raise ValueError(f"order uses the binary site {BINARY_SITE}")
    if len(set(order)) != UNARY_CELLS:
        raise ValueError("order repeats a site")
    return order


# ---------------------------------------------------------------------------------------------
# Static transfer
# ---------------------------------------------------------------------------------------------

def transfer(order, site_error):
    """Output in unit currents for every code; site_error maps a site to its relative error."""
    order = check_order(order)
    if BINARY_SITE not in site_error:
        raise KeyError(f"no error given for the binary site {BINARY_SITE}")
    for site in order:
        if site not in site_error:
            raise KeyError(f"no error given for site {site}")
    for value in site_error.values():
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"site error must be a finite number, got {value!r}")

    unary = [0.0]
    for site in order:
        unary.append(unary[-1] + UNIT_SOURCES * (1 + site_error[site]))
    binary = 1 + site_error[BINARY_SITE]
    return [unary[code >> 2] + (code & 3) * binary for code in range(CODES)]


def inl(order, site_error):
    """INL of every code in LSB against the endpoint line."""
    output = transfer(order, site_error)
    lsb = (output[-1] - output[0]) / (CODES - 1)
    return [(value - output[0]) / lsb - code for code, value in enumerate(output)]


def gradient_errors(per_pitch, angle_deg):
    for value in (per_pitch, angle_deg):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"gradient and angle must be finite numbers, got {value!r}")
    along_x = math.cos(math.radians(angle_deg))
    along_y = math.sin(math.radians(angle_deg))
    return {(row, column): per_pitch * (along_x * (column - CENTRE) + along_y * (row - CENTRE))
            for row in range(SIZE) for column in range(SIZE)}


def inl_under_gradient(order, per_pitch, angle_deg=None):
    """Largest |INL| in LSB under a linear gradient of per_pitch (0.005 is 0.5 % per pitch).

    angle_deg 0 runs along the columns (x), 90 along the rows (y). With no angle the
    worst direction is returned. The INL is linear in the gradient to first order, so at
    each code the worst direction gives the length of the (x, y) INL vector; the endpoint
    line's own shift leaves an error near 1e-5 of the result.
    """
    if angle_deg is not None:
        return max(abs(value) for value in inl(order, gradient_errors(per_pitch, angle_deg)))
    along_x = inl(order, gradient_errors(per_pitch, 0.0))
    along_y = inl(order, gradient_errors(per_pitch, 90.0))
    return max(math.hypot(x, y) for x, y in zip(along_x, along_y))


# ---------------------------------------------------------------------------------------------
# SystemVerilog header
# ---------------------------------------------------------------------------------------------

def render_header(order=None):
    order = check_order(cell_map() if order is None else order)
    index_of = {site: index for index, site in enumerate(order)}
    rule = "// " + "=" * 92
    lines = [
        rule,
        f"// {HEADER_NAME}: unary cell map, generated by txdac/cellmap.py",
        rule,
        "",
        "// Regenerate with `python3 -m txdac.cellmap rtl/txdac_cell_map.svh`; never edit by hand.",
        "// Included inside a module body, so it carries no include guard.",
        "",
        "// Unary index at each site (B holds the binary cells)",
        "//",
        "//        " + "".join(f"  c{column}" for column in range(SIZE)),
    ]
    for row in range(SIZE):
        cells = "".join(f"{'B' if (row, column) == BINARY_SITE else index_of[(row, column)]:>4}"
                        for column in range(SIZE))
        lines.append(f"//   r{row}  {cells}")
    lines += [
        "",
        "// " + "-" * 92,
        "// Physical slot of each unary index, index 0 in the low bits",
        "// " + "-" * 92,
        "",
        f"localparam int unsigned UNARY_CELLS = {UNARY_CELLS};",
        f"localparam int unsigned SLOT_BITS   = {SLOT_BITS};",
        "",
        f"localparam logic [UNARY_CELLS*SLOT_BITS-1:0] UNARY_SLOT = {{",
    ]
    for index in reversed(range(UNARY_CELLS)):
        row, column = order[index]
        value = f"{SLOT_BITS}'d{slot(order[index])}" + ("," if index else "")
        lines.append(f"  {value:<7}  // index {index:2}, site ({row},{column})")
    lines += ["};", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write or check the unary cell map header.")
    parser.add_argument("header", help="path of txdac_cell_map.svh")
    parser.add_argument("--check", action="store_true", help="fail if the file differs")
    args = parser.parse_args(argv)

    text = render_header()
    if args.check:
        with open(args.header, encoding="utf-8") as handle:
            if handle.read() != text:
                print(f"{args.header} is out of date", file=sys.stderr)
                return 1
        return 0
    with open(args.header, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
