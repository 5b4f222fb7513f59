# ---------------------------------------------------------------------------
# phase_loop.py  bang-bang vote steps, offset and latency
# ---------------------------------------------------------------------------
import sys

import numpy as np

from benches.blocks import block_corner, vco
from okapi import measure as waveform
from okapi import spice

BLOCKS = ["slicer", "retime", "bbpd", "vco", "clkbuf", "bias"]

# run lengths
PLACE_STOP = 14e-9              # ring start, then the edges that place the data
PLACE_WINDOW = 4.4e-9           # end of the placing run that gives the ring period
DATA_GAP = 0.5e-9               # from the end of the placing run to the first pattern edge
RANDOM_PERIODS = 16             # 64 votes
GAP_PERIODS = 4
STEP_PERIODS = 8
TAIL_PERIODS = 4

# data at the slicer inputs
DATA_VCM = 0.85
DATA_SWING = 0.2                # V peak to peak differential
DATA_EDGE = 80e-12
DATA_DELAY = 65e-12             # bench source to the crossing at the slicer inputs
LEAD = 0.33                     # UI, data edges against the edge samples in the step segments
RANDOM_SKEW = 0.25              # UI, each edge of the random segment early or late
RANDOM_SEED = 0x5A

# The up segment leaves the ring about up * (STEP_PERIODS - 2) periods ahead, where
# up is the VCO bench's static step of four up votes and the ring takes about two
# periods to follow them, so the late edges of the dn segment are placed against that
# phase. The dn step does not enter, because the dn votes act only after the first dn
# edges. STEP_GUESS stands in for both steps when none are given. The leads that the
# slicers saw are measured, so a poor guess shows.
STEP_GUESS = 0.007
STEP_DELAY_PERIODS = 2
STEP_LIMIT = 0.05               # a static step this large is no vote step

LEAD_LIMIT = (0.03, 0.47)       # UI, leads that give votes of one sign
LEAD_TOLERANCE = 0.04           # UI, up segment's first lead against LEAD before a rerun
QUIET_POINTS = 8
FIT_POINTS = 16
WALK_LIMIT = 0.1                # UI the random votes may move the ring before a retry
WALK_ROWS = 3                   # random periods that must vote right to estimate a walk
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2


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


def pattern_skews(shift_guess):
    """Skew in UI of every boundary of the data span, None where the data holds.

    Returns the skews and the first boundary of each voting segment and of the tail.
    """
    lengths = {"random": RANDOM_PERIODS, "gap": GAP_PERIODS, "up": STEP_PERIODS,
               "dn": STEP_PERIODS, "tail": TAIL_PERIODS}
    skews, starts = [], {}
    for name in SEGMENTS:
        count = 4 * lengths[name]
        starts.setdefault(name, len(skews))
        if name == "random":
            skews += list(RANDOM_SKEW * random_signs(count))
        elif name == "up":
            skews += [-LEAD] * count
        elif name == "dn":
            skews += [LEAD - shift_guess] * count
        else:
            skews += [None] * count
    del starts["gap"]
    return skews, starts


def dn_shift(step_guess=None):
    """Skew in UI by which the dn segment's edges are moved ahead, from the static up and
    dn steps of four votes (fractions), STEP_GUESS each way when none are given."""
    up, dn = (STEP_GUESS, -STEP_GUESS) if step_guess is None else step_guess
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)) or max(abs(up), abs(dn)) >= STEP_LIMIT:
        raise ValueError(f"static steps {up!r} and {dn!r} are no vote steps")
    return up * (STEP_PERIODS - STEP_DELAY_PERIODS) * 4


def first_sample(odd_edges, period, start):
    """The first ph1 edge sample after `start`, predicted from its last edge at `period`."""
    if len(odd_edges) != 4:
        raise ValueError("the four odd phases are needed")
    edges = np.asarray(odd_edges[0], dtype=float)
    if edges.size == 0:
        raise spice.SimError("ph1 has no edge to place the data")
    return float(edges[-1] + np.ceil((start - edges[-1]) / period) * period)


def boundaries(first, ui, count, random=None):
    """Edge-sample instants one UI apart from `first`.

    random = (start, count, ui) sets a run of instants that are `ui` apart, so that
    the data there can follow the ring's mean frequency under random votes.
    """
    if not ui > 0:
        raise ValueError("UI must be positive")
    steps = np.full(count, ui)
    if random is not None:
        start, length, random_ui = random
        if not random_ui > 0 or start < 0 or start + length > count:
            raise ValueError("bad random span")
        steps[start:start + length] = random_ui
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
                + [f"v(up{i})" for i in range(4)] + [f"v(dn{i})" for i in range(4)])
