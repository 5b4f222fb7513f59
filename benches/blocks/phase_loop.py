# ---------------------------------------------------------------------------
# phase_loop.py  bang-bang vote steps, offset and latency
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import numbers
import sys

import numpy as np
from scipy.optimize import minimize_scalar

from benches.blocks import block_corner, digital, vco
from okapi import measure as waveform
from okapi import spice

BLOCKS = ["slicer", "retime", "bbpd", "vco", "clkbuf", "bias"]

# run lengths
PLACE_STOP = 14e-9              # ring start, then the edges that place the data
PLACE_WINDOW = 4.4e-9           # end of the placing run that gives the ring period
DATA_GAP = 0.5e-9               # from the end of the placing run to the first pattern edge


@dataclasses.dataclass(frozen=True)
class Lengths:
    """Periods of each segment of the loop run's data."""

    random: int = 16
    gap: int = 8
    up: int = 8
    dn: int = 8
    tail: int = 4

    def total(self):
        return self.random + 2 * self.gap + self.up + self.dn + self.tail


LENGTHS = Lengths()
LONGEST = Lengths(random=64, gap=20, up=32, dn=32, tail=4)

# data at the slicer inputs
DATA_VCM = 0.85
DATA_SWING = 0.2                # V peak to peak differential
DATA_EDGE = 80e-12
DATA_DELAY = 65e-12             # bench source to the crossing at the slicer inputs
LEAD = 0.33                     # UI, data edges against the edge samples in the step segments
RANDOM_SKEW = 0.25              # UI, each edge of the random segment early or late
RANDOM_SEED = 0x5A

# The data of a step segment follows the ring at its expected step, the VCO bench's static
# step of four votes (STEP_GUESS each way when none is given), so that a long one-sign run
# keeps its edges on their side of the edge samples. The ring follows its votes about
# STEP_DELAY_PERIODS after the segment's first edge, so the data's rate changes that late and
# stays changed as long after the segment, into the gap, which places the next segment
# against the phase the ring has gained. The leads that the slicers saw are measured, so a
# poor guess shows.
STEP_GUESS = 0.007
STEP_DELAY_PERIODS = 4
STEP_LIMIT = 0.05               # a static step this large is no vote step

LEAD_LIMIT = (0.03, 0.47)       # UI, leads that give votes of one sign
LEAD_TOLERANCE = 0.04           # UI, up segment's first lead against LEAD before a rerun
QUIET_POINTS = 8
FIT_POINTS = 16
WALK_LIMIT = 0.1                # UI the random votes may move the ring before a retry
WALK_ROWS = 3                   # random periods that must vote right to estimate a walk
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2

DATA_TO_EDGE_UI = 0.5           # from a data sample to the edge sample after it

# settling
SETTLE_LIMIT = 0.1              # share of its step by which a fitted step may still move
VR_WAITS = 5                    # vr time constants before the random offset is read
RANDOM_FIT_PERIODS = 8          # periods of the random offset's fit after that wait
RANDOM_MARGIN_PERIODS = 2       # added when the random segment is lengthened
VR_KICK_MIN = 0.5e-3            # V, smallest kick of vr whose recovery is fitted
VR_FIT_RESIDUAL = 0.1           # rms residual of the vr fit, share of its amplitude
VR_WINDOW_TAUS = 1.5            # time constants the gap must hold for a vr fit
VR_STEP = 1 / 16                # periods between samples of the smoothed vr

# the VCO instance and its vote-leg reference, probed in the extracted netlist
VCO_INSTANCE = "xvco"
VOTE_REFERENCE = "vr"
VR_SIGNAL = f"v({VCO_INSTANCE}.{VOTE_REFERENCE})"


# ---------------------------------------------------------------------------
# waveform measurements
# ---------------------------------------------------------------------------

def ring_edges(t, phases, level):
    """Rising crossings of each ring phase."""
    if len(phases) != 8:
        raise ValueError("eight ring phases are needed")
    edges = [waveform.crossings(t, v, level, "rise") for v in phases]
    if min(len(e) for e in edges) < 2:
        raise spice.SimError("a ring phase has fewer than two rising edges")
    return edges


def ring_period(edges, start, stop):
    """Mean period of the rising edges of every phase within start..stop."""
    periods = []
    for e in edges:
        inside = e[(e >= start) & (e <= stop)]
        if inside.size >= 2:
            periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    if len(periods) != len(edges):
        raise spice.SimError(f"a ring phase has no full period in {start:.3e}..{stop:.3e} s")
    return float(np.mean(periods))


def deviation(edges, period, anchor):
    """Time of every edge from `anchor` on less its place on a grid of `period` through
    each phase's first edge. Returns times and deviations, sorted in time."""
    if not period > 0:
        raise ValueError("period must be positive")
    times, errors = [], []
    for e in edges:
        e = np.asarray(e, dtype=float)
        e = e[e >= anchor]
        if e.size == 0:
            raise spice.SimError("a ring phase has no edge after the anchor")
        count = np.round((e - e[0]) / period)
        if np.any(np.diff(count) != 1):
            raise spice.SimError("a ring phase skips or repeats an edge")
        times.append(e)
        errors.append(e - (e[0] + count * period))
    times, errors = np.concatenate(times), np.concatenate(errors)
    order = np.argsort(times)
    return times[order], errors[order]


