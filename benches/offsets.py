#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offsets.py  input-referred offset of eight slicers
# ---------------------------------------------------------------------------
import sys
import time
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.blocks.slicer import decisions
from okapi import spice

SLICERS = 8
PERIOD = 2e-9
FIRST_EDGE = 1e-9
SETTLE = 1.4e-9


def sweep_levels():
    """Differential levels of one sweep (V): 2 mV steps near zero, 5 mV out to 80 mV."""
    coarse = np.arange(-80, -30, 5)
    fine = np.arange(-30, 31, 2)
    return np.concatenate([coarse, fine, -coarse[::-1]]) * 1e-3


def flip_level(levels, decided_high, band=10e-3):
    """Input level at which one monotonic sweep flips the decision.

    Near the threshold the decision can dither for a few samples (the latch keeps a
    little memory of its last decision), so the flip is placed after as many samples
    as read the old decision, midway between two levels.  Dither spread over more
    than `band` volts is rejected as garbled.
    """
    levels = np.asarray(levels, dtype=float)
    decided_high = np.asarray(decided_high, dtype=bool)
    if levels.size != decided_high.size or levels.size < 2:
        raise ValueError("levels and decisions differ in length or are too short")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("levels are not a monotonic sweep")
    rising = steps[0] > 0
    changes = np.flatnonzero(decided_high[1:] != decided_high[:-1])
    if changes.size == 0:
        raise ValueError("decision never flips over the sweep")
    if decided_high[0] == rising or decided_high[-1] != rising:
        raise ValueError("sweep does not start on the old decision and end on the new one "
                         "(sign swapped or flip outside the sweep)")
    spread = abs(levels[changes[-1]] - levels[changes[0]])
    if spread > band:
        raise ValueError(f"decision dithers over {spread * 1e3:.1f} mV of the sweep")
    old = int(np.count_nonzero(decided_high != rising))
    return 0.5 * (levels[old - 1] + levels[old])


def offset(levels_up, high_up, levels_down, high_down):
    """Offset (V) as the mean flip level of an up and a down sweep, which cancels hysteresis."""
    return 0.5 * (flip_level(levels_up, high_up) + flip_level(levels_down, high_down))


def worst(offsets):
    """Largest absolute offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("no valid offsets")
    return float(np.max(np.abs(offsets)))


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------
def run_sweep(corner, direction):
    """Decisions of each slicer over one sweep of deck offsets, up (+1) or down (-1)."""
    name = "offsets_up" if direction > 0 else "offsets_down"
    data = spice.run_deck(corner, name, "offsets", {"sweep": direction})
    t = data["time"]
    samples = FIRST_EDGE + np.arange(sweep_levels().size) * PERIOD + SETTLE
    return [decisions(t, data[f"v(q{k})"], data[f"v(qb{k})"], samples, corner.vdd)
            for k in range(SLICERS)]


def measure(corner):
    """Offset (V) of each slicer from an up and a down sweep, run at the same time.

    Each sweep starts with ten 5 mV steps before the fine range, so the latch history
    at the flip matches that of one run with the down sweep after the up sweep.
    """
    up = sweep_levels()
    high_up, high_down = spice.parallel([partial(run_sweep, corner, 1),
                                         partial(run_sweep, corner, -1)])
    return np.array([offset(up, high_up[k], -up, high_down[k]) for k in range(SLICERS)])


def main():
    spice.on_stop()
    start, wall = spice.cpu_seconds(), time.monotonic()
    try:
        corner = spice.corner_from_env()
        values = measure(corner)
    except (spice.SimError, ValueError) as err:
        print(f"offsets: FAILED: {err}")
        return 1
    for k, value in enumerate(values):
        print(f"slicer{k}_offset_mv = {value * 1e3:.2f}")
    print(f"slicer_offset_mv = {worst(values) * 1e3:.2f}")
    print(f"cpu_total_s = {spice.cpu_seconds() - start:.1f}")
    print(f"wall_total_s = {time.monotonic() - wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
