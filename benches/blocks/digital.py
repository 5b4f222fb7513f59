# ---------------------------------------------------------------------------
# digital.py  retime, bbpd, demux, div4, refbuf and pfd testbenches
# ---------------------------------------------------------------------------
from functools import partial

import numpy as np

from benches.blocks import block_corner
from okapi import measure as waveform
from okapi import spice

BLOCKS = ["slicer", "retime", "bbpd", "demux", "div4", "refbuf", "pfd"]

UI = 500e-12
PERIOD = 4 * UI
REF_PERIOD = 8e-9
T0 = 1e-9                       # first ph0 rising crossing

HIGH = 0.8                      # full-rail thresholds as fractions of vdd
LOW = 0.2
VOTE_SETTLE = 0.7e-9            # checked window, from a vote clock edge
VOTE_HOLD = 0.1e-9              # to this long after the next

# Vote pattern of digital_votes.sp. Periods 0 and 1 run with the data early,
# 2 and 3 late. Every slice sees a transition in each case, and some slices
# see none.
VOTE_BITS = np.array([0, 1, 0, 1,  0, 0, 1, 1,  0, 1, 1, 0,  1, 0, 1, 0,  0, 1, 1, 0])
EARLY_PERIODS = (0, 1)
LATE_PERIODS = (2, 3)

# Retime and bbpd pipeline. The votes of period n are registered on the
# vote clock edge that follows ph6 of period n + 1.
VOTE_PHASE = 6
VOTE_DELAY_PERIODS = 1

# Half-rate pattern of digital_half.sp, bit k sampled at T0 + k * HALF_UI. Slice 0 of
# period n votes on bits 2n and 2n + 1, slice 2 on bits 2n + 1 and 2n + 2, and slices 1
# and 3 repeat them. Periods 0 to 2 run with the data early, 3 and 4 late.
HALF_UI = 2 * UI
HALF_BITS = np.array([0, 0, 1, 0, 0, 0, 1, 0, 1, 0, 0])
HALF_EARLY_PERIODS = (0, 1, 2)
HALF_LATE_PERIODS = (3, 4)
HALF_ACTIVE = (0, 0, 2, 2)      # active slice whose inputs each slice takes

# Demux input words of digital_divider.sp, one a period from time 0
DEMUX_WORDS = [[1, 0, 1, 1], [0, 1, 0, 0], [1, 1, 0, 1], [0, 0, 1, 0],
               [1, 0, 0, 1], [0, 1, 1, 0]]


# ---------------------------------------------------------------------------
# Signal measurements
# ---------------------------------------------------------------------------

def logic_level(t, v, start, stop, vdd):
    """1 or 0 when v stays full-rail over start..stop, None when it does not."""
    t, v = waveform.check_wave(t, v)
    if stop <= start:
        raise ValueError("window ends before it starts")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the signal")
    keep = (t >= start) & (t <= stop)
    inside = np.concatenate(([np.interp(start, t, v)], v[keep], [np.interp(stop, t, v)]))
    if np.all(inside >= HIGH * vdd):
        return 1
    if np.all(inside <= LOW * vdd):
        return 0
    return None


def overlap_time(t, a, b, vdd):
    """Time during which a and b are both above vdd/2."""
    t, a = waveform.check_wave(t, a)
    _, b = waveform.check_wave(t, b)
    both = (a > vdd / 2) & (b > vdd / 2)
    return float(np.sum(np.diff(t)[both[:-1] & both[1:]]))


def pulse_widths(t, v, level):
    """Widths of the complete high pulses of v about level."""
    rise = waveform.crossings(t, v, level, "rise")
    fall = waveform.crossings(t, v, level, "fall")
    widths = []
    for r in rise:
        later = fall[fall > r]
        if later.size:
            widths.append(later[0] - r)
    return np.array(widths)


def edge_charge(t, clock, current, vdd, start, stop):
    """Mean charge that a clock source delivers on each rising edge within start..stop.

    The signed current is integrated from 1/16 period before each rising
    crossing to 1/16 period before the following fall, so the sum matches the
    charge that the solver moved even with coarse steps.
    """
    t, clock = waveform.check_wave(t, clock)
    _, current = waveform.check_wave(t, current)
    rises = waveform.crossings(t, clock, vdd / 2, "rise")
    falls = waveform.crossings(t, clock, vdd / 2, "fall")
    charges = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        lead = (later[0] - rise) / 8
        begin, end = rise - lead, later[0] - lead
        if begin < t[0]:
            continue
        energy = waveform.average_power(t, current, vdd, begin, end) * (end - begin)
        charges.append(energy / vdd)
    if not charges:
        raise ValueError("no complete clock edge in the window")
    return float(np.mean(charges))