def line_fit(times, values, start, stop, points=FIT_POINTS):
    """Slope and intercept of values against times within start..stop."""
    times, values = waveform.check_wave(times, values)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < points:
        raise spice.SimError(f"{np.count_nonzero(inside)} ring edges in "
                             f"{start:.3e}..{stop:.3e} s, {points} needed")
    slope, intercept = np.polyfit(times[inside], values[inside], 1)
    return float(slope), float(intercept)


def level_at(times, values, start, stop, slope, points=QUIET_POINTS):
    """Intercept of values at t = 0 for a line of the given slope through start..stop."""
    times, values = waveform.check_wave(times, values)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < points:
        raise spice.SimError(f"{np.count_nonzero(inside)} ring edges in "
                             f"{start:.3e}..{stop:.3e} s, {points} needed")
    return float(np.mean(values[inside] - slope * times[inside]))


def frequency_step(quiet_slope, slope):
    """Fractional frequency change from the deviation slopes of a quiet and a voting span.

    Edges whose deviation from the grid rises at slope b against time come at
    (1 - b) times the grid frequency.
    """
    if quiet_slope >= 1 or slope >= 1:
        raise ValueError("deviation slope of 1 or more")
    return (1 - slope) / (1 - quiet_slope) - 1


def crossing_time(line_a, line_b):
    """Time at which two (slope, intercept) lines meet."""
    if line_a[0] == line_b[0]:
        raise spice.SimError("the lines are parallel, the frequency did not change")
    return (line_b[1] - line_a[1]) / (line_a[0] - line_b[0])


def latency(hinge, first_sample, ui):
    """Mean delay in UI from an edge sample (the clock crossing at an edge slicer's pin)
    to its slice's frequency change.

    The first four edge samples, one per slice, come one UI apart, so the four changes
    start on average 1.5 UI after the first.
    """
    if not ui > 0:
        raise ValueError("UI must be positive")
    return (hinge - first_sample) / ui - 1.5


def differential_crossings(t, p, n):
    """Zero crossings of p - n in both directions."""
    t, p = waveform.check_wave(t, p)
    _, n = waveform.check_wave(t, n)
    return waveform.crossings(t, p - n, 0.0, "both")


def logic(v, vdd):
    """1 or 0 for full-rail samples; raises on a level in between."""
    v = np.asarray(v, dtype=float)
    high, low = v >= LOGIC_HIGH * vdd, v <= LOGIC_LOW * vdd
    if not np.all(high | low):
        raise spice.SimError("a vote is sampled between logic levels")
    return high.astype(int)


def votes(t, clock, ups, dns, vdd, start=0.0):
    """Vote clock edges after `start` and the votes of each slice in the period that
    follows them. Each vote is +1 (up), -1 (dn) or 0, sampled half a period after its edge.
    """
    if len(ups) != 4 or len(dns) != 4:
        raise ValueError("four up and four dn votes are needed")
    edges = waveform.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise spice.SimError("fewer than two vote clock edges")
    samples = (edges[:-1] + edges[1:]) / 2
    table = np.zeros((samples.size, 4), dtype=int)
    for i in range(4):
        up = logic(np.interp(samples, *waveform.check_wave(t, ups[i])), vdd)
        dn = logic(np.interp(samples, *waveform.check_wave(t, dns[i])), vdd)
        if np.any(up & dn):
            raise spice.SimError(f"up{i} and dn{i} are high together")
        table[:, i] = up - dn
    return edges, table


def full_run(table, sign, start):
    """First and last row of the first run, from row `start`, in which every slice votes `sign`."""
    rows = np.nonzero(np.all(table == sign, axis=1))[0]
    rows = rows[rows >= start]
    if rows.size == 0:
        raise spice.SimError(f"no period in which every slice votes {'up' if sign > 0 else 'dn'}")
    last = rows[0]
    while last + 1 in rows:
        last += 1
    return int(rows[0]), int(last)


def leads(edges, samples, ui):
    """Lead in UI of each data edge against the nearest edge sample (positive: data early)."""
    samples = np.sort(np.asarray(samples, dtype=float))
    if samples.size == 0:
        raise spice.SimError("no edge samples")
    out = []
    for edge in edges:
        nearest = samples[np.argmin(np.abs(samples - edge))]
        out.append((nearest - edge) / ui)
    return np.array(out)


def period_mean(t, v, width, at):
    """Mean of v over `width` centred on each time of `at`."""
    t, v = waveform.check_wave(t, v)
    at = np.asarray(at, dtype=float)
    if not width > 0:
        raise ValueError("width must be positive")
    if at.size == 0 or at.min() - width / 2 < t[0] or at.max() + width / 2 > t[-1]:
        raise spice.SimError("a smoothing window lies outside the run")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(at + width / 2, t, area) - np.interp(at - width / 2, t, area)) / width


