# ---------------------------------------------------------------------------
# phase_loop.py  bang-bang vote steps, offset and latency
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from benches.blocks import block_corner, digital, vco
from model import link
from okapi import measure as waveform
from okapi import spice

BLOCKS = ["slicer", "retime", "bbpd", "vco", "clkbuf", "bias"]

# run lengths
PLACE_STOP = 28e-9              # ring start, settled within 5 ppm, then the placing edges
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
QUIET_POINTS = 8
FIT_POINTS = 16
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2

DATA_TO_EDGE_UI = 0.5           # from a data sample to the edge sample after it
SLICES_UI = 1.5                 # mean of the four edge samples of a period after the first

# settling, absolute fractions of f0
SETTLE_SHARE = 0.1              # of the static step of its sign, by which a step may still move
SETTLE_FLOOR = 50e-6            # least allowance, for a weak ring's small static step
QUIET_LIMIT = 50e-6             # a gap's end against f0 before a step's response is read
GAP_READ_PERIODS = 2            # the end of a gap that must be back at f0
RESPONSE_STEP = 1 / 16          # periods between the times at which a response is read

# the random-vote offset is read once vr, kicked by the vote lines, has settled
RANDOM_WAIT_PERIODS = 5         # least wait, the ring's own lag to its votes
RANDOM_FIT_PERIODS = 8          # periods of the random offset's fit after the wait
RANDOM_MARGIN_PERIODS = 2       # added when the random segment is lengthened
VR_END_PERIODS = 4              # periods at the random segment's end that give vr's level
VR_SETTLED = 0.5e-3             # V, one-period means of vr within this of that level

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


def frequency_step(quiet_slope, slope):
    """Fractional frequency change from the deviation slopes of a quiet and a voting span.

    Edges whose deviation from the grid rises at slope b against time come at
    (1 - b) times the grid frequency.
    """
    if quiet_slope >= 1 or slope >= 1:
        raise ValueError("deviation slope of 1 or more")
    return (1 - slope) / (1 - quiet_slope) - 1


def latency(half_time, first_sample, ui):
    """Mean delay in UI from an edge sample (the clock crossing at an edge slicer's pin) to
    the time at which its slice's frequency change reaches half its settled step.

    The first four edge samples, one per slice, come one UI apart, and the votes of a period
    act together, so the four slices' delays are on average SLICES_UI shorter than the first's.
    """
    if not ui > 0:
        raise ValueError("UI must be positive")
    return (half_time - first_sample) / ui - SLICES_UI


def response(edges, period, quiet, start, stop):
    """Times from `start` up to `stop` and the ring's frequency against f0 (a fraction) over
    the one ring period centred on each: every phase's periods from one rising edge to the
    next, so that a step reaches half its size in them where it happens.

    edges are the rising edges of each phase, period the placing run's, and quiet the slope
    of the edges' deviation from its grid before the first data edge, which gives f0.
    """
    mids, change = [], []
    for e in edges:
        e = np.asarray(e, dtype=float)
        if e.size < 2 or np.any(np.diff(e) <= 0):
            raise spice.SimError("a ring phase has no rising edges in order")
        middle = (e[1:] + e[:-1]) / 2
        inside = (middle >= start) & (middle <= stop)
        mids.append(middle[inside])
        change.append(period / ((1 - quiet) * np.diff(e)[inside]) - 1)
    mids, change = np.concatenate(mids), np.concatenate(change)
    if mids.size < 2:
        raise spice.SimError(f"no ring period to read in {start:.4e}..{stop:.4e} s")
    order = np.argsort(mids)
    return mids[order] - start, change[order]


def half_time(offsets, change, settled):
    """First time at which `change` reaches half of `settled`, linearly interpolated; raises
    when it never does or already has at the first time."""
    offsets, change = waveform.check_wave(offsets, change)
    if not settled:
        raise spice.SimError("a response with no settled step has no half time")
    reached = np.nonzero(np.sign(settled) * (change - settled / 2) >= 0)[0]
    if reached.size == 0:
        raise spice.SimError(f"the response never reaches half its step of {settled:+.2e}")
    k = int(reached[0])
    if k == 0:
        raise spice.SimError("the response stands past half its step before its votes")
    a, b = change[k - 1], change[k]
    return float(offsets[k - 1] + (settled / 2 - a) / (b - a) * (offsets[k] - offsets[k - 1]))


