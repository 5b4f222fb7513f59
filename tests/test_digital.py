# ---------------------------------------------------------------------------
# test_digital.py  tests of the clocked-logic measurements
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches.blocks import digital
from okapi import measure, spice

VDD = 1.2
STEP = 1e-12


def square(t, rises, width, vdd=VDD, edge=20e-12):
    """Pulses of width seconds (50 % to 50 %) starting at each rise, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise + edge / 2) / edge, 0, 1)
        down = np.clip((t - rise - width + edge / 2) / edge, 0, 1)
        v += up - down
    return v * vdd


def grid(stop, start=0.0):
    return np.arange(start, stop, STEP)


# ---------------------------------------------------------------------------
# Crossings and levels
# ---------------------------------------------------------------------------

def test_first_crossing_after_takes_either_direction():
    t = grid(3e-9)
    v = square(t, [1e-9], 1e-9)
    assert digital.first_crossing_after(t, v, 0.5e-9, VDD) == pytest.approx(1e-9, abs=2e-12)
    assert digital.first_crossing_after(t, v, 1.5e-9, VDD) == pytest.approx(2e-9, abs=2e-12)
    with pytest.raises(ValueError):
        digital.first_crossing_after(t, v, 2.5e-9, VDD)


def test_logic_level_high_low_and_glitch():
    t = grid(3e-9)
    v = square(t, [1e-9], 1e-9)
    assert digital.logic_level(t, v, 1.2e-9, 1.8e-9, VDD) == 1
    assert digital.logic_level(t, v, 2.2e-9, 2.9e-9, VDD) == 0
    assert digital.logic_level(t, v, 0.5e-9, 1.5e-9, VDD) is None
    half = np.full_like(t, 0.5 * VDD)
    assert digital.logic_level(t, half, 1e-9, 2e-9, VDD) is None
    with pytest.raises(ValueError):
        digital.logic_level(t, v, 2e-9, 1e-9, VDD)
    with pytest.raises(ValueError):
        digital.logic_level(t, v, 2e-9, 4e-9, VDD)


def test_overlap_time_in_both_orders():
    t = grid(3e-9)
    a = square(t, [0.5e-9], 1.0e-9)
    b = square(t, [1.4e-9], 1.0e-9)
    assert digital.overlap_time(t, a, b, VDD) == pytest.approx(100e-12, abs=5e-12)
    assert digital.overlap_time(t, b, a, VDD) == pytest.approx(100e-12, abs=5e-12)
    c = square(t, [1.6e-9], 1.0e-9)
    assert digital.overlap_time(t, a, c, VDD) == 0.0


def test_pulse_widths():
    t = grid(4e-9)
    v = square(t, [0.5e-9, 2e-9], 300e-12) + square(t, [3e-9], 600e-12)
    widths = digital.pulse_widths(t, v, VDD / 2)
    assert widths == pytest.approx([300e-12, 300e-12, 600e-12], abs=3e-12)


def test_supply_power_sign_and_size():
    t = grid(2e-9)
    current = np.full_like(t, -1e-3)
    assert measure.average_power(t, current, VDD, 0.2e-9, 1.8e-9) == pytest.approx(1.2e-3, rel=1e-6)
    assert measure.average_power(t, -current, VDD, 0.2e-9, 1.8e-9) == pytest.approx(-1.2e-3, rel=1e-6)
    with pytest.raises(ValueError):
        measure.average_power(t, current, VDD, 1.8e-9, 0.2e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, current, VDD, 0.2e-9, 3e-9)


def test_edge_charge_of_known_pulses():
    t = grid(8e-9)
    clock = square(t, [1e-9, 3e-9, 5e-9], 1e-9)
    current = np.zeros_like(t)
    for rise in (1e-9, 3e-9, 5e-9):
        current[(t >= rise) & (t < rise + 50e-12)] = -0.2e-3      # 10 fC drawn on each rise
        current[(t >= rise + 1e-9) & (t < rise + 1.05e-9)] = 0.2e-3
    assert digital.edge_charge(t, clock, current, VDD, 0, 8e-9) == pytest.approx(10e-15, rel=0.03)
    assert digital.edge_charge(t, clock, -current, VDD, 0, 8e-9) == pytest.approx(-10e-15, rel=0.03)
    with pytest.raises(ValueError):
        digital.edge_charge(t, clock, current, VDD, 6e-9, 8e-9)


def test_load_mismatch_in_both_orders():
    assert digital.load_mismatch_pct([1.0, 1.1, 1.0]) == pytest.approx(0.1 / (3.1 / 3) * 100)
    assert digital.load_mismatch_pct([1.1, 1.0, 1.1]) == pytest.approx(0.1 / (3.2 / 3) * 100)
    with pytest.raises(ValueError):
        digital.load_mismatch_pct([1.0, 0.0])
    with pytest.raises(ValueError):
        digital.load_mismatch_pct([1.0])
    with pytest.raises(ValueError):
        digital.load_mismatch_pct([1.0, np.nan])


# ---------------------------------------------------------------------------
# Votes
# ---------------------------------------------------------------------------

def test_expected_votes_mark_transitions():
    bits = [0, 1, 1, 0, 0]
    assert [digital.expected_votes(bits, 0, i) for i in range(4)] == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        digital.expected_votes(bits, 1, 0)


def vote_waves(levels_up, levels_dn, edges, delay=300e-12):
    """Votes that take each level delay after its vote clock edge."""
    t = grid(edges[-1] + 2e-9)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k, edge in enumerate(edges[:-1]):
        span = (t >= edge + delay) & (t < edges[k + 1] + delay)
        up[span] = levels_up[k] * VDD
        dn[span] = levels_dn[k] * VDD
    return t, up, dn


EDGES = [1e-9, 3e-9, 5e-9, 7e-9]


def test_vote_errors_accepts_right_votes():
    t, up, dn = vote_waves([1, 0, 0], [0, 0, 1], EDGES)
    cases = {0: (1, 0), 1: (0, 0), 2: (0, 1)}
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == []


def test_vote_errors_catches_swapped_missing_and_late_votes():
    cases = {0: (1, 0), 1: (0, 0), 2: (0, 1)}
    t, up, dn = vote_waves([0, 0, 1], [1, 0, 0], EDGES)
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == [0, 2]
    t, up, dn = vote_waves([1, 0, 0], [0, 0, 0], EDGES)
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == [2]
    t, up, dn = vote_waves([1, 0, 0], [0, 0, 1], EDGES, delay=1.0e-9)
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == [0, 1, 2]


def test_vote_errors_catches_an_overlap():
    cases = {0: (1, 0), 1: (0, 1)}
    t, up, dn = vote_waves([1, 0, 0], [0, 1, 0], EDGES)
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == []
    dn = dn + square(t, [3.2e-9], 100e-12)
    assert digital.vote_errors(t, up, dn, EDGES, cases, VDD) == [1]


def test_vote_errors_needs_a_closing_edge():
    t, up, dn = vote_waves([1, 0, 0], [0, 0, 1], EDGES)
    with pytest.raises(ValueError):
        digital.vote_errors(t, up, dn, EDGES, {3: (0, 0)}, VDD)
    with pytest.raises(ValueError):
        digital.vote_errors(t, up, dn, EDGES, {}, VDD)


# ---------------------------------------------------------------------------
# Half rate
# ---------------------------------------------------------------------------

def test_half_expected_votes_repeat_the_active_slices():
    bits = [0, 1, 1, 0, 0]
    assert [digital.half_expected_votes(bits, 0, i) for i in range(4)] == [1, 1, 0, 0]
    assert [digital.half_expected_votes(bits, 1, i) for i in range(4)] == [1, 1, 0, 0]
    with pytest.raises(ValueError):
        digital.half_expected_votes(bits, 2, 0)


def test_capture_margins_take_the_worst_change_in_either_order():
    t = grid(10e-9)
    clock = square(t, [1e-9, 3e-9, 5e-9, 7e-9, 9e-9], 1e-9)
    first = square(t, [1.4e-9], 4.2e-9)         # changes 0.4 ns and 0.6 ns after an edge
    setup, hold = digital.capture_margins(t, first, clock, VDD, 0.5e-9, 8e-9)
    assert (setup, hold) == pytest.approx((1.4e-9, 0.4e-9), abs=2e-12)
    second = square(t, [1.6e-9], 3.8e-9)        # 0.6 ns, then 0.4 ns
    assert digital.capture_margins(t, second, clock, VDD, 0.5e-9, 8e-9) == \
        pytest.approx((1.4e-9, 0.4e-9), abs=2e-12)
    with pytest.raises(ValueError):
        digital.capture_margins(t, np.zeros_like(t), clock, VDD, 0.5e-9, 8e-9)
    with pytest.raises(ValueError):
        digital.capture_margins(t, square(t, [0.5e-9], 5e-9), clock, VDD, 0.0, 8e-9)


HALF_STOP = 15.3e-9
HALF_VOTE_EDGE = 0.1e-9         # vote_clk after ph6
HALF_SETUP = 0.25e-9            # vote register inputs settle this long before vote_clk


def half_waves(delay=400e-12, swap_senses=False, swap_slices=False, silent_twins=False):
    """Waves of digital_half.sp as a right bbpd gives them, votes delay after vote_clk.

    swap_senses exchanges the early and late halves, swap_slices gives slice 0 the votes of
    slice 2 and back, and silent_twins holds slices 1 and 3 to no vote.
    """
    period = digital.PERIOD
    t = grid(HALF_STOP)
    rises = digital.T0 + period * np.arange(8)
    vote_edges = rises + 0.75 * period + HALF_VOTE_EDGE
    r = {"time": t,
         "v(ph0)": square(t, rises, period / 2),
         "v(ph4)": square(t, rises + period / 2, period / 2),
         "v(vote_clk)": square(t, vote_edges, period / 2),
         "v(xrt.ck6)": square(t, rises + 0.75 * period + 0.1e-9, period / 2),
         "v(xrt.ck3)": square(t, rises + 0.375 * period + 0.1e-9, period / 2),
         # one edge-sample change each, 0.2 ns after its slicer clock
         "v(qd1)": square(t, [rises[1] + 0.25 * period + 0.2e-9], 4e-9),
         "v(qd3)": square(t, [rises[1] + 0.75 * period + 0.2e-9], 4e-9)}
    active = [0, 2, 2, 0] if swap_slices else list(digital.HALF_ACTIVE)
    for i in range(4):
        up = np.zeros_like(t)
        dn = np.zeros_like(t)
        up_d = np.zeros_like(t)
        dn_d = np.zeros_like(t)
        for n in digital.HALF_EARLY_PERIODS + digital.HALF_LATE_PERIODS:
            transition = digital.half_expected_votes(digital.HALF_BITS, n, active[i])
            if silent_twins and i % 2:
                transition = 0
            early = (n in digital.HALF_EARLY_PERIODS) != swap_senses
            start, stop = vote_edges[n + 1], vote_edges[n + 2]
            target_up, target_dn = (up, up_d) if early else (dn, dn_d)
            target_up[(t >= start + delay) & (t < stop + delay)] = transition * VDD
            target_dn[(t >= start - HALF_SETUP) & (t < stop - HALF_SETUP)] = transition * VDD
        r[f"v(up{i})"], r[f"v(dn{i})"] = up, dn
        r[f"v(xpd.xs{i}.up_d)"], r[f"v(xpd.xs{i}.dn_d)"] = up_d, dn_d
    return r


def test_half_results_of_a_known_bbpd():
    period = digital.PERIOD
    for delay in (300e-12, 600e-12):
        figures = digital.half_vote_results(half_waves(delay), VDD)
        assert figures["bbpd_half_wrong_votes"] == 0

        # ph0 of period n to the vote clock two periods and ph6 later, half a period less
        # for slice 2's ph4
        known = 1.75 * period + HALF_VOTE_EDGE + delay - period / 4
        assert figures["bbpd_half_latency_ps"] == pytest.approx(1e12 * known, abs=2)
        assert figures["bbpd_half_vote_setup_ps"] == pytest.approx(1e12 * HALF_SETUP, abs=2)
    assert figures["retime_half_d1_setup_ps"] == pytest.approx(900, abs=2)
    assert figures["retime_half_d1_hold_ps"] == pytest.approx(1100, abs=2)
    assert figures["retime_half_d3_setup_ps"] == pytest.approx(1150, abs=2)
    assert figures["retime_half_d3_hold_ps"] == pytest.approx(850, abs=2)


def test_half_results_catch_swapped_senses_and_slices_and_silent_twins():
    with pytest.raises(ValueError, match="[1-9][0-9]* wrong votes"):
        digital.half_vote_results(half_waves(swap_senses=True), VDD)
    assert digital.half_vote_results(half_waves(swap_slices=True), VDD)["bbpd_half_wrong_votes"] >= 4
    assert digital.half_vote_results(half_waves(silent_twins=True), VDD)["bbpd_half_wrong_votes"] >= 2


def test_half_results_fail_on_a_missing_or_garbled_signal():
    for name in ("v(qd3)", "v(xpd.xs2.dn_d)", "v(up0)"):
        waves = half_waves()
        del waves[name]
        with pytest.raises((KeyError, ValueError)):
            digital.half_vote_results(waves, VDD)
    waves = half_waves()
    waves["v(vote_clk)"][5000] = np.nan
    with pytest.raises(ValueError):
        digital.half_vote_results(waves, VDD)
    waves = half_waves()
    waves["v(qd1)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        digital.half_vote_results(waves, VDD)

    # no vote at all leaves no latency to time
    waves = half_waves()
    for i in range(4):
        waves[f"v(up{i})"][:] = 0
        waves[f"v(dn{i})"][:] = 0
    with pytest.raises(ValueError):
        digital.half_vote_results(waves, VDD)


def test_mux_delay_is_the_signed_difference_and_needs_both_runs():
    assert digital.mux_delay({"bbpd_latency_even_ps": 3500.0}, {"bbpd_half_latency_ps": 3490.0}) \
        == {"bbpd_half_mux_delay_ps": pytest.approx(-10.0)}
    assert digital.mux_delay({"bbpd_latency_even_ps": 3500.0}, {"bbpd_half_latency_ps": 3580.0}) \
        == {"bbpd_half_mux_delay_ps": pytest.approx(80.0)}
    with pytest.raises(ValueError):
        digital.mux_delay({}, {"bbpd_half_latency_ps": 3490.0})
    with pytest.raises(ValueError):
        digital.mux_delay({"bbpd_latency_even_ps": float("nan")}, {"bbpd_half_latency_ps": 3490.0})


# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

def test_divider_check_gives_clock_to_out():
    t = grid(20e-9)
    clock = square(t, np.arange(1e-9, 20e-9, 2e-9), 1e-9)
    out = square(t, np.arange(1.3e-9, 19e-9, 4e-9), 2e-9)
    delays = digital.divider_check(t, clock, out, VDD, 2, 0.0)
    assert delays == pytest.approx(300e-12, abs=3e-12)


def test_divider_check_rejects_a_wrong_ratio():
    t = grid(20e-9)
    clock = square(t, np.arange(1e-9, 20e-9, 2e-9), 1e-9)
    same = square(t, np.arange(1.3e-9, 19e-9, 2e-9), 1e-9)
    with pytest.raises(ValueError):
        digital.divider_check(t, clock, same, VDD, 2, 0.0)
    with pytest.raises(ValueError):
        digital.divider_check(t, clock, np.zeros_like(t), VDD, 2, 0.0)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
DECKS = ["digital_votes", "digital_half", "digital_divider", "digital_pfd"]


def spice_number(word):
    if word == "{vdd}":
        return VDD
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", word.lower())
    if match is None:
        raise ValueError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_lines(name, params=None):
    lines = []
    for line in spice.deck_text(name, params).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(deck, name, params=None):
    for line in deck_lines(deck, params):
        words = line.split()
        if words and words[0].lower() == name:
            return line
    raise AssertionError(f"deck {deck} has no {name}")


def source_args(line):
    return [spice_number(w) for w in line[line.index("(") + 1:line.index(")")].split()]


def pwl_wave(line, start=None):
    """Times and values of a PWL source, shifted by its td={start-X} delay."""
    points = source_args(line)
    times, values = np.array(points[::2]), np.array(points[1::2])
    delay = re.search(r"td=\{start-(\S+)\}", line)
    if delay:
        times = times + start - spice_number(delay.group(1))
    return times, values


def pwl_crossings(times, values, level, direction):
    t = np.concatenate((times, [times[-1] + 1e-9]))
    v = np.concatenate((values, [values[-1]]))
    return measure.crossings(t, v, level, direction)


def vectors(deck, command):
    """Vectors named on the .save lines or by wrdata."""
    names = []
    for line in deck_lines(deck):
        words = line.split()
        if command == ".save" and words[:1] == [".save"]:
            names += words[1:]
        elif command == "wrdata" and words[:1] == ["wrdata"]:
            names += words[2:]
    return names


@pytest.mark.parametrize("deck", DECKS)
def test_decks_save_exactly_what_they_write(deck):
    written = vectors(deck, "wrdata")
    assert written and sorted(written) == sorted(vectors(deck, ".save"))
    assert len(set(written)) == len(written)


@pytest.mark.parametrize("deck", ["digital_votes", "digital_half", "digital_divider"])
def test_deck_phases_cross_where_the_checks_expect(deck):
    for k in range(8):
        low, high, delay, rise, fall, width, period = source_args(element(deck, f"vph{k}"))
        assert (low, high) == (0, VDD)
        assert delay + rise / 2 == pytest.approx(digital.T0 + k * digital.PERIOD / 8, abs=1e-15)
        assert rise == fall
        assert width + rise == pytest.approx(digital.PERIOD / 2, abs=1e-15)
        assert period == pytest.approx(digital.PERIOD, abs=1e-15)


def deck_data(deck, bits, ui):
    """Times and differential data of a deck, checked at each bit's centre."""
    times, inp = pwl_wave(element(deck, "vinp"))
    times_n, inn = pwl_wave(element(deck, "vinn"))
    assert times_n == pytest.approx(times, abs=1e-15)
    difference = inp - inn
    centres = digital.T0 + np.arange(bits.size) * ui
    assert np.interp(centres, times, difference) == pytest.approx(np.where(bits == 1, 0.1, -0.1))
    return times, difference