def recovery_fit(times, values):
    """Final value, amplitude at the first time, time constant and rms residual of the
    exponential final + amplitude * exp(-(t - times[0]) / tau) nearest to values."""
    times, values = waveform.check_wave(times, values)
    x = times - times[0]
    if x[-1] <= 0:
        raise ValueError("the times span nothing")

    def fit(log_tau):
        basis = np.column_stack((np.ones_like(x), np.exp(-x / np.exp(log_tau))))
        coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coef, float(np.sqrt(np.mean((basis @ coef - values) ** 2)))

    # a coarse grid finds the valley, then a bounded search its floor
    low, high = np.log(x[-1] / 200), np.log(x[-1] * 200)
    grid = np.linspace(low, high, 161)
    best = int(np.argmin([fit(g)[1] for g in grid]))
    found = minimize_scalar(lambda g: fit(g)[1], method="bounded",
                            bounds=(grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]))
    (final, amplitude), residual = fit(found.x)
    return float(final), float(amplitude), float(np.exp(found.x)), residual


def vr_recovery(t, v, quiet, window, period):
    """vr's kick, its one-period mean at the start of `window` less its mean over `quiet`, and
    the time constant in which it recovers over `window`, None when the kick is below
    VR_KICK_MIN.

    The one-period means take out the ring's own ripple. Raises when the fit does not decide
    a time constant, and raises ShortSegment for a longer gap when the window is too short
    for the time constant it found.
    """
    start, stop = window
    centres = np.arange(start + period / 2, stop - period / 2, VR_STEP * period)
    if centres.size < QUIET_POINTS:
        raise spice.SimError(f"the gap {start:.4e}..{stop:.4e} s is too short to read vr in")
    level = period_mean(t, v, quiet[1] - quiet[0], [(quiet[0] + quiet[1]) / 2])[0]
    smooth = period_mean(t, v, period, centres)
    kick = float(smooth[0] - level)
    out = {"kick": kick, "level": float(level), "tau": None, "window": (start, stop)}
    if abs(kick) < VR_KICK_MIN:
        return out

    final, amplitude, tau, residual = recovery_fit(centres, smooth)
    span = centres[-1] - centres[0]
    if residual > VR_FIT_RESIDUAL * abs(amplitude) or np.sign(amplitude) != np.sign(kick):
        raise spice.SimError(f"vr's recovery over {start:.4e}..{stop:.4e} s is no exponential: "
                             f"kick {1e3 * kick:+.2f} mV, fitted amplitude "
                             f"{1e3 * amplitude:+.2f} mV, rms residual {1e3 * residual:.3f} mV")
    # A time constant too long for the window is longer than a share of the window, which
    # sets the least the random segment will need too.
    if tau * VR_WINDOW_TAUS > span:
        least = VR_WAITS * span / VR_WINDOW_TAUS / period
        raise ShortSegment(f"vr recovers with a time constant of {tau / period:.2f} periods, "
                           f"which the gap's {span / period:.2f} periods of fit cannot decide",
                           {"gap": None, "random": random_periods(least)})
    out.update(tau=tau, final=final, residual=residual)
    return out


# ---------------------------------------------------------------------------
# data pattern
# ---------------------------------------------------------------------------

def random_signs(count, seed=RANDOM_SEED):
    """Early (-1) and late (+1) choices in a fixed-seed order, one of each in every pair.

    Pairs hold the count of up and dn votes within one of each other throughout, so
    the phase walks only as far as the mean offset takes it.
    """
    if count % 2:
        raise ValueError("an even count is needed for half up, half dn")
    order = np.random.default_rng(seed).integers(0, 2, count // 2)
    return np.array([[-1, 1], [1, -1]])[order].reshape(-1)


SEGMENTS = ("random", "gap", "up", "gap", "dn", "tail")


def pattern_skews(lengths=LENGTHS):
    """Skew in UI of every boundary of the data span, None where the data holds.

    Returns the skews and the first boundary of each voting segment and of the tail.
    """
    skews, starts = [], {}
    for name in SEGMENTS:
        count = 4 * getattr(lengths, name)
        starts.setdefault(name, len(skews))
        if name == "random":
            skews += list(RANDOM_SKEW * random_signs(count))
        elif name == "up":
            skews += [-LEAD] * count
        elif name == "dn":
            skews += [LEAD] * count
        else:
            skews += [None] * count
    del starts["gap"]
    return skews, starts


def expected_steps(step_guess=None):
    """The up and dn steps of four votes (fractions) that the step segments' data follows,
    from the VCO bench's static steps, STEP_GUESS each way when none are given."""
    up, dn = (STEP_GUESS, -STEP_GUESS) if step_guess is None else step_guess
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)) or max(abs(up), abs(dn)) >= STEP_LIMIT:
        raise ValueError(f"static steps {up!r} and {dn!r} are no vote steps")
    return up, dn