def settle_allowance(static_step):
    """How far a step may still move within its fitted span: a share of the static step of
    its sign, or the floor for a weak ring."""
    return max(SETTLE_SHARE * abs(static_step), SETTLE_FLOOR)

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


def vr_settled(t, v, clock, rows, period):
    """Time from which vr, kicked by the random votes, has settled: its one-period means over
    the random periods `rows` (starting at clock[rows]) stay within VR_SETTLED of their mean
    over the last VR_END_PERIODS. Returns None while vr still moves at the segment's end: by
    more than half that from the periods before those to them."""
    rows = np.asarray(rows)
    if rows.size < 2 * VR_END_PERIODS:
        raise spice.SimError(f"{rows.size} random periods, {2 * VR_END_PERIODS} needed to read vr")
    centres = clock[rows] + period / 2
    means = period_mean(t, v, period, centres)
    level = np.mean(means[-VR_END_PERIODS:])
    if abs(np.mean(means[-2 * VR_END_PERIODS:-VR_END_PERIODS]) - level) > VR_SETTLED / 2:
        return None
    outside = np.nonzero(np.abs(means - level) > VR_SETTLED)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return float(clock[rows[first]])


# ---------------------------------------------------------------------------
# vote terms of the model
# ---------------------------------------------------------------------------

REPLAYED = ("random", "up", "dn")


def vote_features(rows):
    """Up votes, dn votes and vote changes of every period, each over four. A slice changes
    when its vote (+1 up, -1 dn, 0 none) differs from its vote in the period before, and
    the period before the first holds no vote."""
    try:
        rows = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise spice.SimError("vote rows are garbled") from None
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 4 \
            or not np.all(np.isin(rows, (-1, 0, 1))):
        raise spice.SimError("vote rows must hold four votes of -1, 0 or +1 a period")
    before = np.vstack([np.zeros((1, 4), dtype=rows.dtype), rows[:-1]])
    counts = [np.count_nonzero(rows == 1, axis=1), np.count_nonzero(rows == -1, axis=1),
              np.count_nonzero(rows != before, axis=1)]
    return np.column_stack(counts) / 4


def span_mean(acts, values, start, stop):
    """Mean over start..stop of per-period values, each held from its act time to the next
    and the last to the end, with nought before the first.

    The mean is the one that a straight line fitted to the ring's phase over the span gives,
    as the bench's figures are read, so it weighs each time by (t - start)(stop - t).
    """
    acts = np.asarray(acts, dtype=float)
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise spice.SimError("per-period values are garbled") from None
    if acts.ndim != 1 or acts.size != values.shape[0] or acts.size == 0 \
            or np.any(np.diff(acts) <= 0) or not np.all(np.isfinite(acts)):
        raise spice.SimError("vote act times must rise, one a period")
    if not stop > start:
        raise spice.SimError(f"an empty span {start:.4e}..{stop:.4e} s")
    ends = np.append(acts[1:], np.inf)
    first = np.clip((acts - start) / (stop - start), 0.0, 1.0)
    last = np.clip((ends - start) / (stop - start), 0.0, 1.0)
    weights = (3 * last ** 2 - 2 * last ** 3) - (3 * first ** 2 - 2 * first ** 3)
    return weights @ values


def vote_sequence(table, acts, spans, measured):
    """The loop run's votes as the model takes them: per-slice rows, the time from which each
    acts, and the spans and mean frequency changes of the random, up and dn segments."""
    return {"rows": np.asarray(table, dtype=int).tolist(),
            "acts": [float(x) for x in acts],
            "spans": {name: [float(spans[name][0]), float(spans[name][1])] for name in REPLAYED},
            "measured": {name: float(measured[name]) for name in REPLAYED}}


def checked_sequence(sequence):
    """Rows, act times, spans and measured changes of a vote sequence; raises on a missing or
    garbled one."""
    try:
        rows, acts = sequence["rows"], np.asarray(sequence["acts"], dtype=float)
        spans = {name: tuple(float(x) for x in sequence["spans"][name]) for name in REPLAYED}
        measured = {name: float(sequence["measured"][name]) for name in REPLAYED}
    except (KeyError, TypeError, ValueError) as error:
        raise spice.SimError(f"vote sequence lacks or garbles {error}") from None
    if any(len(span) != 2 for span in spans.values()) \
            or not all(math.isfinite(x) for x in measured.values()):
        raise spice.SimError("vote sequence holds a garbled span or change")
    features = vote_features(rows)
    for name in REPLAYED:
        span_mean(acts, features, *spans[name])
    return rows, acts, spans, measured


