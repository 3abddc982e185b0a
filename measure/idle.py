"""Idle input power of benches/idle.sp, over one hold and release cycle.

A whole cycle at the floor is too long to simulate, so the cycle is put together from its two
parts. The release window runs over whole ring periods from the last rising ring edge before
HOLD falls to the first one after it rises again, and gives the input energy of one release
and the rise of VOUT. The hold window is the whole ring periods that follow, with HOLD high
throughout, and gives the input power in the hold and the slope at which VOUT falls. The hold
then lasts as long as VOUT takes to lose the rise of the release, so the cycle ends with VOUT,
and the energy in the 100 pF, where it began. Power is taken at the VIN pin, after the bench's
1 kOhm; i_in_na is the mean input current over the same cycle.
"""
import sys

import numpy as np

from measure.waves import MeasureError, average, integral, interpolate, post, rising_edges

HOLD_LEVEL = 0.5   # share of VB
TAP_LEVEL = 0.5    # share of VIN
HOLD_PERIODS = 2   # ring periods, one comparator period
NAMES = ["vin", "vout", "tap", "isrc", "hold", "vcon", "vb", "floor", "decision"]


def held_at_edges(waves, edges):
    level = HOLD_LEVEL * np.interp(edges, waves["time"], waves["vb"])
    return np.interp(edges, waves["time"], waves["hold"]) > level


def windows(waves, start=-np.inf):
    """Release window and hold window, each as (start, end) on rising ring edges, counting
    ring edges from start on."""
    time = waves["time"]
    edges = rising_edges(time, waves["tap"], TAP_LEVEL)
    edges = edges[edges >= start]
    held = held_at_edges(waves, edges)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising ring edge in the run")
    if not held[0]:
        raise MeasureError("the hold is not engaged at the first ring edge")
    low = np.nonzero(~held)[0]
    if len(low) == 0:
        raise MeasureError("no release of the hold in the run")
    released = low[0]
    if released < 2:
        raise MeasureError("the hold is released within the first ring period after the presets")
    again = np.nonzero(held[released:])[0]
    if len(again) == 0:
        raise MeasureError("the hold does not engage again after its release")
    engaged = released + again[0]
    last = engaged + HOLD_PERIODS
    if last >= len(edges):
        raise MeasureError(f"{len(edges) - 1 - engaged} ring periods of hold after the release, "
                           f"{HOLD_PERIODS} needed")
    hold_start, hold_end = edges[engaged], edges[last]
    inside = (time >= hold_start) & (time <= hold_end)
    if np.any(waves["hold"][inside] <= HOLD_LEVEL * waves["vb"][inside]):
        raise MeasureError("the hold is released again within the hold window")
    return (edges[released - 1], edges[engaged]), (hold_start, hold_end)


def hold_slope(waves, start, end):
    """VOUT's slope in the hold, between two rising ring edges a whole number of comparator
    periods apart, so that the divider and comparator draw their charge the same number of
    times whatever the phase."""
    time = waves["time"]
    return (interpolate(time, waves["vout"], end) - interpolate(time, waves["vout"], start)) / (
        end - start)


def cycle(waves, start=-np.inf):
    """Parts of one hold and release cycle: energies in J, times in s, powers in W."""
    time = waves["time"]
    power = waves["vin"] * waves["iin"]
    (release_start, release_end), (hold_start, hold_end) = windows(waves, start)
    release_energy = integral(time, power, release_start, release_end)
    rise = interpolate(time, waves["vout"], release_end) - interpolate(time, waves["vout"],
                                                                       release_start)
    if rise <= 0:
        raise MeasureError(f"VOUT falls by {-rise * 1e3:.3g} mV across the release")
    release_charge = integral(time, waves["iin"], release_start, release_end)
    slope = hold_slope(waves, hold_start, hold_end)
    if slope >= 0:
        raise MeasureError(f"VOUT rises at {slope * 1e3:.3g} mV/s in the hold, so the hold "
                           "never ends")
    hold_time = rise / -slope
    hold_power = average(time, power, hold_start, hold_end)
    hold_current = average(time, waves["iin"], hold_start, hold_end)
    length = (release_end - release_start) + hold_time
    return {
        "release_energy": release_energy,
        "release_time": release_end - release_start,
        "rise": rise,
        "hold_power": hold_power,
        "hold_slope": slope,
        "hold_time": hold_time,
        "length": length,
        "power": (release_energy + hold_power * hold_time) / length,
        "current": (release_charge + hold_current * hold_time) / length,
    }


def idle_power(waves):
    return cycle(waves)["power"]


def figures(waves, start=-np.inf):
    waves = dict(waves, iin=-waves["isrc"])
    parts = cycle(waves, start)
    return {
        "p_in_nw": parts["power"] * 1e9,
        "i_in_na": parts["current"] * 1e9,
        "p_hold_nw": parts["hold_power"] * 1e9,
        "e_release_pj": parts["release_energy"] * 1e12,
        "release_rise_mv": parts["rise"] * 1e3,
        "hold_slope_mv_per_ms": parts["hold_slope"],
        "cycle_ms": parts["length"] * 1e3,
    }


if __name__ == "__main__":
    sys.exit(post("idle", NAMES, figures))