def data_rates(lengths, starts, count, steps, walk=0.0):
    """Fractional rate of the data after each of `count` boundaries against the placing run's
    ring: the random segment at `walk`, each step segment at its step from STEP_DELAY_PERIODS
    after its first edge to as long after its end."""
    rates = np.zeros(count)
    rates[starts["random"]:starts["random"] + 4 * lengths.random] = walk
    for name, step in zip(("up", "dn"), steps):
        first = starts[name] + 4 * STEP_DELAY_PERIODS
        rates[first:first + 4 * getattr(lengths, name)] += step
    return rates


def first_sample(odd_edges, period, start):
    """The first ph1 edge sample after `start`, predicted from its last edge at `period`."""
    if len(odd_edges) != 4:
        raise ValueError("the four odd phases are needed")
    edges = np.asarray(odd_edges[0], dtype=float)
    if edges.size == 0:
        raise spice.SimError("ph1 has no edge to place the data")
    return float(edges[-1] + np.ceil((start - edges[-1]) / period) * period)


def boundaries(first, ui, rates):
    """Boundary instants from `first`, each a UI over (1 + its rate) after the one before."""
    if not ui > 0:
        raise ValueError("UI must be positive")
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 1 or rates.size == 0 or not np.all(np.isfinite(rates)) \
            or np.any(rates <= -1):
        raise ValueError("bad data rates")
    steps = ui / (1 + rates)
    return first + np.concatenate(([0.0], np.cumsum(steps[:-1])))


def data_levels(instants, skews, ui):
    """Transition times and new levels (+1 or -1) of a pattern that starts and ends high."""
    if len(instants) != len(skews):
        raise ValueError("one skew per boundary is needed")
    times, levels = [], []
    level = 1
    for instant, skew in zip(instants, skews):
        if skew is None:
            continue
        level = -level
        times.append(instant + skew * ui)
        levels.append(level)
    if level != 1:
        raise ValueError("the pattern must end at its starting level")
    if np.any(np.diff(times) <= DATA_EDGE):
        raise ValueError("data edges overlap")
    return np.array(times), np.array(levels)


def data_sources(times, levels):
    """PWL lines of the differential data source, each side ahead of its 277 ohm."""
    half = DATA_SWING / 4
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        points = [(0.0, DATA_VCM + sign * half)]
        for time, level in zip(times, levels):
            centre = time - DATA_DELAY
            points += [(centre - DATA_EDGE / 2, points[-1][1]),
                       (centre + DATA_EDGE / 2, DATA_VCM + sign * level * half)]
        text = " ".join(f"{a:.6e} {b:.5f}" for a, b in points)
        lines.append(f"Vdata_{name} data_{name} 0 PWL({text})")
    return lines


def data_file(times, levels):
    """Text of the data include of the vote deck."""
    return "\n".join(["* phase loop data pattern"] + data_sources(times, levels)) + "\n"


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

PLACE_SIGNALS = [f"v(o{k})" for k in range(8)] + [f"v(ph{k})" for k in (1, 3, 5, 7)]
LOOP_SIGNALS = (PLACE_SIGNALS + ["v(vs_p)", "v(vs_n)", "v(vote_clk)"]
                + [f"v(up{i})" for i in range(4)] + [f"v(dn{i})" for i in range(4)]
                + [VR_SIGNAL])
DATA_FILE = "phase_loop_votes_data.spice"
NOMINAL_PERIOD = 2e-9
# Loop runs of one measurement at the most: the first and one repeat, for a walk, a longer
# segment or moved step data. Every corner of the design needs one run from LENGTHS. Each loop
# run is one serial transient of about 10 minutes, and the sign-off reruns blocks at every
# corner under the planted vote fault, two corners at a time, so that a third or later run
# there would pass the fault's time-out (doc/notes/benches.rst Section 6).
LOOP_RUNS = 2


def _corner(corner, workdir=None):
    return block_corner(corner, "phase_loop", BLOCKS, workdir)


def _checked(d, signals):
    missing = [name for name in ["time"] + signals if name not in d]
    if missing:
        raise spice.SimError(f"phase loop run lacks {', '.join(missing)}")
    return d


def place_run(c, band, vctrl):
    params = {"band": band, "vctrl": vctrl, "tstop": PLACE_STOP}
    d = spice.run_deck(c, "phase_loop_place", "phase_loop_place", params)
    return _checked(d, PLACE_SIGNALS)


def vote_run(c, name, band, vctrl, times, levels, stop):
    params = {"band": band, "vctrl": vctrl, "tstop": f"{stop:.5e}"}
    files = {DATA_FILE: data_file(times, levels)}
    d = spice.run_deck(c, name, "phase_loop_votes", params, files=files)
    return _checked(d, LOOP_SIGNALS)


def pattern(first, ui, lengths, steps, walk=0.0, shift=0.0):
    """Boundary instants, skews and segment starts of one vote run's data; steps are the up
    and dn steps that the step segments' data follows."""
    skews, starts = pattern_skews(lengths)
    instants = boundaries(first, ui, data_rates(lengths, starts, len(skews), steps, walk))
    instants[starts["random"] + 4 * lengths.random:] += shift * ui
    return instants, skews, starts


