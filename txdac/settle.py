# =============================================================================================
# settle.py: start-up settling time from the startup deck's waveforms
# =============================================================================================
"""Run by the startup bench after its deck, in its run folder."""

import os
import sys
from pathlib import Path

import numpy

from txdac import measure, spice


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = spice.read_columns(folder / "startup.txt", ["avdd_first", "dvdd_first", "target"])
        time = numpy.asarray(columns["scale"])
        # the resistor-only target is settled from t = 0; its last value is the corner's vref / R_ref
        target = columns["target"][-1]
        if target <= 0:
            raise measure.MeasureError("the resistor-only deck gives no current")
        settle = {name: measure.settle_time(time, columns[name], target) for name in ("avdd_first", "dvdd_first")}
        finals = {name: 100 * (columns[name][-1] / target - 1) for name in ("avdd_first", "dvdd_first")}
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"target_ua = {target * 1e6:.4f}")
    for name in ("avdd_first", "dvdd_first"):
        print(f"final_{name}_pct = {finals[name]:.4f}")
        print(f"settle_{name}_us = {settle[name] * 1e6:.4f}")
    print(f"settle_us = {max(settle.values()) * 1e6:.4f}")


if __name__ == "__main__":
    main()
