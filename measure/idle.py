"""Idle input power of benches/idle.sp, averaged over whole hold and release cycles.

A cycle runs from one release of the hold to the next, so it starts and ends at the
same state and contains the recharge of the storage capacitor. A run without two
releases has no such cycle and fails.
"""
import sys

import numpy as np

from measure.waves import MeasureError, average, post

HOLD_LEVEL = 0.5   # share of VB


def releases(waves):
    level = HOLD_LEVEL * waves["vb"]
    high = waves["hold"] > level
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    return waves["time"][index + 1]


def cycles(waves):
    marks = releases(waves)
    if len(marks) < 2:
        raise MeasureError(f"{len(marks)} release of the hold in the run; two are needed "
                           "for one whole cycle with its recharge")
    return marks[0], marks[-1]


def idle_power(waves):
    start, end = cycles(waves)
    return average(waves["time"], waves["vin"] * waves["iin"], start, end)


def idle_current(waves):
    start, end = cycles(waves)
    return average(waves["time"], waves["iin"], start, end)


def figures(waves):
    waves = dict(waves, iin=-waves["isrc"])
    return {"p_in_nw": idle_power(waves) * 1e9, "i_in_na": idle_current(waves) * 1e9}


if __name__ == "__main__":
    sys.exit(post("idle", ["vin", "vout", "tap", "isrc", "hold", "vcon", "vb"], figures))