def fit_vote_terms(sequence):
    """The model's terms (up vote, dn vote, vote change, each of all four slices) that give the
    measured mean change of each of the three segments' spans."""
    rows, acts, spans, measured = checked_sequence(sequence)
    features = vote_features(rows)
    matrix = np.array([span_mean(acts, features, *spans[name]) for name in REPLAYED])
    if np.linalg.cond(matrix) > 1e3:
        raise spice.SimError("the random, up and dn spans do not separate the up, dn and "
                             "change terms")
    up, dn, change = np.linalg.solve(matrix, [measured[name] for name in REPLAYED])
    return {"vote_up": float(up), "vote_dn": float(dn), "vote_change": float(change)}


def replay_errors(terms, sequence):
    """Error in % of each segment's mean change when the model's ring replays the sequence
    with `terms` (model Params or the up, dn and change terms), against the bench's."""
    rows, acts, spans, measured = checked_sequence(sequence)
    try:
        replayed = link.replay(terms, rows, acts, spans)
    except ValueError as error:
        raise spice.SimError(f"the model cannot replay the vote sequence: {error}") from None
    errors = {}
    for name in REPLAYED:
        if not measured[name]:
            raise spice.SimError(f"the {name} segment's change is nought, so no error is defined")
        errors[name] = 100 * (replayed[name] - measured[name]) / abs(measured[name])
    return errors


def replay_figures(terms, sequence):
    """Printed replay errors of the three segments."""
    errors = replay_errors(terms, sequence)
    return {f"phase_loop_replay_{name}_pct": errors[name] for name in REPLAYED}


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


# Both runs start from the placing run's state. The up step is read after the random votes, as
# the model's ring meets it, and the dn step beside it on a quiet ring, so that it is not read
# while the ring recovers from the up votes.
RUNS = {"random_up": ("random", "gap", "up", "gap"), "dn": ("dn", "tail")}


def pattern_skews(lengths, segments):
    """Skew in UI of every boundary of one run's data, None where the data holds.

    Returns the skews and the first boundary of each voting segment and of the tail.
    """
    skews, starts = [], {}
    for name in segments:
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
    starts.pop("gap", None)
    return skews, starts


def expected_steps(step_guess=None):
    """The up and dn steps of four votes (fractions) that the step segments' data follows,
    from the VCO bench's static steps, STEP_GUESS each way when none are given."""
    up, dn = (STEP_GUESS, -STEP_GUESS) if step_guess is None else step_guess
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)) or max(abs(up), abs(dn)) >= STEP_LIMIT:
        raise ValueError(f"static steps {up!r} and {dn!r} are no vote steps")
    return up, dn


def data_rates(lengths, starts, count, steps):
    """Fractional rate of the data after each of `count` boundaries against the placing run's
    ring: each step segment at its step from STEP_DELAY_PERIODS after its first edge to as
    long after its end, the rest at the placing run's rate."""
    rates = np.zeros(count)
    for name, step in zip(("up", "dn"), steps):
        if name not in starts:
            continue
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
SAVE_FILE = "phase_loop_place_state.spice"
STATE_FILE = "phase_loop_votes_state.spice"
NOMINAL_PERIOD = 2e-9
# the placing run keeps its last periods only, which hold the ring period, the quiet span
# before the first data edge and the state
PLACE_KEEP = 20e-9
# Rounds of runs of one measurement at the most: the first, and one that repeats the runs of the
# segments that the first found too short, at their longest. The sign-off reruns blocks at
# every corner under the planted vote fault.
LOOP_RUNS = 2
# Runs of one round share the placing run's timeline, so their votes are laid end to end this
# far apart when the model's terms are fitted to them.
RUN_SPACING = 1e-6

# An 8-period step segment drifts by up to 230 ppm over its fitted span, clean or with the
# vote current cut eightfold (doc/notes/phase_loop.rst, Section 10), so a step whose
# allowance lies below this starts at its longest.
STEP_DRIFT = 300e-6


def _corner(corner, workdir=None):
    return block_corner(corner, "phase_loop", BLOCKS, workdir)


def _checked(d, signals):
    missing = [name for name in ["time"] + signals if name not in d]
    if missing:
        raise spice.SimError(f"phase loop run lacks {', '.join(missing)}")
    return d


def state_text(state=None):
    """Include of a segment run: the .ic of every node from the placing run, or the ring's
    kick when no state is given."""
    if not state:
        return f"* ring kick\n{vco.RING_IC}\n"
    return "\n".join(["* state of the placing run"] + spice.ic_lines(state)) + "\n"