def hand_files():
    """Data include of a 500 MHz ring whose ph1 edge falls at the end of the placing run."""
    ui = NOMINAL_PERIOD / 4
    instants, skews, _ = pattern(PLACE_STOP + DATA_GAP, ui, LENGTHS, expected_steps())
    return {DATA_FILE: data_file(*data_levels(instants, skews, ui))}


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def place(c, band, vctrl):
    """Ring start with the data held high: ring period and the edge samples ahead."""
    d = place_run(c, band, vctrl)
    t, half = d["time"], c.vdd / 2
    rings = ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half)
    period = ring_period(rings, PLACE_STOP - PLACE_WINDOW, PLACE_STOP)
    odd = [waveform.crossings(t, d[f"v(ph{k})"], half, "rise") for k in (1, 3, 5, 7)]
    return period, odd


class WalkError(spice.SimError):
    """The random votes moved the ring off the data; offset is their mean effect."""

    def __init__(self, message, offset):
        super().__init__(message)
        self.offset = offset


class ShortSegment(spice.SimError):
    """A segment too short for its figure. needs holds the periods asked of each segment,
    None for its longest, and walk the random votes' mean effect where it was measured."""

    def __init__(self, message, needs, walk=None):
        super().__init__(message)
        self.needs = dict(needs)
        self.walk = walk


def random_periods(wait):
    """Periods of a random segment whose offset is read after `wait` periods."""
    return math.ceil(wait) + RANDOM_FIT_PERIODS + RANDOM_MARGIN_PERIODS


