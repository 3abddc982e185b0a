"""Figures of benches/steady.sp, from the waveform it writes in SIGNOFF_DIR."""
import sys

import numpy as np

from measure.waves import (MeasureError, efficiency_pct, periods_before, peak_to_peak, post,
                           ratio, rising_edges, step_deviation_pct, vcon_drift)

STORAGE = 100e-12

# ring periods; the run plan at the top of the deck's control block must leave room for them
WINDOW = 16          # ring periods before the load step: efficiency, ratio and ripple
FINAL_WINDOW = 16    # ring periods, 8 comparator periods at the end
COMPARATOR = 2       # ring periods in one comparator period
LOAD = 1.0           # uA
STEP_LOAD = 1.1      # uA


def load_steps(time, load):
    """Times at which the load goes up to STEP_LOAD and back down to LOAD."""
    changes = np.nonzero(np.abs(np.diff(load)) > 0.05 * LOAD)[0]
    levels = [load[0]] + [load[index + 1] for index in changes]
    expected = [LOAD, STEP_LOAD, LOAD]
    if len(levels) != 3 or not np.allclose(levels, expected, rtol=0.01):
        shown = ", ".join(f"{level:.3g}" for level in levels)
        raise MeasureError(f"the load steps through {shown} uA instead of 1 -> 1.1 -> 1 uA")
    return time[changes[0] + 1], time[changes[1] + 1]


def figures(waves):
    time = waves["time"]
    edges = rising_edges(time, waves["tap"], 0.5)
    step_up, step_down = load_steps(time, waves["iload_ua"])
    start, end = periods_before(edges, step_up, WINDOW)
    final_start = edges[-FINAL_WINDOW - 1] if len(edges) > FINAL_WINDOW else -np.inf
    if final_start < step_down:
        raise MeasureError(f"the last {FINAL_WINDOW} ring periods begin before the load "
                           "returns to 1 uA")
    waves = dict(waves, iin=-waves["isrc"], iout=1e-6 * waves["iload_ua"])
    reference = ratio(waves, start, end)
    before = time <= step_up
    pulse = np.maximum(waves["up"], waves["dn"]) / waves["vb"]
    # VCON is read on the falling tap edges, half a period away from the pulses
    falling = rising_edges(time, -waves["tap"], -0.5)
    drift, step = vcon_drift(time, waves["vcon"], pulse, falling, start, COMPARATOR)
    return {
        "eff_pct": efficiency_pct(waves, start, end, STORAGE),
        "ratio": reference,
        "step_dev_pct": step_deviation_pct(waves, edges, reference, FINAL_WINDOW, COMPARATOR),
        "vout_min": float(np.min(waves["vout"][before])),
        "ripple_mv": 1e3 * peak_to_peak(time, waves["vout"], start, end),
        "vcon_drift_uv": 1e6 * drift,
        "vcon_step_uv": 1e6 * step,
        "vcon_drift_pct": 100.0 * drift / step,
    }


if __name__ == "__main__":
    sys.exit(post("steady", ["vin", "vout", "tap", "isrc", "iload_ua", "vcon", "up", "dn", "vb"], figures))