def load_mismatch_pct(charges):
    """Spread of the edge charges of the phase sources, in % of their mean."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 or not np.all(np.isfinite(charges)):
        raise ValueError("need at least two finite charges")
    if np.any(charges <= 0):
        raise ValueError("a clock source moves no charge")
    return float((charges.max() - charges.min()) / charges.mean() * 100)


def expected_votes(bits, period, slice_index):
    """(up, dn) that an Alexander slice gives for a clock that is late (up) or early."""
    bits = np.asarray(bits)
    k = 4 * period + slice_index
    if k < 0 or k + 1 >= bits.size:
        raise ValueError(f"period {period} slice {slice_index} lies outside the pattern")
    return int(bits[k] != bits[k + 1])


def half_expected_votes(bits, period, slice_index):
    """1 when the slice sees a transition at half rate, where slices 1 and 3 repeat 0 and 2."""
    bits = np.asarray(bits)
    k = 2 * period + HALF_ACTIVE[slice_index] // 2
    if k < 0 or k + 1 >= bits.size:
        raise ValueError(f"period {period} slice {slice_index} lies outside the half-rate pattern")
    return int(bits[k] != bits[k + 1])


def capture_margins(t, data, clock, vdd, start, stop):
    """Worst setup and hold of a flop on the rising edges of clock, over start..stop.

    Each change of data within the window gives a setup to the next rising clock edge and a
    hold from the one before. A change with no edge on one side is an error.
    """
    t, data = waveform.check_wave(t, data)
    _, clock = waveform.check_wave(t, clock)
    edges = waveform.crossings(t, clock, vdd / 2, "rise")
    changes = waveform.crossings(t, data, vdd / 2, "both")
    changes = changes[(changes >= start) & (changes <= stop)]
    if changes.size == 0:
        raise ValueError("data does not change in the window")
    setups, holds = [], []
    for change in changes:
        before, after = edges[edges < change], edges[edges > change]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"data change at {change:g} s has no clock edge on both sides")
        setups.append(after[0] - change)
        holds.append(change - before[-1])
    return float(min(setups)), float(min(holds))


def vote_errors(t, up, dn, vote_edges, cases, vdd, settle=VOTE_SETTLE, hold=VOTE_HOLD):
    """Slice-periods whose vote is wrong, missing or overlapping.

    cases maps a vote clock edge index to (expected up, expected dn). The
    window of an edge runs from edge + settle to the next edge + hold, and
    up and dn must never be high together from edge to the window end.
    """
    t, up = waveform.check_wave(t, up)
    _, dn = waveform.check_wave(t, dn)
    edges = np.asarray(vote_edges, dtype=float)
    if not cases:
        raise ValueError("no vote to check")
    wrong = []
    for index, (want_up, want_dn) in cases.items():
        if index + 1 >= edges.size:
            raise ValueError(f"vote edge {index} has no following edge to close its window")
        start, stop = edges[index] + settle, edges[index + 1] + hold
        got_up = logic_level(t, up, start, stop, vdd)
        got_dn = logic_level(t, dn, start, stop, vdd)
        keep = (t >= edges[index]) & (t <= stop)
        if (got_up, got_dn) != (want_up, want_dn) or overlap_time(t[keep], up[keep], dn[keep], vdd) > 0:
            wrong.append(index)
    return wrong


def first_crossing_after(t, v, start, vdd):
    """First vdd/2 crossing of v after start, either direction."""
    both = waveform.crossings(t, v, vdd / 2, "both")
    later = both[both > start]
    if later.size == 0:
        raise ValueError(f"no crossing after {start:g}")
    return float(later[0])


def divider_check(t, clock, out, vdd, ratio, start):
    """Rising edges of out after start, checked to come every ratio clock periods.

    Returns the clock-to-out delays of the out edges from the latest
    rising clock edge before each.
    """
    clock_edges = waveform.crossings(t, clock, vdd / 2, "rise")
    out_rise = waveform.crossings(t, out, vdd / 2, "rise")
    out_rise = out_rise[out_rise > start]
    if out_rise.size < 2 or clock_edges.size < ratio + 1:
        raise ValueError("too few edges to check the division")
    period = np.median(np.diff(clock_edges))
    steps = np.diff(out_rise) / period
    if np.any(np.abs(steps - ratio) > 0.25):
        raise ValueError(f"output period is {steps} clock periods, not {ratio}")
    delays = []
    for r in out_rise:
        before = clock_edges[clock_edges < r]
        if before.size == 0:
            raise ValueError("output edge before the first clock edge")
        delays.append(r - before[-1])
    return np.array(delays)


# ---------------------------------------------------------------------------
# Votes
# ---------------------------------------------------------------------------

def vote_edge(edges, ph0, period):
    """Index of the vote clock edge that registers the votes of a period."""
    capture = ph0[period + VOTE_DELAY_PERIODS] + VOTE_PHASE * PERIOD / 8
    index = int(np.searchsorted(edges, capture))
    if index >= edges.size or edges[index] - capture > PERIOD / 2:
        raise ValueError(f"no vote clock edge after period {period}")
    return index


def vote_results(r, vdd):
    t = r["time"]
    edges = waveform.crossings(t, r["v(vote_clk)"], vdd / 2, "rise")
    ph0 = waveform.crossings(t, r["v(ph0)"], vdd / 2, "rise")
    if ph0.size < LATE_PERIODS[-1] + 2:
        raise ValueError("too few ph0 edges")

    # map each checked period to its vote clock edge
    wrong = 0
    latencies = []
    by_slice = {i: [] for i in range(4)}
    for period in EARLY_PERIODS + LATE_PERIODS:
        index = vote_edge(edges, ph0, period)
        for i in range(4):
            transition = expected_votes(VOTE_BITS, period, i)
            early = period in EARLY_PERIODS
            want = (transition if early else 0, 0 if early else transition)
            wrong += len(vote_errors(t, r[f"v(up{i})"], r[f"v(dn{i})"], edges, {index: want}, vdd))

            # latency from the d(i) sample to a vote that rises
            if transition and period > 0:
                previous = expected_votes(VOTE_BITS, period - 1, i)
                previous_early = period - 1 in EARLY_PERIODS
                rising = previous == 0 or previous_early != early
                if rising:
                    vote = r[f"v(up{i})"] if early else r[f"v(dn{i})"]
                    sample = waveform.crossings(t, r[f"v(ph{2 * i})"], vdd / 2, "rise")
                    sample = sample[np.argmin(np.abs(sample - (ph0[period] + i * UI)))]
                    latencies.append(first_crossing_after(t, vote, edges[index], vdd) - sample)
                    if previous == 0:
                        by_slice[i].append(latencies[-1])
    if not latencies:
        raise ValueError("no vote transition to time")
    if not by_slice[0] or not by_slice[2]:
        raise ValueError("slices 0 and 2 have no vote from none to time")

    # retimed word, from the d0 sample
    d0_changes = waveform.crossings(t, r["v(d0)"], vdd / 2, "both")
    retime = []
    for period in range(1, LATE_PERIODS[-1] + 1):
        if VOTE_BITS[4 * period] != VOTE_BITS[4 * period - 4]:
            expected = ph0[period] + PERIOD + 3 * PERIOD / 8 + 0.3e-9
            near = d0_changes[np.abs(d0_changes - expected) < PERIOD / 4]
            if near.size != 1:
                raise ValueError(f"retimed d0 of period {period} does not change once")
            retime.append(near[0] - ph0[period])
    if not retime:
        raise ValueError("no retimed d0 change to time")

    start, stop = ph0[1], ph0[1] + 2 * PERIOD
    return {
        "bbpd_wrong_votes": float(wrong),
        "bbpd_latency_ui": float(np.mean(latencies) / UI),
        "bbpd_latency_max_ui": float(np.max(latencies) / UI),
        "bbpd_latency_even_ps": 1e12 * float(np.mean([np.mean(by_slice[0]), np.mean(by_slice[2])])),
        "bbpd_vote_setup_ps": 1e12 * vote_register_setup(r, vdd, ph0[1], ph0[LATE_PERIODS[-1] + 2]),
        "retime_latency_ui": float(np.mean(retime) / UI),
        "retime_power_mw": waveform.average_power(t, r["i(vrt)"], vdd, start, stop) * 1e3,
        "retime_phase_load_mismatch_pct": load_mismatch_pct(
            [edge_charge(t, r[f"v(ph{k})"], r[f"i(vph{k})"], vdd, start, stop) for k in range(8)]),
        "bbpd_power_mw": waveform.average_power(t, r["i(vpd)"], vdd, start, stop) * 1e3,
    }


def vote_register_setup(r, vdd, start, stop):
    """Worst time from the last change of a vote register's input to vote_clk, start..stop."""
    t = r["time"]
    setups = []
    for i in range(4):
        for vote in ("up", "dn"):
            name = f"v(xpd.xs{i}.{vote}_d)"
            if name not in r:
                raise ValueError(f"{name} was not saved")
            changes = waveform.crossings(t, r[name], vdd / 2, "both")
            if np.any((changes >= start) & (changes <= stop)):
                setups.append(capture_margins(t, r[name], r["v(vote_clk)"], vdd, start, stop)[0])
    if not setups:
        raise ValueError("no vote register input changes in the window")
    return min(setups)