def state_nodes(c):
    """Nodes of the segment runs' .ic: every node of the placing deck that no source holds."""
    deck = spice.deck_text("phase_loop_place")
    return spice.deck_nodes(deck, Path(c.netlist).read_text())


def place_run(c, band, vctrl, names):
    params = {"band": band, "vctrl": vctrl, "tstop": PLACE_STOP, "tstart": PLACE_KEEP}
    extra = [n for n in names if f"v({n})" not in PLACE_SIGNALS]
    d = spice.run_deck(c, "phase_loop_place", "phase_loop_place", params,
                       files={SAVE_FILE: vco.state_text(extra)})
    return _checked(d, PLACE_SIGNALS + [f"v({n})" for n in names])


def vote_run(c, name, band, vctrl, placing, times, levels, stop):
    """A segment run from the placing run's state, its times on the placing run's timeline."""
    params = {"band": band, "vctrl": vctrl, "tstop": f"{stop - placing.at:.5e}"}
    files = {DATA_FILE: data_file(np.asarray(times) - placing.at, levels),
             STATE_FILE: state_text(placing.state)}
    d = dict(spice.run_deck(c, name, "phase_loop_votes", params, files=files))
    _checked(d, LOOP_SIGNALS)
    d["time"] = np.asarray(d["time"]) + placing.at
    return d


def pattern(first, ui, lengths, steps, segments):
    """Boundary instants, skews and segment starts of one run's data; steps are the up and dn
    steps that the step segments' data follows."""
    skews, starts = pattern_skews(lengths, segments)
    instants = boundaries(first, ui, data_rates(lengths, starts, len(skews), steps))
    return instants, skews, starts


def hand_files():
    """Includes of a 500 MHz ring whose random and up run starts after a kicked placing run."""
    ui = NOMINAL_PERIOD / 4
    instants, skews, _ = pattern(PLACE_STOP + DATA_GAP, ui, LENGTHS, expected_steps(),
                                 RUNS["random_up"])
    return {DATA_FILE: data_file(*data_levels(instants, skews, ui)),
            SAVE_FILE: vco.state_text(), STATE_FILE: state_text()}


def first_lengths(static_steps):
    """Segment lengths of the first round: both step segments at their longest when the
    allowance of either step lies below STEP_DRIFT."""
    static = expected_steps(static_steps)
    if min(settle_allowance(step) for step in static) < STEP_DRIFT:
        return dataclasses.replace(LENGTHS, up=LONGEST.up, dn=LONGEST.dn)
    return LENGTHS


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Placing:
    """The placing run: ring period, odd-phase and ring edges, and every node at `at`, from
    which the segment runs start."""

    period: float
    odd: list
    rings: list
    state: dict
    at: float


def place(c, band, vctrl):
    """Ring start with the data held high: ring period, the edge samples ahead and the state."""
    names = state_nodes(c)
    d = place_run(c, band, vctrl, names)
    t, half = d["time"], c.vdd / 2
    rings = ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half)
    period = ring_period(rings, PLACE_STOP - PLACE_WINDOW, PLACE_STOP)
    odd = [waveform.crossings(t, d[f"v(ph{k})"], half, "rise") for k in (1, 3, 5, 7)]
    state = {n: float(d[f"v({n})"][-1]) for n in names}
    return Placing(period, odd, rings, state, float(t[-1]))


class ShortSegment(spice.SimError):
    """Segments too short for their figures; needs holds the periods asked of each segment,
    None for its longest."""

    def __init__(self, message, needs):
        super().__init__(message)
        self.needs = dict(needs)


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


@dataclasses.dataclass
class Segment:
    """What one run's waveforms give: its votes, data edges, ring edges and quiet slope."""

    t: np.ndarray
    vr: np.ndarray
    clock: np.ndarray
    table: np.ndarray
    rows: np.ndarray
    leads: np.ndarray
    first_sample: float
    rings: list
    times: np.ndarray
    dev: np.ndarray
    quiet: float
    first_edge: float

    def offset(self, start, stop, points=QUIET_POINTS):
        return frequency_step(self.quiet, line_fit(self.times, self.dev, start, stop, points)[0])

    def after(self, period):
        """The quiet span from half a period after the segment's votes to the run's end."""
        return self.clock[self.rows[-1] + 1] + period / 2, self.t[-1]


