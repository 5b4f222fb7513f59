#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offsets.py  input-referred offset of eight slicers
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.blocks.slicer import decisions
from okapi import spice

SLICERS = 8
PERIOD = 2e-9
FIRST_EDGE = 1e-9
CM = 0.85
SETTLE = 1.4e-9


def sweep_levels():
    """Differential levels of one sweep (V): 2 mV steps near zero, 5 mV out to 80 mV."""
    coarse = np.arange(-80, -30, 5)
    fine = np.arange(-30, 31, 2)
    return np.concatenate([coarse, fine, -coarse[::-1]]) * 1e-3


def staircase(levels, period=PERIOD, first_edge=FIRST_EDGE, edge=20e-12):
    """PWL points holding level k around clock edge k; steps fall in the middle of the clock-low phase."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        step = first_edge + (k - 0.25) * period
        points += [(step, levels[k - 1]), (step + edge, levels[k])]
    return points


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
def deck_body(corner, levels):
    vdd = corner.vdd
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in staircase(levels))
    lines = [f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Vcm cm 0 {CM}",
             f"Vck ck0 0 PULSE(0 {vdd} {FIRST_EDGE - 25e-12:.4e} 50p 50p 0.95n {PERIOD:.4e})",
             f"Vdiff diff 0 PWL({pwl})",
             "Einp inp cm diff 0 0.5",
             "Einn inn cm diff 0 -0.5"]
    # one clock resistor per slicer, so that no slicer's clock kickback reaches another
    for k in range(SLICERS):
        lines += [f"Rck{k} ck0 clk{k} 200",
                  f"X{k} inp inn clk{k} q{k} qb{k} vdd vss slicer",
                  f"Cq{k} q{k} 0 {{5f + wire*5f}}",
                  f"Cqb{k} qb{k} 0 {{5f + wire*5f}}"]
    return "\n".join(lines)


def measure(corner):
    """Offset (V) of each slicer from one run with an up sweep followed by a down sweep."""
    up = sweep_levels()
    levels = np.concatenate([up, up[::-1]])
    stop = FIRST_EDGE + len(levels) * PERIOD
    signals = [f"v(q{k}) v(qb{k})" for k in range(SLICERS)]
    # tstep is also ngspice's step limit. 50 ps keeps a sample near 30 CPU s and moves
    # the offsets by at most 0.5 mV against 5 ps.
    deck = corner.deck("slicer offsets", deck_body(corner, levels),
                       f"tran 50p {stop:.4e}", signals)
    data = spice.run(corner, "offsets", deck)

    t = data["time"]
    samples = FIRST_EDGE + np.arange(len(levels)) * PERIOD + SETTLE
    half = len(up)
    result = []
    for k in range(SLICERS):
        high = decisions(t, data[f"v(q{k})"], data[f"v(qb{k})"], samples, corner.vdd)
        result.append(offset(levels[:half], high[:half], levels[half:], high[half:]))
    return np.array(result)


def main():
    start = spice.cpu_seconds()
    try:
        corner = spice.corner_from_env()
        values = measure(corner)
    except (spice.SimError, ValueError) as err:
        print(f"offsets: FAILED: {err}")
        return 1
    for k, value in enumerate(values):
        print(f"slicer{k}_offset_mv = {value * 1e3:.2f}")
    print(f"slicer_offset_mv = {worst(values) * 1e3:.2f}")
    print(f"offsets_cpu_s = {spice.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
