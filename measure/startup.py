"""t90 of benches/startup.sp: time for VOUT to cover 90% of its rise to the settled value."""
import sys

import numpy as np

from measure.waves import MeasureError, average, post, rising_edges

SETTLED_PERIODS = 10     # the last ring periods of the run give the settled value
SETTLED_SPREAD = 0.01    # each of their averages must lie within 1% of it


def settled_value(time, vout, edges):
    """Mean VOUT over the last whole ring periods, which must each average within 1% of it.

    Averages over whole periods leave the ring's own ripple out of the judgement."""
    if len(edges) < SETTLED_PERIODS + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole ring periods, "
                           f"{SETTLED_PERIODS} needed for the settled value")
    edges = edges[-SETTLED_PERIODS - 1:]
    final = average(time, vout, edges[0], edges[-1])
    means = np.array([average(time, vout, start, end) for start, end in zip(edges, edges[1:])])
    if np.max(np.abs(means - final)) > SETTLED_SPREAD * final:
        raise MeasureError(f"VOUT has not settled: its ring-period averages span "
                           f"{np.ptp(means):.3g} V around {final:.3g} V at the end of the run")
    return final


def period_average(time, signal, period):
    """Centred moving average over one ring period, on a uniform grid of the run."""
    grid = np.linspace(time[0], time[-1], max(len(time), 20001))
    values = np.interp(grid, time, signal)
    step = grid[1] - grid[0]
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)))
    half = period / 2
    low = np.clip(grid - half, grid[0], grid[-1])
    high = np.clip(grid + half, grid[0], grid[-1])
    width = high - low
    inside = width > 0
    averaged = values.copy()
    averaged[inside] = (np.interp(high[inside], grid, cumulative)
                        - np.interp(low[inside], grid, cumulative)) / width[inside]
    return grid, averaged


def t90(waves):
    """First time the ring-period average of VOUT covers 90% of its rise, so the ripple does not
    cross the level early."""
    time, vout = waves["time"], waves["vout"]
    edges = rising_edges(time, waves["tap"] / waves["vin"], 0.5)
    final = settled_value(time, vout, edges)
    initial = vout[0]
    if final <= initial:
        raise MeasureError(f"VOUT did not rise: {initial:.3g} V to {final:.3g} V")
    grid, averaged = period_average(time, vout, float(np.median(np.diff(edges))))
    level = initial + 0.9 * (final - initial)
    above = np.nonzero(averaged >= level)[0]
    if above.size == 0:
        raise MeasureError(f"the ring-period average of VOUT never reaches {level:.3g} V")
    first = above[0]
    if first == 0:
        return 0.0
    fraction = (level - averaged[first - 1]) / (averaged[first] - averaged[first - 1])
    return float(grid[first - 1] + fraction * (grid[first] - grid[first - 1]) - time[0])


def figures(waves):
    return {"t90_us": t90(waves) * 1e6}


if __name__ == "__main__":
    sys.exit(post("startup", ["vin", "vout", "tap"], figures))
