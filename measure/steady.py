"""Figures of benches/steady.sp, from the waveform it writes in SIGNOFF_DIR."""
import sys

import numpy as np

from measure.waves import (MeasureError, efficiency_pct, periods_before, post, ratio, rising_edges,
                           step_deviation_pct)

STORAGE = 100e-12
EFFICIENCY_WINDOW = 8    # ring periods before the load step
FINAL_WINDOW = 16        # ring periods, 8 comparator periods at the end
COMPARATOR = 2       # ring periods in one comparator period


def figures(waves):
    time = waves["time"]
    edges = rising_edges(time, waves["tap"], 0.5)
    load = waves["iload_ua"]
    changes = np.nonzero(np.abs(np.diff(load)) > 0.05)[0]
    if len(changes) == 0:
        raise MeasureError("the load never steps")
    step = time[changes[0]]
    start, end = periods_before(edges, step, EFFICIENCY_WINDOW)
    waves = dict(waves, iin=-waves["isrc"], iout=1e-6 * load)
    reference = ratio(waves, start, end)
    after = time >= step
    return {
        "eff_pct": efficiency_pct(waves, start, end, STORAGE),
        "ratio": reference,
        "step_dev_pct": step_deviation_pct(waves, edges, reference, FINAL_WINDOW, COMPARATOR),
        "vout_min": float(np.min(waves["vout"][after])),
    }


if __name__ == "__main__":
    sys.exit(post("steady", ["vin", "vout", "tap", "isrc", "iload_ua", "vcon"], figures))