def bbpd_floor(value):
    """The bbpd's own vote latency in UI as a float; raises on a missing or garbled one."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value) or value <= 0:
        raise spice.SimError(f"bbpd latency {value!r} is no latency in UI")
    return float(value)


def longer(lengths, error):
    """The lengths that a ShortSegment asks for; raises when a segment it names is already at
    its longest or would have to grow past it."""
    grown = {}
    for name, periods in error.needs.items():
        current, cap = getattr(lengths, name), getattr(LONGEST, name)
        if periods is None and current >= cap:
            raise spice.SimError(f"{error}, and the {name} segment is at its longest, "
                                 f"{cap} periods")
        if periods is not None and periods > cap:
            raise spice.SimError(f"{error}, and the {name} segment would need {periods} "
                                 f"periods, {cap} at the longest")
        grown[name] = cap if periods is None else max(periods, current)
    grown = dataclasses.replace(lengths, **grown)
    if grown == lengths:
        raise spice.SimError(f"{error}, and no segment it names can grow")
    return grown


def analyse(d, vdd, period, instants, skews, starts, lengths, bbpd_latency):
    """Figures of the loop run. instants, skews, starts and lengths are those the data was
    built from, and bbpd_latency is the bbpd's own vote latency in UI, below which no loop
    latency is taken."""
    floor = bbpd_floor(bbpd_latency)
    missing = [name for name in ["time"] + LOOP_SIGNALS if name not in d]
    if missing:
        raise spice.SimError(f"loop run lacks {', '.join(missing)}")
    t, half = d["time"], vdd / 2
    ui = period / 4

    # votes of every period: the random votes, a run of up, then a run of dn
    clock, table = votes(t, d["v(vote_clk)"], [d[f"v(up{i})"] for i in range(4)],
                         [d[f"v(dn{i})"] for i in range(4)], vdd, PLACE_STOP / 2)
    active = np.nonzero(np.any(table != 0, axis=1))[0]
    if active.size == 0:
        raise spice.SimError("the phase detector gave no vote")
    random_rows = active[0] + np.arange(lengths.random)
    if random_rows[-1] + 1 >= clock.size:
        raise spice.SimError("the run ends within the random votes")

    # ring edges against the placing run's grid, and f0 before the first vote
    rings = ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half)
    t_random = clock[random_rows[0]]
    times, dev = deviation(rings, period, t_random - 3 * period)
    quiet_span = (t_random - 2 * period, t_random)
    quiet = line_fit(times, dev, *quiet_span, QUIET_POINTS)[0]
    f0 = (1 - quiet) / period

    # random votes as sent, and the ring's walk while they were
    random_boundaries = slice(starts["random"], starts["random"] + 4 * lengths.random)
    sent = -np.sign(skews[random_boundaries]).astype(int)
    seen = table[random_rows].reshape(-1)
    wrong = np.any(table[random_rows] != sent.reshape(-1, 4), axis=1)
    good = int(np.argmax(wrong)) if wrong.any() else lengths.random
    if good < WALK_ROWS:
        raise spice.SimError(f"{np.count_nonzero(seen != sent)} of {sent.size} random votes "
                             "differ from the data's skews")
    walk_span = (t_random + period, clock[random_rows[0] + good])
    walk = frequency_step(quiet, line_fit(times, dev, *walk_span, QUIET_POINTS)[0])
    rate = ui / np.mean(np.diff(instants[random_boundaries])) - 1
    if wrong.any() or abs(walk - rate) * lengths.random * 4 > WALK_LIMIT:
        raise WalkError(f"{np.count_nonzero(seen != sent)} of {sent.size} random votes differ "
                        f"from the data's skews, the ring walked at {walk:+.2e}", walk)

    up_first, up_last = full_run(table, 1, random_rows[-1] + 1)
    dn_first, dn_last = full_run(table, -1, up_last + 1)
    if up_last - up_first + 2 < lengths.up or dn_last - dn_first + 2 < lengths.dn:
        raise spice.SimError("an up or dn run is shorter than its data")
    expected = set(random_rows) | set(range(up_first, up_last + 1))
    expected |= set(range(dn_first, dn_last + 1))
    if set(active) != expected:
        stray = sorted(set(active) - expected)
        raise spice.SimError(f"{len(stray)} periods vote outside the random, up and dn runs "
                             f"(first at {clock[stray[0]]:.4e} s)")

    # data edges at the slicer inputs against the edge samples
    crossings = differential_crossings(t, d["v(vs_p)"], d["v(vs_n)"])
    sent_count = sum(s is not None for s in skews)
    if crossings.size != sent_count:
        raise spice.SimError(f"{crossings.size} data edges at the slicers, {sent_count} sent")
    odd = np.concatenate([waveform.crossings(t, d[f"v(ph{k})"], half, "rise")
                          for k in (1, 3, 5, 7)])
    lead = leads(crossings, odd, ui)
    marked = [k for k, skew in enumerate(skews) if skew is not None]
    segment_leads, first_edge = {}, {}
    for name in ("random", "up", "dn"):
        index = marked.index(starts[name])
        segment_leads[name] = lead[index:index + 4 * getattr(lengths, name)]
        first_edge[name] = crossings[index]
    for name, sign in (("up", 1), ("dn", -1)):
        seen_lead = sign * segment_leads[name]
        if seen_lead.min() < LEAD_LIMIT[0] or seen_lead.max() > LEAD_LIMIT[1]:
            raise spice.SimError(f"{name} edges {seen_lead.min():.3f} to {seen_lead.max():.3f} UI "
                                 f"from their samples, outside {LEAD_LIMIT}")

    # vr's kick by the random votes, and its recovery in the gap after them
    # A gap too short for vr's fit is asked for with the other short segments.
    random_stop = clock[random_rows[-1] + 1]
    short, notes = {}, []
    try:
        recovery = vr_recovery(t, d[VR_SIGNAL], quiet_span,
                               (random_stop + period / 2, clock[up_first]), period)
    except ShortSegment as error:
        recovery = None
        short.update(error.needs)
        notes.append(str(error))

    # mean frequency over the second half of the up and dn periods, by which the ring has
    # followed its current, and over the quiet spans
    def late_half(first_row, last_row):
        return (clock[(first_row + last_row + 1) // 2], clock[last_row + 1])

    spans = {
        "gap": (random_stop + period / 2, clock[up_first]),
        "up": late_half(up_first, up_last),
        "gap2": (clock[up_last + 1] + period / 2, clock[dn_first]),
        "dn": late_half(dn_first, dn_last),
        "tail": (clock[dn_last + 1] + period / 2, t[-1]),
    }
    lines = {name: line_fit(times, dev, *spans[name],
                            FIT_POINTS if name in ("up", "dn") else QUIET_POINTS)
             for name in spans}
    # a ring that moves the wrong way is a finding of the circuit, not of the bench, so its
    # steps are returned with their signs and the model runs on them
    steps = {name: frequency_step(quiet, lines[name][0]) for name in spans}

    # how far f still moves within each step's span, as a share of the step
    settle = {}
    for name, (first_row, last_row) in (("up", (up_first, up_last)), ("dn", (dn_first, dn_last))):
        start, stop = spans[name]
        middle = (start + stop) / 2
        halves = [line_fit(times, dev, start, middle, QUIET_POINTS)[0],
                  line_fit(times, dev, middle, stop, QUIET_POINTS)[0]]
        if not steps[name]:
            raise spice.SimError(f"the {name} votes left the ring's frequency as it was")
        settle[name] = frequency_step(halves[0], halves[1]) / steps[name]
        if not abs(settle[name]) <= SETTLE_LIMIT:
            rows = last_row - first_row + 1
            short[name] = None
            notes.append(f"the {name} step of {100 * steps[name]:+.3f} % still moves by "
                         f"{100 * settle[name]:+.1f} % of itself over periods "
                         f"{rows // 2 + 1} to {rows} of its segment, "
                         f"{100 * SETTLE_LIMIT:.0f} % allowed")

    # The random offset is read from VR_WAITS time constants of vr after the first random
    # vote. A kick too small to fit has come back within a period, which then stands in
    # for the time constant.
    wait = VR_WAITS * period
    if recovery is not None and recovery["tau"] is not None:
        wait = max(period, VR_WAITS * recovery["tau"])
    if recovery is not None and random_stop - t_random - wait < RANDOM_FIT_PERIODS * period:
        short["random"] = random_periods(wait / period)
        notes.append(f"the random segment's {(random_stop - t_random) / period:.1f} periods hold "
                     f"{(random_stop - t_random - wait) / period:.1f} after {VR_WAITS} time "
                     f"constants of vr ({wait / ui:.1f} UI), {RANDOM_FIT_PERIODS} needed")
    if short:
        raise ShortSegment("; ".join(notes), short, walk)
    spans["random"] = (t_random + wait, random_stop)
    lines["random"] = line_fit(times, dev, *spans["random"], QUIET_POINTS)
    steps["random"] = frequency_step(quiet, lines["random"][0])

    # hinge of each step line on the level before it, at f0
    latencies = {}
    for name, before in (("up", "gap"), ("dn", "gap2")):
        level = level_at(times, dev, *spans[before], quiet)
        sample = odd[np.argmin(np.abs(odd - first_edge[name]))]
        latencies[name] = latency(crossing_time((quiet, level), lines[name]), sample, ui)
    # The bbpd's latency runs from the data sample and the loop's from the edge sample half
    # a UI later, so the loop may lie that much below the bbpd's own figure.
    shortest = min(latencies, key=latencies.get)
    if latencies[shortest] < floor - DATA_TO_EDGE_UI:
        raise spice.SimError(f"the {shortest} latency of {latencies[shortest]:.2f} UI (up "
                             f"{latencies['up']:.2f}, dn {latencies['dn']:.2f}) lies below the "
                             f"bbpd's own vote latency of {floor:.2f} UI less "
                             f"{DATA_TO_EDGE_UI} UI from its data sample to the edge sample")

    return {
        "latency_ui": (latencies["up"] + latencies["dn"]) / 2,
        "up_step": steps["up"],
        "dn_step": steps["dn"],
        "random_offset": steps["random"],
        "f0": f0,
        "up_latency_ui": latencies["up"],
        "dn_latency_ui": latencies["dn"],
        "bbpd_latency_ui": floor,
        "up_settle": settle["up"],
        "dn_settle": settle["dn"],
        "vr_tau_ui": None if recovery["tau"] is None else recovery["tau"] / ui,
        "vr_kick": recovery["kick"],
        "random_start_ui": wait / ui,
        "random_span_ui": (random_stop - t_random - wait) / ui,
        "gap_offset": steps["gap"],
        "gap2_offset": steps["gap2"],
        "tail_offset": steps["tail"],
        "random_votes": int(seen.size),
        "random_skew_ui": (float(np.abs(segment_leads["random"]).min()),
                           float(np.abs(segment_leads["random"]).max())),
        "up_lead_ui": (float(segment_leads["up"].min()), float(segment_leads["up"].max())),
        "dn_lag_ui": (float(-segment_leads["dn"].max()), float(-segment_leads["dn"].min())),
        "up_periods": up_last - up_first + 1,
        "dn_periods": dn_last - dn_first + 1,
    }


def up_start_lead(d, vdd, ui, skews, starts):
    """Mean lead of the up segment's first four data edges against their edge samples.

    The votes of those edges reach the ring only a latency later, so this is where the
    random votes and the gap left the ring against the data.
    """
    half = vdd / 2
    crossings = differential_crossings(d["time"], d["v(vs_p)"], d["v(vs_n)"])
    marked = [k for k, skew in enumerate(skews) if skew is not None]
    if crossings.size != len(marked):
        raise spice.SimError(f"{crossings.size} data edges at the slicers, {len(marked)} sent")
    odd = np.concatenate([waveform.crossings(d["time"], d[f"v(ph{k})"], half, "rise")
                          for k in (1, 3, 5, 7)])
    index = marked.index(starts["up"])
    return float(np.mean(leads(crossings[index:index + 4], odd, ui)))


def run(corner, band, vctrl, bbpd_latency, workdir=None, step_guess=None):
    """Both runs and every figure of the analysis, with the run count.

    step_guess holds the static up and dn steps of four votes (fractions), which the step
    segments' data follows. A loop run that fails in one of three ways is repeated, up to
    LOOP_RUNS in all. When the random votes walk the ring off the data, the run is repeated
    once with the data at the mean frequency that the first try showed while its votes were
    still right. When a segment is too short for its figure, the run is repeated with the
    segment lengthened, no longer than LONGEST, and with the random data at the measured walk
    where the longer random segment would otherwise walk off. When the ring leaves the random
    votes and the gap more than LEAD_TOLERANCE away from the up segment's planned lead, the run
    is repeated once with everything after the random votes moved by that error.
    """
    floor = bbpd_floor(bbpd_latency)
    c = _corner(corner, workdir)
    band, vctrl = int(band), float(vctrl)
    steps = expected_steps(step_guess)
    period, odd = place(c, band, vctrl)
    first = first_sample(odd, period, PLACE_STOP + DATA_GAP)
    ui = period / 4

    walk, shift, lengths, runs = 0.0, 0.0, LENGTHS, 1
    retried = set()
    while True:
        instants, skews, starts = pattern(first, ui, lengths, steps, walk, shift)
        times, levels = data_levels(instants, skews, ui)
        d = vote_run(c, f"phase_loop_votes{runs - 1}", band, vctrl, times, levels,
                     instants[-1] + ui)
        runs += 1
        try:
            result = analyse(d, c.vdd, period, instants, skews, starts, lengths, floor)
            break
        except WalkError as error:
            if "walk" in retried or runs > LOOP_RUNS:
                raise
            retried.add("walk")
            walk = error.offset
        except ShortSegment as error:
            if runs > LOOP_RUNS:
                raise spice.SimError(f"{error}, after {LOOP_RUNS} loop runs") from None
            lengths = longer(lengths, error)

            # a longer random segment would walk the ring off data at the old rate
            if error.walk is not None and abs(error.walk - walk) * lengths.random * 4 > WALK_LIMIT:
                walk = error.walk
        except spice.SimError:
            error = up_start_lead(d, c.vdd, ui, skews, starts) - LEAD
            if "shift" in retried or runs > LOOP_RUNS or abs(error) < LEAD_TOLERANCE:
                raise
            retried.add("shift")
            shift = error
    result.update(runs=runs, random_data_offset=walk, step_data_shift_ui=shift,
                  step_guess=steps, lengths=lengths)
    return result


def measure(corner, band, vctrl, bbpd_latency, workdir=None, step_guess=None):
    """The five figures the model takes, with the bbpd latency they were held against, the
    settling shares of the steps and vr's recovery for the record."""
    result = run(corner, band, vctrl, bbpd_latency, workdir, step_guess)
    keys = ("latency_ui", "up_step", "dn_step", "random_offset", "f0", "bbpd_latency_ui",
            "up_settle", "dn_settle", "vr_tau_ui", "vr_kick", "random_start_ui",
            "random_span_ui", "up_periods", "dn_periods")
    return {key: result[key] for key in keys}


