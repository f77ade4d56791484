# =============================================================================================
# settle.py: start-up settling time from the startup deck's waveforms
# =============================================================================================
"""Run by the startup bench after its deck, in its run folder."""

import os
import sys
from pathlib import Path

import numpy

from txdac import measure, spice

CODES = (0, 16, 31)
ORDERS = ("avdd_first", "dvdd_first")


def columns_of_deck():
    """Names of the deck's wrdata vectors, in its order."""
    names = []
    for code in CODES:
        names += [f"avdd_first_{code}", f"dvdd_first_{code}", f"target_{code}"]
    return names


def settling(folder):
    """Settling time and final error of every copy, by order and code."""
    columns = spice.read_columns(Path(folder) / "startup.txt", columns_of_deck())
    time = numpy.asarray(columns["scale"])
    results = {}
    for code in CODES:
        # the resistor-only target is settled from t = 0; its last value is the corner's vref / R_ref
        target = columns[f"target_{code}"][-1]
        if target <= 0:
            raise measure.MeasureError(f"the resistor-only deck gives no current at code {code}")
        for order in ORDERS:
            values = columns[f"{order}_{code}"]
            results[order, code] = (measure.settle_time(time, values, target), 100 * (values[-1] / target - 1), target)
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = settling(folder)
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
    for (order, code), (settle, final, target) in results.items():
        if order == ORDERS[0]:
            print(f"target_code{code}_ua = {target * 1e6:.4f}")
        print(f"final_{order}_code{code}_pct = {final:.4f}")
        print(f"settle_{order}_code{code}_us = {settle * 1e6:.4f}")
    print(f"settle_us = {max(settle for settle, _, _ in results.values()) * 1e6:.4f}")


if __name__ == "__main__":
    main()