def test_vote_deck_data_follows_the_pattern_and_its_skew():
    times, difference = deck_data("digital_votes", digital.VOTE_BITS, digital.UI)
    bits = digital.VOTE_BITS

    # each checked transition 0.1 UI early or late, by period
    edges = pwl_crossings(times, difference, 0.0, "both")
    checked = 0
    for boundary in range(1, 4 * (max(digital.LATE_PERIODS) + 1) + 1):
        if bits[boundary] == bits[boundary - 1]:
            continue
        period = (boundary - 1) // 4
        shift = -0.1 if period in digital.EARLY_PERIODS else 0.1
        nominal = digital.T0 + (boundary - 0.5) * digital.UI
        near = edges[np.abs(edges - nominal) < digital.UI / 2]
        assert near == pytest.approx([nominal + shift * digital.UI], abs=1e-15)
        checked += 1
    assert checked >= 8


def test_half_deck_data_rate_and_skew():
    times, difference = deck_data("digital_half", digital.HALF_BITS, digital.HALF_UI)
    bits = digital.HALF_BITS

    # each transition 0.1 UI early through period 2 and late after, slice 0's on ph2
    edges = pwl_crossings(times, difference, 0.0, "both")
    checked = 0
    for boundary in range(bits.size - 1):
        if bits[boundary] == bits[boundary + 1]:
            continue
        period = boundary // 2
        shift = -0.1 if period in digital.HALF_EARLY_PERIODS else 0.1
        nominal = digital.T0 + (boundary + 0.5) * digital.HALF_UI
        assert edges[np.abs(edges - nominal) < digital.UI] == \
            pytest.approx([nominal + shift * digital.HALF_UI], abs=1e-15)
        checked += 1
    assert checked >= 5

    # rate high from 100 ohm, on the bbpd's rate pin
    assert element("digital_half", "vrate").split()[3] == "{vdd}"
    assert element("digital_half", "rrate").split()[1:] == ["rate_s", "rate", "100"]
    assert element("digital_half", "xpd").split()[11] == "rate"