DATA_FILE = "phase_loop_votes_data.spice"
NOMINAL_PERIOD = 2e-9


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


def pattern(first, ui, shift_guess, walk=0.0, shift=0.0):
    """Boundary instants, skews and segment starts of one vote run's data."""
    skews, starts = pattern_skews(shift_guess)
    random = (starts["random"], 4 * RANDOM_PERIODS, ui / (1 + walk))
    instants = boundaries(first, ui, len(skews), random)
    instants[starts["random"] + 4 * RANDOM_PERIODS:] += shift * ui
    return instants, skews, starts


def hand_files():
    """Data include of a 500 MHz ring whose ph1 edge falls at the end of the placing run."""
    ui = NOMINAL_PERIOD / 4
    instants, skews, _ = pattern(PLACE_STOP + DATA_GAP, ui, dn_shift())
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


def analyse(d, vdd, period, instants, skews, starts):
    """Figures of the loop run; instants and skews are those the data was built from."""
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
    random_rows = active[0] + np.arange(RANDOM_PERIODS)
    if random_rows[-1] + 1 >= clock.size:
        raise spice.SimError("the run ends within the random votes")

    # ring edges against the placing run's grid, and f0 before the first vote
    rings = ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half)
    t_random = clock[random_rows[0]]
    times, dev = deviation(rings, period, t_random - 3 * period)
    quiet = line_fit(times, dev, t_random - 2 * period, t_random, QUIET_POINTS)[0]
    f0 = (1 - quiet) / period

    # random votes as sent, and the ring's walk while they were
    sent = -np.sign(skews[starts["random"]:starts["random"] + 4 * RANDOM_PERIODS]).astype(int)
    seen = table[random_rows].reshape(-1)
    wrong = np.any(table[random_rows] != sent.reshape(-1, 4), axis=1)
    good = int(np.argmax(wrong)) if wrong.any() else RANDOM_PERIODS
    if good < WALK_ROWS:
        raise spice.SimError(f"{np.count_nonzero(seen != sent)} of {sent.size} random votes "
                             "differ from the data's skews")
    span = (t_random + period, clock[random_rows[0] + good])
    walk = frequency_step(quiet, line_fit(times, dev, *span, QUIET_POINTS)[0])
    random_instants = instants[starts["random"]:starts["random"] + 4 * RANDOM_PERIODS]
    rate = ui / np.mean(np.diff(random_instants)) - 1
    if wrong.any() or abs(walk - rate) * RANDOM_PERIODS * 4 > WALK_LIMIT:
        raise WalkError(f"{np.count_nonzero(seen != sent)} of {sent.size} random votes differ "
                        f"from the data's skews, the ring walked at {walk:+.2e}", walk)

    up_first, up_last = full_run(table, 1, random_rows[-1] + 1)
    dn_first, dn_last = full_run(table, -1, up_last + 1)
    if min(up_last - up_first, dn_last - dn_first) + 1 < STEP_PERIODS - 1:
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
    for name, size in (("random", RANDOM_PERIODS), ("up", STEP_PERIODS), ("dn", STEP_PERIODS)):
        index = marked.index(starts[name])
        segment_leads[name] = lead[index:index + 4 * size]
        first_edge[name] = crossings[index]
    for name, sign in (("up", 1), ("dn", -1)):
        seen_lead = sign * segment_leads[name]
        if seen_lead.min() < LEAD_LIMIT[0] or seen_lead.max() > LEAD_LIMIT[1]:
            raise spice.SimError(f"{name} edges {seen_lead.min():.3f} to {seen_lead.max():.3f} UI "
                                 f"from their samples, outside {LEAD_LIMIT}")

    # mean frequency over each span of one kind of vote: the random periods after the
    # first, and the second half of the up and dn periods, by which the ring has
    # followed its current
    def late_half(first_row, last_row):
        return (clock[(first_row + last_row + 1) // 2], clock[last_row + 1])

    spans = {
        "random": span,
        "gap": (clock[random_rows[-1] + 1] + period / 2, clock[up_first]),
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
    for name in ("up", "dn"):
        start, stop = spans[name]
        middle = (start + stop) / 2
        halves = [line_fit(times, dev, start, middle, QUIET_POINTS)[0],
                  line_fit(times, dev, middle, stop, QUIET_POINTS)[0]]
        settle[name] = frequency_step(halves[0], halves[1]) / steps[name]

    # hinge of each step line on the level before it, at f0
    latencies = {}
    for name, before in (("up", "gap"), ("dn", "gap2")):
        level = level_at(times, dev, *spans[before], quiet)
        sample = odd[np.argmin(np.abs(odd - first_edge[name]))]
        latencies[name] = latency(crossing_time((quiet, level), lines[name]), sample, ui)

    return {
        "latency_ui": (latencies["up"] + latencies["dn"]) / 2,
        "up_step": steps["up"],
        "dn_step": steps["dn"],
        "random_offset": steps["random"],
        "f0": f0,
        "up_latency_ui": latencies["up"],
        "dn_latency_ui": latencies["dn"],
        "up_settle": settle["up"],
        "dn_settle": settle["dn"],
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


def run(corner, band, vctrl, workdir=None, step_guess=None):
    """Both runs and every figure of the analysis, with the run count.

    step_guess holds the static up and dn steps of four votes (fractions), which place
    the dn segment. When the random votes walk the ring off the data, the loop run is
    repeated once with the data at the mean frequency that the first try showed while
    its votes were still right. When the ring leaves the random votes and the gap more
    than LEAD_TOLERANCE away from the up segment's planned lead, the run is repeated
    once with everything after the random votes moved by that error.
    """
    c = _corner(corner, workdir)
    band, vctrl = int(band), float(vctrl)
    guess = dn_shift(step_guess)
    period, odd = place(c, band, vctrl)
    first = first_sample(odd, period, PLACE_STOP + DATA_GAP)
    ui = period / 4

    walk, shift, runs = 0.0, 0.0, 1
    for attempt in range(3):
        instants, skews, starts = pattern(first, ui, guess, walk, shift)
        times, levels = data_levels(instants, skews, ui)
        d = vote_run(c, f"phase_loop_votes{attempt}", band, vctrl, times, levels,
                     instants[-1] + ui)
        runs += 1
        try:
            result = analyse(d, c.vdd, period, instants, skews, starts)
            break
        except WalkError as error:
            if attempt == 2 or walk:
                raise
            walk = error.offset
        except spice.SimError:
            error = up_start_lead(d, c.vdd, ui, skews, starts) - LEAD
            if attempt == 2 or shift or abs(error) < LEAD_TOLERANCE:
                raise
            shift = error
    result.update(runs=runs, random_data_offset=walk, step_data_shift_ui=shift,
                  dn_shift_guess_ui=guess)
    return result


def measure(corner, band, vctrl, workdir=None, step_guess=None):
    """The five figures the model takes, with the two settling shares for the record.

    The ring still moves within a step's span at some corners (up_settle and dn_settle),
    so the steps are those of eight periods of one-sign votes, their second half.
    """
    result = run(corner, band, vctrl, workdir, step_guess)
    keys = ("latency_ui", "up_step", "dn_step", "random_offset", "f0", "up_settle", "dn_settle")
    return {key: result[key] for key in keys}


def figures(result):
    return {
        "pl_latency_ui": result["latency_ui"],
        "pl_up_step_pct": 100 * result["up_step"],
        "pl_dn_step_pct": 100 * result["dn_step"],
        "pl_random_offset_ppm": 1e6 * result["random_offset"],
        "pl_f0_mhz": result["f0"] / 1e6,
        "pl_up_settle_pct": 100 * result["up_settle"],
        "pl_dn_settle_pct": 100 * result["dn_settle"],
    }


# ---------------------------------------------------------------------------
# hand run
# ---------------------------------------------------------------------------

def main(args):
    """python3 benches/blocks/phase_loop.py CORNER [BAND VCTRL]"""
    corner = args[0] if args else "tt"
    start = spice.cpu_seconds()
    if len(args) >= 3:
        band, vctrl = int(args[1]), float(args[2])
    else:
        folder = spice.ROOT / "build" / "phaseloop" / corner / "vco"
        band, vctrl, _ = vco.lane_operating_point(corner, folder)
        print(f"{corner}  operating point band {band} vctrl {vctrl:.4f} "
              f"({spice.cpu_seconds() - start:.1f} CPU s)")
    start = spice.cpu_seconds()
    result = run(corner, band, vctrl, spice.ROOT / "build" / "phaseloop" / corner)
    print(f"{corner}  band {band}  vctrl {vctrl:.4f}  ({spice.cpu_seconds() - start:.1f} CPU s)")
    for key, value in figures(result).items():
        print(f"  {key:<24s} {value:10.4f}")
    for key, value in result.items():
        print(f"  {key:<24s} {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
