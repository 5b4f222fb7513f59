# ---------------------------------------------------------------------------
# test_digital.py  tests of the clocked-logic measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches.blocks import digital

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

def test_crossings_of_a_sine():
    t = np.linspace(0.1e-9, 4.1e-9, 4001)
    v = np.sin(2 * np.pi * 500e6 * t)
    assert digital.crossings(t, v, 0.0, "rise")[0] == pytest.approx(2e-9, abs=2e-12)
    assert digital.crossings(t, v, 0.0, "fall")[0] == pytest.approx(1e-9, abs=2e-12)


def test_crossings_reject_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        digital.crossings(t, np.zeros(10), 0.5, "rise")
    with pytest.raises(ValueError):
        digital.crossings(t, np.full(11, np.nan), 0.5, "rise")
    with pytest.raises(ValueError):
        digital.crossings(t, np.zeros(11), 0.5, "up")
    with pytest.raises(ValueError):
        digital.crossings(t[::-1], np.zeros(11), 0.5, "rise")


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


def test_average_power_sign_and_size():
    t = grid(2e-9)
    current = np.full_like(t, -1e-3)
    assert digital.average_power(t, current, VDD, 0.2e-9, 1.8e-9) == pytest.approx(1.2e-3, rel=1e-6)
    assert digital.average_power(t, -current, VDD, 0.2e-9, 1.8e-9) == pytest.approx(-1.2e-3, rel=1e-6)
    with pytest.raises(ValueError):
        digital.average_power(t, current, VDD, 1.8e-9, 0.2e-9)
    with pytest.raises(ValueError):
        digital.average_power(t, current, VDD, 0.2e-9, 3e-9)


def test_edge_charge_of_known_pulses():
    t = grid(8e-9)
    clock = square(t, [1e-9, 3e-9, 5e-9], 1e-9)
    current = np.zeros_like(t)
    for rise in (1e-9, 3e-9, 5e-9):
        current[(t >= rise) & (t < rise + 50e-12)] = -0.2e-3      # 10 fC drawn on each rise
        current[(t >= rise + 1e-9) & (t < rise + 1.05e-9)] = 0.2e-3
    assert digital.edge_charge(t, clock, current, VDD, 0, 8e-9) == pytest.approx(10e-15, rel=0.03)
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
# Stimulus
# ---------------------------------------------------------------------------

def test_data_boundaries_are_early_then_late():
    starts = digital.data_boundaries(6, 3, t0=1e-9)
    nominal = 1e-9 + (np.arange(6) - 0.5) * digital.UI
    assert starts - nominal == pytest.approx([-digital.DATA_SKEW] * 3 + [digital.DATA_SKEW] * 3)


def test_pwl_levels_rejects_crowded_edges():
    text = digital.pwl_levels([1e-9, 2e-9], [1.0, 0.0], 100e-12, 0.0)
    values = [float(x) for x in text.split()]
    assert values[:2] == [0.0, 0.0]
    assert values[-2:] == pytest.approx([2.05e-9, 0.0])
    with pytest.raises(ValueError):
        digital.pwl_levels([1e-9, 1.05e-9], [1.0, 0.0], 100e-12, 0.0)
    with pytest.raises(ValueError):
        digital.pwl_levels([1e-9], [1.0, 0.0], 100e-12, 0.0)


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
    from okapi import spice
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n")
    corner = spice.Corner("tt", 1.2, 27, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(spice.SimError):
        digital.measure(corner)
