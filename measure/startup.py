"""t90 of benches/startup.sp: time for VOUT to cover 90% of its rise to the settled value."""
import sys

import numpy as np

from measure.waves import MeasureError, average, post

SETTLED_SHARE = 0.25     # the last quarter of the run gives the settled value
SETTLED_SPREAD = 0.01    # VOUT must stay within 1% of it there


def t90(waves):
    time, vout = waves["time"], waves["vout"]
    start = time[0] + (1 - SETTLED_SHARE) * (time[-1] - time[0])
    final = average(time, vout, start, time[-1])
    tail = vout[time >= start]
    if np.max(np.abs(tail - final)) > SETTLED_SPREAD * final:
        raise MeasureError(f"VOUT has not settled: it moves {np.ptp(tail):.3g} V "
                           f"around {final:.3g} V in the last quarter")
    initial = vout[0]
    if final <= initial:
        raise MeasureError(f"VOUT did not rise: {initial:.3g} V to {final:.3g} V")
    level = initial + 0.9 * (final - initial)
    above = np.nonzero(vout >= level)[0]
    first = above[0]
    if first == 0:
        return 0.0
    fraction = (level - vout[first - 1]) / (vout[first] - vout[first - 1])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]) - time[0])


def figures(waves):
    return {"t90_us": t90(waves) * 1e6}


if __name__ == "__main__":
    sys.exit(post("startup", ["vin", "vout"], figures))
