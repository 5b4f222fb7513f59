# ---------------------------------------------------------------------------
# slicer.py  slicer delay, aperture, power and sensitivity
# ---------------------------------------------------------------------------
import numpy as np

from benches.blocks import block_corner
from okapi import measure as waveform
from okapi import spice

PERIOD = 2e-9
FIRST_EDGE = 1e-9
CLOCK_EDGE = 50e-12
CLOCK_SOURCE_OHM = 200
CM_RANGE = (0.75, 0.85, 0.95)
CM = 0.85
LOAD = "{5f + wire*5f}"


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------
def _check_wave(t, v):
    return waveform.check_wave(t, v)


def crossings(t, v, level, rising):
    """Linearly interpolated times at which v crosses level in one direction."""
    return waveform.crossings(t, v, level, "rise" if rising else "fall")


def first_crossing(t, v, level, rising, after, before):
    """First crossing in (after, before); raises when there is none."""
    times = crossings(t, v, level, rising)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level:.3f} V between "
                         f"{after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return times[0]


def decisions(t, q, qb, times, vdd):
    """q at each sample time as booleans; raises when q and qb are not a valid complementary pair."""
    t, q = _check_wave(t, q)
    _, qb = _check_wave(t, qb)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample time outside the waveform")
    q_at = np.interp(times, t, q)
    qb_at = np.interp(times, t, qb)
    high, low = 0.8 * vdd, 0.2 * vdd
    valid = ((q_at > high) & (qb_at < low)) | ((q_at < low) & (qb_at > high))
    if not np.all(valid):
        bad = times[~valid][0]
        raise ValueError(f"q/qb not a valid decision at {bad * 1e9:.3f} ns")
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


def average_power(t, current, vdd, start, stop):
    """Mean power (W) drawn from a supply whose source current is `current` (ngspice sign)."""
    t, current = _check_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("power window outside the waveform")
    inside = (t > start) & (t < stop)
    tw = np.concatenate([[start], t[inside], [stop]])
    iw = np.interp(tw, t, current)
    return -vdd * np.trapezoid(iw, tw) / (stop - start)


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------
def _edge(k):
    return FIRST_EDGE + k * PERIOD


def _common(corner, cm, pwl_points):
    vdd = corner.vdd
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in pwl_points)
    return "\n".join([
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vcm cm 0 {cm}",
        f"Vck ck0 0 PULSE(0 {vdd} {FIRST_EDGE - CLOCK_EDGE / 2:.4e} {CLOCK_EDGE:.3e} "
        f"{CLOCK_EDGE:.3e} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
        f"Rck ck0 clk {CLOCK_SOURCE_OHM}",
        f"Vdiff diff 0 PWL({pwl})",
        "Einp inp cm diff 0 0.5",
        "Einn inn cm diff 0 -0.5",
        "X1 inp inn clk q qb vdd vss slicer",
        f"Cq q 0 {LOAD}",
        f"Cqb qb 0 {LOAD}"])


def _levels_pwl(levels, edge=20e-12):
    """Level k holds from 0.5 ns before clock edge k to 0.5 ns before edge k + 1."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        step = _edge(k) - 0.5e-9
        points += [(step, levels[k - 1]), (step + edge, levels[k])]
    return points


# Each amplitude is applied with both signs, each from the opposite stored decision
DELAY_PATTERN = [-0.2, 0.02, -0.02, 0.2, -0.2, 0.005, -0.005, 0.005]


def run_delay(corner, cm, name):
    """tcq at 20 and 200 mV, 5 mV resolution, and power, from one run at common mode cm."""
    levels = DELAY_PATTERN
    stop = _edge(len(levels))
    body = _common(corner, cm, _levels_pwl(levels))
    deck = corner.deck("slicer delay", body, f"tran 5p {stop:.4e}",
                       ["v(clk)", "v(q)", "v(qb)", "i(vdd)"])
    data = spice.run(corner, name, deck)
    t, half = data["time"], corner.vdd / 2

    tcq = {}
    resolved = True
    for k, level in enumerate(levels):
        if k == 0:
            continue
        clock = first_crossing(t, data["v(clk)"], half, True,
                               _edge(k) - 0.3e-9, _edge(k) + 0.3e-9)
        amplitude = round(abs(level) * 1e3)
        if amplitude == 5:
            decided = decisions(t, data["v(q)"], data["v(qb)"],
                                [clock + PERIOD - 0.1e-9], corner.vdd)[0]
            resolved &= bool(decided == (level > 0))
            continue
        q_time = first_crossing(t, data["v(q)"], half, level > 0, clock, clock + PERIOD / 2)
        tcq[amplitude] = max(tcq.get(amplitude, 0.0), q_time - clock)

    power = average_power(t, data["i(vdd)"], corner.vdd, _edge(1) - 0.5e-9, _edge(7) - 0.5e-9)
    return tcq, resolved, power


APERTURE_STEP = 10e-3
APERTURE_EDGE = 10e-12


def run_aperture(corner, delays, name):
    """Which data transitions, placed at clock crossing + delay, the slicer decisions took.

    delays maps a direction (+1 rising, -1 falling) to its delays. Every trial holds the
    old level (-+10 mV) through one decision and steps to the new level at its delay
    after the next clock edge. Returns the pin crossing's lag behind the ideal edge and
    the results per direction.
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
    stop = _edge(k)
    body = _common(corner, CM, pwl)
    deck = corner.deck("slicer aperture", body, f"tran 5p {stop:.4e}",
                       ["v(clk)", "v(q)", "v(qb)"])
    data = spice.run(corner, name, deck)
    t, half = data["time"], corner.vdd / 2

    # delays are programmed against the ideal edge, so take the real crossing at the pin
    clock = first_crossing(t, data["v(clk)"], half, True, _edge(1) - 0.3e-9, _edge(1) + 0.3e-9)
    took = {1: [], -1: []}
    for cycle, direction in trials:
        high = decisions(t, data["v(q)"], data["v(qb)"],
                         [_edge(cycle) + PERIOD - 0.6e-9], corner.vdd)[0]
        took[direction].append(bool(high == (direction > 0)))
    return clock - _edge(1), took


def aperture(corner, window=(-150e-12, 150e-12), points=9, rounds=3):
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


def measure(corner, workdir=None):
    corner = block_corner(corner, "slicer", ["slicer"], workdir)
    tcq_20, tcq_200, resolved, power = [], [], True, None
    for cm in CM_RANGE:
        tcq, ok, watts = run_delay(corner, cm, f"delay_cm{round(cm * 100)}")
        tcq_20.append(tcq[20])
        tcq_200.append(tcq[200])
        resolved &= ok
        if cm == CM:
            power = watts
    return {
        "slicer_aperture_ps": aperture(corner) * 1e12,
        "slicer_tcq_20mv_ps": float(max(tcq_20)) * 1e12,
        "slicer_tcq_200mv_ps": float(max(tcq_200)) * 1e12,
        "slicer_power_uw": float(power) * 1e6,
        "slicer_resolves_5mv": 1.0 if resolved else 0.0,
    }


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="slicer")
