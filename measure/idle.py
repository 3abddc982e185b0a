"""Idle input power of benches/idle.sp, averaged over whole hold and release cycles.

A cycle runs from one release of the hold to the next, so it starts and ends at the
same state and contains the recharge of the storage capacitor. A run without two
releases has no such cycle and fails.
"""
import os
import sys

import numpy as np

from measure.waves import MeasureError, average, load_wrdata

HOLD_LEVEL = 0.5   # share of VB


def releases(waves):
    level = HOLD_LEVEL * waves["vb"]
    high = waves["hold"] > level
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    return waves["time"][index + 1]


def idle_power(waves):
    marks = releases(waves)
    if len(marks) < 2:
        raise MeasureError(f"{len(marks)} release of the hold in the run; two are needed "
                           "for one whole cycle with its recharge")
    power = waves["vin"] * waves["iin"]
    return average(waves["time"], power, marks[0], marks[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = load_wrdata(os.path.join(folder, "idle.dat"),
                            ["vin", "vout", "isrc", "hold", "vcon", "vb"])
        waves["iin"] = -waves["isrc"]
        value = idle_power(waves)
    except MeasureError as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1
    print(f"p_in_nw = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