def half_vote_results(r, vdd):
    """Votes, vote latency and retime margins of d1 and d3 with the bbpd's rate input high."""
    t = r["time"]
    edges = waveform.crossings(t, r["v(vote_clk)"], vdd / 2, "rise")
    ph0 = waveform.crossings(t, r["v(ph0)"], vdd / 2, "rise")
    ph4 = waveform.crossings(t, r["v(ph4)"], vdd / 2, "rise")
    last = HALF_LATE_PERIODS[-1]
    if ph0.size < last + 3 or ph4.size < last + 1:
        raise ValueError("too few ph0 and ph4 edges")

    wrong = 0
    by_slice = {i: [] for i in range(4)}
    for period in HALF_EARLY_PERIODS + HALF_LATE_PERIODS:
        index = vote_edge(edges, ph0, period)
        early = period in HALF_EARLY_PERIODS
        for i in range(4):
            transition = half_expected_votes(HALF_BITS, period, i)
            want = (transition if early else 0, 0 if early else transition)
            missed = vote_errors(t, r[f"v(up{i})"], r[f"v(dn{i})"], edges, {index: want}, vdd)
            wrong += len(missed)

            # Latency from the slice's left data sample, ph0 or ph4, to a vote that rises from
            # no vote. A vote that turns over waits for the other to fall in the break before
            # make, so it is left out here and at the full rate.
            if transition and period > 0 and not missed:
                if half_expected_votes(HALF_BITS, period - 1, i) == 0:
                    vote = r[f"v(up{i})"] if early else r[f"v(dn{i})"]
                    phase = ph0 if HALF_ACTIVE[i] == 0 else ph4
                    sample = phase[np.argmin(np.abs(phase - (ph0[period] + HALF_ACTIVE[i] * UI)))]
                    by_slice[i].append(first_crossing_after(t, vote, edges[index], vdd) - sample)
    if not (by_slice[0] + by_slice[1]) or not (by_slice[2] + by_slice[3]):
        raise ValueError(f"slices 0 and 2 have no right vote from none to time, {wrong} wrong votes")

    # retime capture of the edge samples, qd1 on ck6 and qd3 on ck3
    start, stop = ph0[1], ph0[last + 2]
    d1_setup, d1_hold = capture_margins(t, r["v(qd1)"], r["v(xrt.ck6)"], vdd, start, stop)
    d3_setup, d3_hold = capture_margins(t, r["v(qd3)"], r["v(xrt.ck3)"], vdd, start, stop)
    latency = np.mean([np.mean(by_slice[0] + by_slice[1]), np.mean(by_slice[2] + by_slice[3])])
    return {
        "bbpd_half_wrong_votes": float(wrong),
        "bbpd_half_latency_ps": 1e12 * float(latency),
        "bbpd_half_vote_setup_ps": 1e12 * vote_register_setup(r, vdd, start, stop),
        "retime_half_d1_setup_ps": 1e12 * d1_setup,
        "retime_half_d1_hold_ps": 1e12 * d1_hold,
        "retime_half_d3_setup_ps": 1e12 * d3_setup,
        "retime_half_d3_hold_ps": 1e12 * d3_hold,
    }