def joined(before, edges):
    """Each phase's edges of the placing run up to the first of a segment run, then its own."""
    if before is None:
        return edges
    return [np.concatenate((b[b < e[0]], e)) for b, e in zip(before, edges)]


VOTING = ("random", "up", "dn")


def read_run(d, vdd, period, skews, starts, lengths, before=None):
    """Votes, leads, ring edges and quiet slope of one run, a Segment for each voting segment
    in `starts`. before holds the placing run's ring edges, which carry the run's ring back to
    the quiet span before its first data edge."""
    _checked(d, LOOP_SIGNALS)
    for signal in LOOP_SIGNALS:
        waveform.check_wave(d["time"], d[signal])
    t, half = d["time"], vdd / 2
    ui = period / 4
    names = [name for name in VOTING if name in starts]
    label = " and ".join(names)

    # votes of every period: the random votes, then runs of one sign, and no more
    clock, table = votes(t, d["v(vote_clk)"], [d[f"v(up{i})"] for i in range(4)],
                         [d[f"v(dn{i})"] for i in range(4)], vdd, PLACE_STOP / 2)
    active = np.nonzero(np.any(table != 0, axis=1))[0]
    if active.size == 0:
        raise spice.SimError(f"the phase detector gave no vote in the {label} run")
    rows, after = {}, 0
    for name in names:
        count = getattr(lengths, name)
        if name == "random":
            rows[name] = active[0] + np.arange(count)
            if rows[name][-1] + 1 >= clock.size:
                raise spice.SimError("the run ends within the random votes")
            sent = -np.sign(skews[starts[name]:starts[name] + 4 * count]).astype(int)
            wrong = np.count_nonzero(table[rows[name]].reshape(-1) != sent)
            if wrong:
                raise spice.SimError(f"{wrong} of {sent.size} random votes differ from the "
                                     f"data's skews")
        else:
            first, last = full_run(table, 1 if name == "up" else -1, after)
            if last - first + 2 < count:
                raise spice.SimError(f"the {name} run of votes is shorter than its data")
            rows[name] = np.arange(first, last + 1)
            if last + 1 >= clock.size:
                raise spice.SimError(f"the run ends within the {name} votes")
        after = rows[name][-1] + 1
    expected = set().union(*(set(r) for r in rows.values()))
    if set(active) != expected:
        stray = sorted(set(active) - expected)
        raise spice.SimError(f"{len(stray)} periods vote outside the {label} votes "
                             f"(first at {clock[stray[0]]:.4e} s)")

    # data edges at the slicer inputs against the edge samples
    crossings = differential_crossings(t, d["v(vs_p)"], d["v(vs_n)"])
    marked = [k for k, skew in enumerate(skews) if skew is not None]
    if crossings.size != len(marked):
        raise spice.SimError(f"{crossings.size} data edges at the slicers, {len(marked)} sent")
    odd = np.concatenate([waveform.crossings(t, d[f"v(ph{k})"], half, "rise")
                          for k in (1, 3, 5, 7)])
    lead = leads(crossings, odd, ui)

    # ring edges against the placing run's grid, and the quiet slope before the first data
    # edge, since data edges move the ring a little of their own
    rings = joined(before, ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half))
    t_data = crossings[0]
    times, dev = deviation(rings, period, t_data - 3 * period)
    quiet = line_fit(times, dev, t_data - 2 * period, t_data, QUIET_POINTS)[0]

    parts = {}
    for name in names:
        count = getattr(lengths, name)
        index = marked.index(starts[name])
        seen = lead[index:index + 4 * count]
        sample = odd[np.argmin(np.abs(odd - crossings[index]))]
        signs = -np.sign(skews[starts[name]:starts[name] + 4 * count])
        if np.any(seen * signs < LEAD_LIMIT[0]) or np.any(seen * signs > LEAD_LIMIT[1]):
            held = seen * signs
            raise spice.SimError(f"{name} edges {held.min():.3f} to {held.max():.3f} UI "
                                 f"from their samples, outside {LEAD_LIMIT}")
        edge = crossings[index]
        parts[name] = Segment(t, np.asarray(d[VR_SIGNAL]), clock, table, rows[name], seen,
                              float(sample), rings, times, dev, quiet, float(edge))
    return parts