def figures(result):
    """Printed figures. pl_vr_tau_ui is left out when vr's kick was below VR_KICK_MIN and no
    time constant was fitted, which pl_vr_kick_mv then shows."""
    out = {
        "pl_latency_ui": result["latency_ui"],
        "pl_bbpd_latency_ui": result["bbpd_latency_ui"],
        "pl_up_step_pct": 100 * result["up_step"],
        "pl_dn_step_pct": 100 * result["dn_step"],
        "pl_random_offset_ppm": 1e6 * result["random_offset"],
        "pl_f0_mhz": result["f0"] / 1e6,
        "pl_up_settle_pct": 100 * result["up_settle"],
        "pl_dn_settle_pct": 100 * result["dn_settle"],
    }
    if result["vr_tau_ui"] is not None:
        out["pl_vr_tau_ui"] = result["vr_tau_ui"]
    out.update({
        "pl_vr_kick_mv": 1e3 * result["vr_kick"],
        "pl_random_start_ui": result["random_start_ui"],
        "pl_random_span_ui": result["random_span_ui"],
        "pl_up_periods": result["up_periods"],
        "pl_dn_periods": result["dn_periods"],
    })
    return out


# ---------------------------------------------------------------------------
# hand run
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-loop run by hand at one corner")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("point", nargs="*", type=float, metavar="BAND VCTRL",
                        help="band and vctrl, else the lane's operating point")
    parser.add_argument("--bbpd-latency", type=float, metavar="UI",
                        help="the bbpd's own vote latency, else measured by digital's vote run")
    args = parser.parse_args(argv)
    if len(args.point) not in (0, 2):
        parser.error("give both BAND and VCTRL or neither")
    corner, folder = args.corner, spice.ROOT / "build" / "phaseloop" / args.corner

    # operating point and bbpd latency, each unless given
    start = spice.cpu_seconds()
    calls = []
    if not args.point:
        calls.append(lambda: vco.lane_operating_point(corner, folder / "vco")[:2])
    if args.bbpd_latency is None:
        calls.append(lambda: digital.votes(corner, folder / "digital")["bbpd_latency_ui"])
    found = spice.parallel(calls)
    band, vctrl = args.point or found.pop(0)
    bbpd_latency = found.pop(0) if args.bbpd_latency is None else args.bbpd_latency
    if calls:
        print(f"{corner}  band {int(band)}  vctrl {vctrl:.4f}  bbpd latency {bbpd_latency:.3f} UI "
              f"({spice.cpu_seconds() - start:.1f} CPU s)")

    start = spice.cpu_seconds()
    result = run(corner, band, vctrl, bbpd_latency, folder)
    print(f"{corner}  band {int(band)}  vctrl {vctrl:.4f}  "
          f"({spice.cpu_seconds() - start:.1f} CPU s)")
    for key, value in figures(result).items():
        print(f"  {key:<24s} {value:10.4f}")
    for key, value in result.items():
        print(f"  {key:<24s} {value}")


if __name__ == "__main__":
    main()