def mux_delay(full, half):
    """Half-rate vote latency less the full rate's on slices 0 and 2, in ps."""
    for figures, name in ((full, "bbpd_latency_even_ps"), (half, "bbpd_half_latency_ps")):
        value = figures.get(name)
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is missing")
    return {"bbpd_half_mux_delay_ps": float(half["bbpd_half_latency_ps"] - full["bbpd_latency_even_ps"])}


# ---------------------------------------------------------------------------
# Divider and demux
# ---------------------------------------------------------------------------

def word_at(r, time, vdd):
    word = []
    for k in range(8):
        level = logic_level(r["time"], r[f"v(rx{k})"], time - 0.2e-9, time + 0.2e-9, vdd)
        if level is None:
            raise ValueError(f"rx_data{k} is not full-rail at {time:g}")
        word.append(level)
    return word


def divider_results(r, vdd):
    t = r["time"]
    rst_fall = waveform.crossings(t, r["v(rst)"], vdd / 2, "fall")
    rst_rise = waveform.crossings(t, r["v(rst)"], vdd / 2, "rise")
    if rst_fall.size != 1 or rst_rise.size != 1:
        raise ValueError("reset did not toggle as driven")

    # held low under reset while ph0 runs
    ph0 = waveform.crossings(t, r["v(ph0)"], vdd / 2, "rise")
    for name in ("v(div2)", "v(rx_clk)"):
        if logic_level(t, r[name], T0, rst_fall[0], vdd) != 0:
            raise ValueError(f"{name} is not held low by reset")
        if logic_level(t, r[name], rst_rise[0] - 0.3e-9, rst_rise[0], vdd) != 1:
            raise ValueError(f"{name} is not high when reset is asserted again")
        if logic_level(t, r[name], rst_rise[0] + 0.5e-9, t[-1], vdd) != 0:
            raise ValueError(f"{name} is not cleared by a reset while running")

    # divides by two and four, rx_clk edges on rising div2 edges
    run = (t < rst_rise[0])
    tr = t[run]
    div2_delay = divider_check(tr, r["v(ph0)"][run], r["v(div2)"][run], vdd, 2, rst_fall[0])
    rx_delay = divider_check(tr, r["v(div2)"][run], r["v(rx_clk)"][run], vdd, 2, rst_fall[0])
    rx_fall = waveform.crossings(tr, r["v(rx_clk)"][run], vdd / 2, "fall")
    div2_rise = waveform.crossings(tr, r["v(div2)"][run], vdd / 2, "rise")
    for edge in rx_fall:
        before = div2_rise[div2_rise < edge]
        if before.size == 0 or edge - before[-1] > PERIOD / 2:
            raise ValueError("rx_clk falls away from a rising div2 edge")
    if ph0.size < 4:
        raise ValueError("too few ph0 edges")

    # demux words, read before each launching edge
    div2_fall = waveform.crossings(tr, r["v(div2)"][run], vdd / 2, "fall")
    checked = 0
    delays = []
    for edge in div2_fall[div2_fall < rst_rise[0] - PERIOD / 2]:
        period = int(np.round((edge - T0) / PERIOD))
        if period < 2:
            raise ValueError(f"div2 falls {edge:g} s, before a demux word is held")
        want = DEMUX_WORDS[period - 2] + DEMUX_WORDS[period - 1]
        word = word_at(r, edge + PERIOD, vdd)
        if word != want:
            raise ValueError(f"demux word {word} after {edge:g} s, expected {want}")
        if period >= 4:
            before = DEMUX_WORDS[period - 4] + DEMUX_WORDS[period - 3]
            delays += [first_crossing_after(t, r[f"v(rx{k})"], edge, vdd) - edge
                       for k in range(8) if want[k] != before[k]]
        checked += 1
    if checked < 2 or not delays:
        raise ValueError("too few demux words checked")

    start = ph0[ph0 > rst_fall[0]][0]
    stop = start + 4 * PERIOD
    return {
        "div4_div2_delay_ps": float(np.mean(div2_delay) * 1e12),
        "div4_rx_clk_delay_ps": float(np.mean(rx_delay) * 1e12),
        "div4_power_mw": waveform.average_power(t, r["i(vdv)"], vdd, start, stop) * 1e3,
        "div4_phase_load_mismatch_pct": load_mismatch_pct(
            [edge_charge(t, r[f"v(ph{k})"], r[f"i(vph{k})"], vdd, start, stop) for k in range(8)]),
        "demux_clk_to_out_ps": float(np.max(delays) * 1e12),
        "demux_power_mw": waveform.average_power(t, r["i(vdm)"], vdd, start, stop) * 1e3,
    }