def test_divider_deck_words_and_reset():
    for i in range(4):
        times, levels = pwl_wave(element("digital_divider", f"vd{i}"))
        for n, word in enumerate(digital.DEMUX_WORDS):
            held = digital.T0 + (n + 1) * digital.PERIOD
            assert np.interp(held, times, levels) == pytest.approx(VDD * word[i]), (i, n)
    times, levels = pwl_wave(element("digital_divider", "vrst"))
    assert pwl_crossings(times, levels, VDD / 2, "fall").size == 1
    assert pwl_crossings(times, levels, VDD / 2, "rise").size == 1


@pytest.mark.parametrize("start, ref, fb", [
    (digital.PFD_T0, digital.PFD_REF, digital.PFD_FB),
    (digital.START_T0, digital.START_REF, digital.START_FB)])
def test_pfd_deck_edges_in_both_cases(start, ref, fb):
    for name, want in (("vref", ref), ("vfb", fb)):
        times, levels = pwl_wave(element("digital_pfd", name, {"start": start}), start)
        rises = pwl_crossings(times, levels, VDD / 2, "rise")
        falls = pwl_crossings(times, levels, VDD / 2, "fall")
        assert rises == pytest.approx(want, abs=1e-15)
        assert falls - rises == pytest.approx(digital.REF_PERIOD / 2, abs=1e-15)