def analyse(runs, vdd, period, lengths, bbpd_latency, static_steps, before=None):
    """Figures of the segment runs. runs maps each name of RUNS to (d, instants, skews,
    starts) of its run, lengths are those the data was built from, bbpd_latency is the
    bbpd's own vote latency in UI, below which no loop latency is taken, static_steps are the
    VCO bench's static up and dn steps of four votes, which set how far a step may still move
    in its span, and before holds the placing run's ring edges."""
    floor = bbpd_floor(bbpd_latency)
    if static_steps is None:
        raise ValueError("the static steps are needed")
    static = expected_steps(static_steps)
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise spice.SimError(f"no {', '.join(missing)} run")
    ui = period / 4
    parts = {}
    for name in RUNS:
        d, _, skews, starts = runs[name]
        parts.update(read_run(d, vdd, period, skews, starts, lengths, before))
    random, up, dn = parts["random"], parts["up"], parts["dn"]
    f0 = (1 - random.quiet) / period
    short, notes = {}, []

    # the gap before the up votes must be back at f0 before the up step is read against f0, in
    # its last periods before their data edges, which move the ring a little of their own
    back = up.offset(up.first_edge - GAP_READ_PERIODS * period, up.first_edge)
    if abs(back) > QUIET_LIMIT:
        short["gap"] = None
        notes.append(f"the ring stands {1e6 * back:+.0f} ppm off f0 over the last "
                     f"{GAP_READ_PERIODS} periods of the gap before the up votes, "
                     f"{1e6 * QUIET_LIMIT:.0f} allowed")

    # steps over the second half of each run of one-sign votes, and how far they still move
    spans, steps, settle = {}, {}, {}
    for name, static_step in (("up", static[0]), ("dn", static[1])):
        part = parts[name]
        first, last = part.rows[0], part.rows[-1]
        spans[name] = (part.clock[(first + last + 1) // 2], part.clock[last + 1])
        start, stop = spans[name]
        middle = (start + stop) / 2
        steps[name] = part.offset(start, stop, FIT_POINTS)
        if not steps[name]:
            raise spice.SimError(f"the {name} votes left the ring's frequency as it was")
        moved = part.offset(middle, stop) - part.offset(start, middle)
        settle[name] = moved / steps[name]
        if abs(moved) > settle_allowance(static_step):
            short[name] = None
            notes.append(f"the {name} step of {100 * steps[name]:+.3f} % still moves by "
                         f"{1e6 * moved:+.0f} ppm over the second half of its segment, "
                         f"{1e6 * settle_allowance(static_step):.0f} allowed")

    # the random offset, read once vr has settled under the random votes
    t_random = random.clock[random.rows[0]]
    random_stop = random.clock[random.rows[-1] + 1]
    settled_at = vr_settled(random.t, random.vr, random.clock, random.rows, period)
    if settled_at is None:
        wait = None
        short["random"] = None
        notes.append("vr still moves at the end of the random votes")
    else:
        wait = max(settled_at, t_random + RANDOM_WAIT_PERIODS * period) - t_random
        if random_stop - t_random - wait < RANDOM_FIT_PERIODS * period:
            short["random"] = random_periods(wait / period)
            notes.append(f"the random segment holds {(random_stop - t_random - wait) / period:.1f} "
                         f"periods after vr settled, {RANDOM_FIT_PERIODS} needed")
    if short:
        raise ShortSegment("; ".join(notes), short)
    spans["random"] = (t_random + wait, random_stop)
    steps["random"] = random.offset(*spans["random"])

    # the quiet spans after the votes, where the ring recovers
    steps["gap"] = random.offset(random_stop + period / 2, up.clock[up.rows[0]])
    steps["gap2"] = up.offset(*up.after(period))
    steps["tail"] = dn.offset(*dn.after(period))

    # responses of each sign from its first edge sample, their half-difference, in which the
    # term common to both signs cancels, and the time each takes to reach half its step
    length = min(spans["up"][1] - up.first_sample, spans["dn"][1] - dn.first_sample)
    offsets, up_change = response(up.rings, period, up.quiet, up.first_sample,
                                  up.first_sample + length)
    dn_offsets, dn_change = response(dn.rings, period, dn.quiet, dn.first_sample,
                                     dn.first_sample + length)
    both = np.arange(0.0, min(offsets[-1], dn_offsets[-1]), RESPONSE_STEP * period)
    vote = (steps["up"] - steps["dn"]) / 2
    difference = (np.interp(both, offsets, up_change) - np.interp(both, dn_offsets, dn_change)) / 2
    latencies = {"vote": latency(half_time(both, difference, vote), 0.0, ui),
                 "up": latency(half_time(offsets, up_change, steps["up"]), 0.0, ui),
                 "dn": latency(half_time(dn_offsets, dn_change, steps["dn"]), 0.0, ui)}
    # The bbpd's latency runs from the data sample and the loop's from the edge sample half
    # a UI later, so the loop may lie that much below the bbpd's own figure.
    if latencies["vote"] < floor - DATA_TO_EDGE_UI:
        raise spice.SimError(f"the loop latency of {latencies['vote']:.2f} UI lies below the "
                             f"bbpd's own vote latency of {floor:.2f} UI less "
                             f"{DATA_TO_EDGE_UI} UI from its data sample to the edge sample")

    # the model's vote terms: the votes of a period act together at the loop latency after
    # the mean of its edge samples, as in the model's ring, and the runs follow one another
    shift = up.first_sample + (latencies["vote"] + SLICES_UI) * ui - up.clock[up.rows[0]]
    rows, acts, placed = [], [], {}
    for k, (name, segments) in enumerate(RUNS.items()):
        part, delay = parts[segments[0]], k * RUN_SPACING
        rows.append(part.table)
        acts.append(part.clock[:part.table.shape[0]] + shift + delay)
        for segment in segments:
            if segment in spans:
                placed[segment] = (spans[segment][0] + delay, spans[segment][1] + delay)
    sequence = vote_sequence(np.vstack(rows), np.concatenate(acts), placed, steps)
    terms = fit_vote_terms(sequence)

    return {
        **terms,
        "vote_sequence": sequence,
        "latency_ui": latencies["vote"],
        "up_step": steps["up"],
        "dn_step": steps["dn"],
        "vote_step": vote,
        "common": (steps["up"] + steps["dn"]) / 2,
        "random_offset": steps["random"],
        "f0": f0,
        "up_latency_ui": latencies["up"],
        "dn_latency_ui": latencies["dn"],
        "bbpd_latency_ui": floor,
        "up_settle": settle["up"],
        "dn_settle": settle["dn"],
        "random_start_ui": wait / ui,
        "random_span_ui": (random_stop - t_random - wait) / ui,
        "gap_offset": steps["gap"],
        "gap2_offset": steps["gap2"],
        "tail_offset": steps["tail"],
        "up_lead_ui": (float(up.leads.min()), float(up.leads.max())),
        "dn_lag_ui": (float(-dn.leads.max()), float(-dn.leads.min())),
        "up_periods": int(up.rows.size),
        "dn_periods": int(dn.rows.size),
    }


def run(corner, band, vctrl, bbpd_latency, workdir=None, step_guess=None):
    """Every run and every figure of the analysis, with the run count.

    step_guess holds the static up and dn steps of four votes (fractions), which the step
    segments' data follows, which set how far a step may still move and which size the step
    segments of the first round. The runs of a round start together from the placing run's
    state. When a segment is too short for its figure, its run is repeated
    once with the segment at its longest, LOOP_RUNS rounds in all.
    """
    floor = bbpd_floor(bbpd_latency)
    c = _corner(corner, workdir)
    band, vctrl = int(band), float(vctrl)
    steps = expected_steps(step_guess)
    placing = place(c, band, vctrl)
    first = first_sample(placing.odd, placing.period, PLACE_STOP + DATA_GAP)
    ui = placing.period / 4

    def segment(name, lengths, round_):
        instants, skews, starts = pattern(first, ui, lengths, steps, RUNS[name])
        times, levels = data_levels(instants, skews, ui)
        d = vote_run(c, f"phase_loop_{name}{round_}", band, vctrl, placing, times, levels,
                     instants[-1] + ui)
        return d, instants, skews, starts

    lengths, runs, count = first_lengths(steps), {}, 1
    for round_ in range(LOOP_RUNS):
        todo = [name for name in RUNS if name not in runs]
        made = spice.parallel([lambda name=name: segment(name, lengths, round_) for name in todo])
        runs.update(zip(todo, made))
        count += len(todo)
        try:
            result = analyse(runs, c.vdd, placing.period, lengths, floor, steps, placing.rings)
            break
        except ShortSegment as error:
            if round_ + 1 == LOOP_RUNS:
                raise spice.SimError(f"{error}, after {LOOP_RUNS} rounds of runs") from None
            grown = longer(lengths, error)
            for name, segments in RUNS.items():
                if any(getattr(grown, s) != getattr(lengths, s) for s in segments):
                    runs.pop(name, None)
            lengths = grown
    result.update(runs=count, step_guess=steps, lengths=lengths)
    return result


def measure(corner, band, vctrl, bbpd_latency, workdir=None, step_guess=None):
    """The five figures the model takes, with the bbpd latency they were held against and the
    figures of the record."""
    result = run(corner, band, vctrl, bbpd_latency, workdir, step_guess)
    keys = ("latency_ui", "up_step", "dn_step", "random_offset", "f0", "bbpd_latency_ui",
            "vote_step", "common", "up_latency_ui", "dn_latency_ui", "up_settle", "dn_settle",
            "random_start_ui", "random_span_ui", "gap_offset", "gap2_offset", "up_periods",
            "dn_periods", "runs", "vote_up", "vote_dn", "vote_change", "vote_sequence")
    return {key: result[key] for key in keys}


def figures(result):
    """Printed figures."""
    return {
        "pl_latency_ui": result["latency_ui"],
        "pl_bbpd_latency_ui": result["bbpd_latency_ui"],
        "pl_up_step_pct": 100 * result["up_step"],
        "pl_dn_step_pct": 100 * result["dn_step"],
        "pl_vote_step_pct": 100 * result["vote_step"],
        "pl_common_pct": 100 * result["common"],
        "pl_random_offset_ppm": 1e6 * result["random_offset"],
        "pl_f0_mhz": result["f0"] / 1e6,
        "pl_up_latency_ui": result["up_latency_ui"],
        "pl_dn_latency_ui": result["dn_latency_ui"],
        "pl_up_settle_pct": 100 * result["up_settle"],
        "pl_dn_settle_pct": 100 * result["dn_settle"],
        "pl_random_start_ui": result["random_start_ui"],
        "pl_random_span_ui": result["random_span_ui"],
        "pl_gap_offset_ppm": 1e6 * result["gap_offset"],
        "pl_gap2_offset_ppm": 1e6 * result["gap2_offset"],
        "pl_up_periods": result["up_periods"],
        "pl_dn_periods": result["dn_periods"],
        "pl_runs": result["runs"],
        "pl_vote_up_pct": 100 * result["vote_up"],
        "pl_vote_dn_pct": 100 * result["vote_dn"],
        "pl_vote_change_ppm": 1e6 * result["vote_change"],
    }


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
    parser.add_argument("--step-guess", type=float, nargs=2, metavar=("UP", "DN"),
                        help="static full-vote steps in %% that the step data follows, "
                             f"else {100 * STEP_GUESS} %% each way")
    parser.add_argument("--out", metavar="DIR", help="run folder, else build/phaseloop/CORNER")
    parser.add_argument("--record", metavar="JSON",
                        help="write the vote sequence and the fitted terms to this file")
    args = parser.parse_args(argv)
    if len(args.point) not in (0, 2):
        parser.error("give both BAND and VCTRL or neither")
    corner = args.corner
    folder = spice.ROOT / "build" / "phaseloop" / corner if args.out is None else Path(args.out)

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
    guess = None if args.step_guess is None else [x / 100 for x in args.step_guess]
    result = run(corner, band, vctrl, bbpd_latency, folder, step_guess=guess)
    print(f"{corner}  band {int(band)}  vctrl {vctrl:.4f}  "
          f"({spice.cpu_seconds() - start:.1f} CPU s)")
    for key, value in figures(result).items():
        print(f"  {key:<24s} {value:10.4f}")
    terms = tuple(result[name] for name in ("vote_up", "vote_dn", "vote_change"))
    for key, value in replay_figures(terms, result["vote_sequence"]).items():
        print(f"  {key:<32s} {value:10.6f}")
    for key, value in result.items():
        if key != "vote_sequence":
            print(f"  {key:<24s} {value}")
    if args.record:
        record(args.record, result, corner, band, vctrl, argv)


def record(path, result, corner, band, vctrl, argv):
    """The loop run's vote sequence, terms and figures as a JSON test case."""
    command = " ".join(["python3 benches/blocks/phase_loop.py"]
                       + list(sys.argv[1:] if argv is None else argv))
    case = {
        "generated": f"generated file, not edited by hand: phase-loop loop run at {corner}, "
                     f"band {int(band)}, vctrl {vctrl:.4f} V, on the merged extraction of the VCO",
        "generated_by": command,
        "corner": corner,
        "terms": {name: result[name] for name in ("vote_up", "vote_dn", "vote_change")},
        "figures": {key: float(value) for key, value in figures(result).items()},
        "vote_sequence": result["vote_sequence"],
    }
    with open(path, "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main()