# ---------------------------------------------------------------------------
# Refbuf and pfd
# ---------------------------------------------------------------------------

# One aligned cycle sets the state, then ref leads fb by PFD_SKEW, lags it,
# and runs aligned for two cycles. Both pfd outputs come out of the operating
# point high and the reset clears them up to about 1 ns later, so the clocks
# start half a reference period in.
PFD_SKEW = 1e-9
PFD_T0 = REF_PERIOD / 2
PFD_REF = [PFD_T0 + n * REF_PERIOD for n in range(5)]
PFD_FB = [PFD_REF[0], PFD_REF[1] + PFD_SKEW, PFD_REF[2] - PFD_SKEW, PFD_REF[3], PFD_REF[4]]
PFD_STOP = PFD_REF[-1] + REF_PERIOD / 2

# Start-up case: the same pattern from 1 ns, where at tt and -40 C the first
# fb edge falls inside the power-up reset and is dropped.
START_T0 = 1e-9
START_REF = [START_T0 - PFD_T0 + edge for edge in PFD_REF]
START_FB = [START_T0 - PFD_T0 + edge for edge in PFD_FB]
START_STOP = START_REF[-1] + REF_PERIOD / 2
START_PULSE_MAX = 1.5e-9


def pfd_results(r, vdd):
    t = r["time"]
    ref = waveform.crossings(t, r["v(ref)"], vdd / 2, "rise")
    ref_in = waveform.crossings(t, r["v(ref_in)"], vdd / 2, "rise")
    if ref.size != len(PFD_REF) or ref_in.size != len(PFD_REF):
        raise ValueError("refbuf does not pass every reference edge")
    refbuf_delay = ref - ref_in
    if logic_level(t, r["v(ref)"], ref[0] + 0.5e-9, ref[0] + REF_PERIOD / 2 - 0.5e-9, vdd) != 1:
        raise ValueError("refbuf output is not full-rail")
    for name in ("v(up)", "v(dn)"):
        if logic_level(t, r[name], PFD_T0 - 1e-9, PFD_T0 - 0.1e-9, vdd) != 0:
            raise ValueError("pfd power-up reset still runs at the first clock edge")

    # pulses in each cycle
    def widths(name, cycle):
        start = PFD_REF[cycle] - 1.5e-9
        keep = (t >= start) & (t < start + REF_PERIOD)
        w = pulse_widths(t[keep], r[name][keep], vdd / 2)
        return w

    lead_up, lead_dn = widths("v(up)", 1), widths("v(dn)", 1)
    lag_up, lag_dn = widths("v(up)", 2), widths("v(dn)", 2)
    if lead_up.size != 1 or lead_dn.size != 1 or lag_up.size != 1 or lag_dn.size != 1:
        raise ValueError("pfd does not give one up and one dn pulse per cycle")
    if not (lead_up[0] - lead_dn[0] > 0.5 * PFD_SKEW and lag_dn[0] - lag_up[0] > 0.5 * PFD_SKEW):
        raise ValueError(f"pfd polarity wrong: ref leading gives up {lead_up[0]:g} s, dn {lead_dn[0]:g} s")
    reset = np.concatenate([widths("v(up)", 3), widths("v(dn)", 3), widths("v(up)", 4), widths("v(dn)", 4)])
    if reset.size != 4:
        raise ValueError("pfd gives no reset pulses at zero phase error")
    start = PFD_REF[3] - 1e-9
    return {
        "pfd_reset_ps": float(np.mean(reset) * 1e12),
        "pfd_power_mw": waveform.average_power(t, r["i(vpf)"], vdd, start, start + REF_PERIOD) * 1e3,
        "refbuf_delay_ps": float(np.mean(refbuf_delay) * 1e12),
        "refbuf_power_mw": waveform.average_power(t, r["i(vrb)"], vdd, start, start + REF_PERIOD) * 1e3,
    }