def test_pfd_deck_refuses_an_unknown_parameter():
    with pytest.raises(spice.SimError):
        spice.deck_text("digital_pfd", {"stat": 1e-9})


# ---------------------------------------------------------------------------
# Phase-frequency detector
# ---------------------------------------------------------------------------

def pfd_waves(lead=True, reset=300e-12):
    t = grid(digital.PFD_STOP)
    ref = square(t, digital.PFD_REF, digital.REF_PERIOD / 2)
    ups, dns = [], []
    for ref_edge, fb_edge in zip(digital.PFD_REF, digital.PFD_FB):
        last = max(ref_edge, fb_edge)
        ups.append((ref_edge, last + reset - ref_edge))
        dns.append((fb_edge, last + reset - fb_edge))
    up = sum(square(t, [start], width) for start, width in ups)
    dn = sum(square(t, [start], width) for start, width in dns)
    if not lead:
        up, dn = dn, up
    current = np.full_like(t, -20e-6)
    return {"time": t, "v(ref_in)": ref, "v(ref)": np.roll(ref, 100), "v(fb)": ref,
            "v(up)": up, "v(dn)": dn, "i(vrb)": current, "i(vpf)": current}


def test_pfd_results_reset_width_and_delay():
    result = digital.pfd_results(pfd_waves(), VDD)
    assert result["pfd_reset_ps"] == pytest.approx(300, abs=3)
    assert result["refbuf_delay_ps"] == pytest.approx(100, abs=2)
    assert result["pfd_power_mw"] == pytest.approx(0.024, rel=1e-3)


