# ---------------------------------------------------------------------------
# slicer.py  slicer delay, aperture, power and sensitivity
# ---------------------------------------------------------------------------
from functools import partial

import numpy as np

from benches.blocks import block_corner
from okapi import measure as waveform
from okapi import spice

PERIOD = 2e-9
FIRST_EDGE = 1e-9
CM_RANGE = (0.75, 0.85, 0.95)
CM = 0.85


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------
def first_crossing(t, v, level, edge, after, before):
    """First crossing of `level` on `edge` (rise or fall) in (after, before); raises when there is none."""
    times = waveform.crossings(t, v, level, edge)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise waveform.MeasureError(f"no {edge} crossing of {level:.3f} V between "
                                    f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return times[0]


def decisions(t, q, qb, times, vdd):
    """q at each sample time as booleans; raises when q and qb are not a valid complementary pair."""
    t, q = waveform.check_wave(t, q)
    _, qb = waveform.check_wave(t, qb)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise waveform.MeasureError("sample time outside the waveform")
    q_at = np.interp(times, t, q)
    qb_at = np.interp(times, t, qb)
    high, low = 0.8 * vdd, 0.2 * vdd
    valid = ((q_at > high) & (qb_at < low)) | ((q_at < low) & (qb_at > high))
    if not np.all(valid):
        bad = times[~valid][0]
        raise waveform.MeasureError(f"q/qb not a valid decision at {bad * 1e9:.3f} ns")
    return q_at > high


def flip_delay(delays, took_new, band=20e-12):
    """Data delay at which the slicer stops taking the new value, and its bracket (lo, hi).

    Early transitions (small delay) are taken and late ones are not. Near the flip an
    undecided latch keeps the old value, so the flip is placed after as many taken
    samples as were seen, and scattered results wider than `band` are rejected.
    """
    delays = np.asarray(delays, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if delays.size != took_new.size or delays.size < 2:
        raise ValueError("delays and results differ in length or are too short")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays are not increasing")
    if not took_new[0] or took_new[-1]:
        raise ValueError("sampling instant lies outside the delay sweep")
    changes = np.flatnonzero(took_new[1:] != took_new[:-1])
    spread = delays[changes[-1]] - delays[changes[0]]
    if spread > band:
        raise ValueError(f"results scatter over {spread * 1e12:.1f} ps of the sweep")
    taken = int(np.count_nonzero(took_new))
    low, high = delays[taken - 1], delays[taken]
    return 0.5 * (low + high), (low, high)


# ---------------------------------------------------------------------------
# Delay and power
# ---------------------------------------------------------------------------
def _edge(k):
    return FIRST_EDGE + k * PERIOD


# levels held by Vdiff of deck slicer_delay
DELAY_PATTERN = [-0.2, 0.02, -0.02, 0.2, -0.2, 0.005, -0.005, 0.005]


def run_delay(corner, cm, name):
    """tcq at 20 and 200 mV, 5 mV resolution, and power, from one run at common mode cm."""
    levels = DELAY_PATTERN
    data = spice.run_deck(corner, name, "slicer_delay", {"vcm": cm})
    t, half = data["time"], corner.vdd / 2

    tcq = {}
    resolved = True
    for k, level in enumerate(levels):
        if k == 0:
            continue
        clock = first_crossing(t, data["v(clk)"], half, "rise",
                               _edge(k) - 0.3e-9, _edge(k) + 0.3e-9)
        amplitude = round(abs(level) * 1e3)
        if amplitude == 5:
            decided = decisions(t, data["v(q)"], data["v(qb)"],
                                [clock + PERIOD - 0.1e-9], corner.vdd)[0]
            resolved &= bool(decided == (level > 0))
            continue
        q_edge = "rise" if level > 0 else "fall"
        q_time = first_crossing(t, data["v(q)"], half, q_edge, clock, clock + PERIOD / 2)
        tcq[amplitude] = max(tcq.get(amplitude, 0.0), q_time - clock)

    power = waveform.average_power(t, data["i(vdd)"], corner.vdd,
                                   _edge(1) - 0.5e-9, _edge(7) - 0.5e-9)
    return tcq, resolved, power


# ---------------------------------------------------------------------------
# Aperture
# ---------------------------------------------------------------------------
APERTURE_STEP = 10e-3
APERTURE_EDGE = 10e-12
APERTURE_WINDOW = (-150e-12, 150e-12)
APERTURE_POINTS = 9
APERTURE_DATA = "slicer_aperture_data.spice"


def aperture_stimulus(delays):
    """Vdiff include of one round of trials, its stop time and its trials (cycle, direction).

    delays maps a direction (+1 rising, -1 falling) to its delays. Every trial holds the
    old level (-+10 mV) through one decision and steps to the new level at its delay
    after the next clock edge.
    """
    pwl = [(0.0, -APERTURE_STEP)]
    trials = []
    k = 0
    for direction in (1, -1):
        old, new = -direction * APERTURE_STEP, direction * APERTURE_STEP
        for delay in delays[direction]:
            start = _edge(k) - 0.5e-9
            step = _edge(k + 1) + delay - APERTURE_EDGE / 2
            pwl += [(start, pwl[-1][1]), (start + 20e-12, old),
                    (step, old), (step + APERTURE_EDGE, new)]
            trials.append((k + 1, direction))
            k += 2

    # one trial per line
    lines = ["* aperture trials, two clock cycles each",
             f"Vdiff diff 0 PWL({pwl[0][0]:.6e} {pwl[0][1]:.6e}"]
    for first in range(1, len(pwl), 4):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.6e}" for t, v in pwl[first:first + 4]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n", _edge(k), trials


def run_aperture(corner, delays, name):
    """Which data transitions, placed at clock crossing + delay, the slicer decisions took.

    Returns the pin crossing's lag behind the ideal edge and the results per direction.
    """
    text, stop, trials = aperture_stimulus(delays)
    data = spice.run_deck(corner, name, "slicer_aperture", {"tstop": stop},
                          files={APERTURE_DATA: text})
    t, half = data["time"], corner.vdd / 2

    # delays are programmed against the ideal edge, so take the real crossing at the pin
    clock = first_crossing(t, data["v(clk)"], half, "rise", _edge(1) - 0.3e-9, _edge(1) + 0.3e-9)
    took = {1: [], -1: []}
    for cycle, direction in trials:
        high = decisions(t, data["v(q)"], data["v(qb)"],
                         [_edge(cycle) + PERIOD - 0.6e-9], corner.vdd)[0]
        took[direction].append(bool(high == (direction > 0)))
    return clock - _edge(1), took


def aperture(corner, window=APERTURE_WINDOW, points=APERTURE_POINTS, rounds=3):
    """Delay from the clock's vdd/2 crossing at the pin to the sampling instant (s).

    The instant is found for a rising and a falling step by refining a grid of data
    delays three times, and the two are averaged.
    """
    bracket = {1: window, -1: window}
    centre = {}
    for round_index in range(rounds):
        delays = {d: np.linspace(*bracket[d], points) for d in bracket}
        shift, took = run_aperture(corner, delays, f"aperture{round_index}")
        for direction in bracket:
            centre[direction], bracket[direction] = flip_delay(delays[direction], took[direction])
    return float(np.mean([centre[1], centre[-1]]) - shift)


def hand_files():
    """Generated includes of the slicer decks, with the first aperture round as stimulus."""
    delays = {d: np.linspace(*APERTURE_WINDOW, APERTURE_POINTS) for d in (1, -1)}
    text, _, _ = aperture_stimulus(delays)
    return {APERTURE_DATA: text}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def measure(corner, workdir=None):
    corner = block_corner(corner, "slicer", ["slicer"], workdir)

    # The aperture rounds are serial, so the search is started first and takes the
    # first free slot. The delay runs fill the others.
    calls = [partial(aperture, corner)]
    calls += [partial(run_delay, corner, cm, f"delay_cm{round(cm * 100)}") for cm in CM_RANGE]
    instant, *delays = spice.parallel(calls)

    tcq_20 = [tcq[20] for tcq, _, _ in delays]
    tcq_200 = [tcq[200] for tcq, _, _ in delays]
    resolved = all(ok for _, ok, _ in delays)
    power = delays[CM_RANGE.index(CM)][2]
    return {
        "slicer_aperture_ps": instant * 1e12,
        "slicer_tcq_20mv_ps": float(max(tcq_20)) * 1e12,
        "slicer_tcq_200mv_ps": float(max(tcq_200)) * 1e12,
        "slicer_power_uw": float(power) * 1e6,
        "slicer_resolves_5mv": 1.0 if resolved else 0.0,
    }


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="slicer")