def power_up_clear(t, up, dn, vdd):
    """Time at which up and dn are first both below vdd/2, 0 when they start low."""
    t, up = waveform.check_wave(t, up)
    _, dn = waveform.check_wave(t, dn)
    low = (up < vdd / 2) & (dn < vdd / 2)
    if not np.any(low):
        raise ValueError("pfd outputs never clear")
    k = int(np.argmax(low))
    return float(t[k])


def high_time(t, v, level):
    """Time during which v is above level, with edges placed at the crossings."""
    t, v = waveform.check_wave(t, v)
    events = sorted([(x, 1) for x in waveform.crossings(t, v, level, "rise")]
                    + [(x, -1) for x in waveform.crossings(t, v, level, "fall")])
    high = v[0] > level
    since = t[0]
    total = 0.0
    for time, step in events:
        if high and step < 0:
            total += time - since
        since = time
        high = step > 0
    if high:
        total += t[-1] - since
    return float(total)


def start_results(r, vdd):
    """Power-up reset time, and the cycles that edges inside it cost.

    The slip is the pfd's up time less its dn time, less the phase error
    that the inputs really had, in reference periods. A dropped edge holds
    one output high until the next edge of the other input, about one
    period. The last cycle must be a pair of short pulses again.
    """
    t = r["time"]
    clear = power_up_clear(t, r["v(up)"], r["v(dn)"], vdd)
    ref = waveform.crossings(t, r["v(ref)"], vdd / 2, "rise")
    fb = waveform.crossings(t, r["v(fb)"], vdd / 2, "rise")
    if ref.size < 3 or ref.size != fb.size or np.any(np.abs(ref - fb) > REF_PERIOD / 2):
        raise ValueError("start-up case does not pass every clock edge in pairs")
    true_error = float(np.sum(fb - ref))
    slip = (high_time(t, r["v(up)"], vdd / 2) - high_time(t, r["v(dn)"], vdd / 2) - true_error) / REF_PERIOD

    start = max(ref[-1], fb[-1]) - 1e-9
    keep = t >= start
    for name in ("v(up)", "v(dn)"):
        widths = pulse_widths(t[keep], r[name][keep], vdd / 2)
        if widths.size != 1 or widths[0] > START_PULSE_MAX:
            raise ValueError("pfd does not recover from edges inside its power-up reset")
    if abs(slip) >= 1.5:
        raise ValueError(f"edges inside the pfd power-up reset cost {slip:.2f} cycles")
    return {"pfd_powerup_reset_ps": clear * 1e12, "pfd_start_slip_cycles": float(slip)}