def test_pfd_results_catch_swapped_polarity():
    with pytest.raises(ValueError):
        digital.pfd_results(pfd_waves(lead=False), VDD)


def test_pfd_results_catch_a_missing_output():
    waves = pfd_waves()
    waves["v(dn)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        digital.pfd_results(waves, VDD)


def test_pfd_results_catch_a_power_up_reset_at_the_first_edge():
    waves = pfd_waves()
    t = waves["time"]
    waves["v(up)"] = waves["v(up)"] + square(t, [0.0], digital.PFD_T0 - 0.05e-9)
    with pytest.raises(ValueError):
        digital.pfd_results(waves, VDD)


def test_high_time_counts_open_ends():
    t = grid(10e-9)
    v = square(t, [2e-9, 6e-9], 1e-9)
    assert digital.high_time(t, v, VDD / 2) == pytest.approx(2e-9, abs=2e-12)
    starts_high = VDD - square(t, [3e-9], 5e-9)
    assert digital.high_time(t, starts_high, VDD / 2) == pytest.approx(5e-9, abs=2e-12)


def test_power_up_clear():
    t = grid(5e-9)
    high_until = square(t, [-1e-9], 2e-9)
    assert digital.power_up_clear(t, high_until, high_until, VDD) == pytest.approx(1e-9, abs=15e-12)
    late = square(t, [-1e-9], 3e-9)
    assert digital.power_up_clear(t, high_until, late, VDD) == pytest.approx(2e-9, abs=15e-12)
    assert digital.power_up_clear(t, late, high_until, VDD) == pytest.approx(2e-9, abs=15e-12)
    assert digital.power_up_clear(t, 0 * t, 0 * t, VDD) == 0.0
    with pytest.raises(ValueError):
        digital.power_up_clear(t, high_until, np.full_like(t, VDD), VDD)


def start_waves(drop=None, reset=300e-12, delay=100e-12, clear=0.98e-9):
    """pfd start-up with both outputs high until clear, and edges paired by a settled pfd
    except that `drop` leaves out fb edges 0 and 1 ("fb2"), fb edge 0 ("fb") or ref edge 0 ("ref")."""
    t = grid(digital.START_STOP)
    ref = np.array(digital.START_REF) + delay
    fb = np.array(digital.START_FB)
    ups, dns = [(0.0, clear)], [(0.0, clear)]
    first = 0
    if drop == "fb":
        ups.append((ref[0], fb[1] + reset - ref[0]))
        dns.append((fb[1], reset))
        first = 2
    elif drop == "ref":
        dns.append((fb[0], ref[1] + reset - fb[0]))
        ups.append((ref[1], reset))
        first = 2
    elif drop == "fb2":
        ups.append((ref[0], fb[2] + reset - ref[0]))
        dns.append((fb[2], reset))
        first = 3
    for ref_edge, fb_edge in zip(ref[first:], fb[first:]):
        last = max(ref_edge, fb_edge)
        ups.append((ref_edge, last + reset - ref_edge))
        dns.append((fb_edge, last + reset - fb_edge))
    up = sum(square(t, [start], width) for start, width in ups)
    dn = sum(square(t, [start], width) for start, width in dns)
    return {"time": t, "v(ref)": square(t, ref, digital.REF_PERIOD / 2),
            "v(fb)": square(t, fb, digital.REF_PERIOD / 2), "v(up)": up, "v(dn)": dn}


def test_start_results_of_a_clean_start():
    result = digital.start_results(start_waves(), VDD)
    assert result["pfd_powerup_reset_ps"] == pytest.approx(980, abs=15)
    assert result["pfd_start_slip_cycles"] == pytest.approx(0.0, abs=0.01)


def test_start_results_count_a_dropped_edge_with_its_sign():
    # ref edge 0 is paired with fb edge 1, 8.1 ns later than fb edge 0
    result = digital.start_results(start_waves("fb"), VDD)
    assert result["pfd_start_slip_cycles"] == pytest.approx(8.1 / 8, abs=0.01)
    # fb edge 0 is paired with ref edge 1, 8.9 ns later than ref edge 0
    result = digital.start_results(start_waves("ref"), VDD)
    assert result["pfd_start_slip_cycles"] == pytest.approx(-8.9 / 8, abs=0.01)


def test_start_results_reject_two_dropped_cycles_and_no_recovery():
    with pytest.raises(ValueError):
        digital.start_results(start_waves("fb2"), VDD)
    waves = start_waves()
    waves["v(dn)"] = np.where(waves["time"] > 30e-9, 0.0, waves["v(dn)"])
    with pytest.raises(ValueError):
        digital.start_results(waves, VDD)
    waves = start_waves()
    waves["v(fb)"] = np.where(waves["time"] > 20e-9, 0.0, waves["v(fb)"])
    with pytest.raises(ValueError):
        digital.start_results(waves, VDD)


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

def test_measure_fails_without_a_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n")
    corner = spice.Corner("tt", 1.2, 27, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(spice.SimError):
        digital.measure(corner)
