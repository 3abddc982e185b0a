"""Figures of benches/noload.sp: the loop's walk of VCON down toward the floor with no load,
and idle input power once the walk has ended in the hold.

The deck takes a ring edge a few microseconds after each rising TAPA edge, where mark10 rises,
so the ring edges here are the rising TAPA edges that mark10 follows, and a TAPA pulse at the
start that the deck did not count is left out. The walk runs from the start to the first ring
edge at which HOLD is high, or over the deck's whole walk budget when the hold never comes.
VOUT starts above the comparator's trip and, with no load, only rises, so every UP pulse in
the walk is a reversed decision. p_in_nw is printed only when the hold engaged within the
budget, and is measured as in measure/idle.py from that edge on.
"""
import sys

import numpy as np

from measure.idle import TAP_LEVEL, figures as idle_figures, held_at_edges
from measure.waves import MeasureError, interpolate, post, rising_edges

NAMES = ["vin", "vout", "tap", "isrc", "up", "dn", "hold", "vcon", "vb", "floor", "decision",
         "mark10"]
WALK_BUDGET = 24    # ring periods, the deck's walk_budget
PULSE_LEVEL = 0.5   # share of VB
MARK_LEVEL = 0.5
COMPARATOR = 2      # ring periods in one comparator period


def pulses(waves, name, end):
    """Rising crossings of a pump pulse through half of VB, from the start until end."""
    crossings = rising_edges(waves["time"], waves[name] - PULSE_LEVEL * waves["vb"], 0.0)
    return int(np.count_nonzero(crossings < end))


def ring_edges(waves):
    time = waves["time"]
    taps = rising_edges(time, waves["tap"], TAP_LEVEL)
    marks = rising_edges(time, waves["mark10"], MARK_LEVEL)
    index = np.searchsorted(taps, marks, side="right") - 1
    if np.any(index < 0) or np.any(np.diff(index) == 0):
        raise MeasureError("the ring edge marks do not follow the rising TAPA edges one to one")
    return taps[index]


def walk(waves):
    """Ring edges of the walk, and whether it ended in the hold."""
    edges = ring_edges(waves)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising ring edge in the run")
    held = held_at_edges(waves, edges[:WALK_BUDGET + 1])
    engaged = np.nonzero(held)[0]
    if len(engaged):
        return edges[:engaged[0] + 1], True
    if len(edges) <= WALK_BUDGET:
        raise MeasureError(f"the walk ends after {len(edges) - 1} ring periods without the "
                           f"hold, before its budget of {WALK_BUDGET}")
    return edges[:WALK_BUDGET + 1], False


def figures(waves):
    edges, engaged = walk(waves)
    end = edges[-1]
    periods = len(edges) - 1
    up = pulses(waves, "up", end)
    dn = pulses(waves, "dn", end)
    if up + dn < periods // COMPARATOR:
        raise MeasureError(f"{up + dn} pump pulses in {periods} ring periods of the walk, "
                           "one a comparator period expected")
    time = waves["time"]
    values = {
        "up_pulses": up,
        "dn_pulses": dn,
        "vcon_walk_mv": 1e3 * (interpolate(time, waves["vcon"], end)
                               - interpolate(time, waves["vcon"], edges[0])),
        "walk_ring_periods": periods,
    }
    if engaged:
        values["p_in_nw"] = idle_figures(waves, start=end)["p_in_nw"]
    return values


if __name__ == "__main__":
    sys.exit(post("noload", NAMES, figures))