# ---------------------------------------------------------------------------
# Testbenches
# ---------------------------------------------------------------------------

def _corner(corner, workdir=None):
    c = block_corner(corner, "digital", BLOCKS, workdir)
    spice.require_cells(c, BLOCKS)
    return c


def run_votes(c):
    return vote_results(spice.run_deck(c, "digital_votes", "digital_votes"), c.vdd)


def run_half(c):
    return half_vote_results(spice.run_deck(c, "digital_half", "digital_half"), c.vdd)


def run_divider(c):
    return divider_results(spice.run_deck(c, "digital_divider", "digital_divider"), c.vdd)


def run_pfd(c):
    r = spice.run_deck(c, "digital_pfd", "digital_pfd", {"start": PFD_T0, "tstop": PFD_STOP})
    return pfd_results(r, c.vdd)


def run_pfd_start(c):
    r = spice.run_deck(c, "digital_pfd_start", "digital_pfd", {"start": START_T0, "tstop": START_STOP})
    return start_results(r, c.vdd)


def _merge(c, runs):
    figures = {}
    for result in spice.parallel([partial(run, c) for run in runs]):
        figures.update(result)
    return figures


def measure(corner, workdir=None):
    c = _corner(corner, workdir)
    full, half, *others = spice.parallel([partial(run, c) for run in
                                          (run_votes, run_half, run_divider, run_pfd, run_pfd_start)])
    figures = {**full, **half, **mux_delay(full, half)}
    for result in others:
        figures.update(result)
    return figures


def votes(corner, workdir=None):
    """Vote, bbpd latency and retime figures alone, as the phase-loop bench needs them."""
    return run_votes(_corner(corner, workdir))


def timing(corner, workdir=None):
    """Divider, demux, refbuf and pfd figures alone, as the model's PLL needs them."""
    return _merge(_corner(corner, workdir), [run_divider, run_pfd])


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="digital")
