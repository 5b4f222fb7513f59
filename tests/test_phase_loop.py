# ---------------------------------------------------------------------------
# test_phase_loop.py  phase loop bench measurements
# ---------------------------------------------------------------------------
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import lfilter

from benches.blocks import phase_loop as pl
from okapi import spice

VDD = 1.2
F0 = 500e6
T0 = 1 / F0
UI = T0 / 4
DT = 1e-12


def ramp(t, centre, width):
    return np.clip((t - centre) / width + 0.5, 0.0, 1.0)


def ring(stop, profile):
    """Eight ring phases whose frequency is F0 * (1 + profile(t))."""
    t = np.arange(0.0, stop, DT)
    phase = np.cumsum(F0 * (1 + profile(t))) * DT
    waves = [VDD / 2 * (1 + np.sin(2 * np.pi * (phase - k / 8))) for k in range(8)]
    return t, waves


# ---------------------------------------------------------------------------
# a behavioural loop: votes from the data skews, ring frequency from the votes
# ---------------------------------------------------------------------------

def synthetic_loop(up_step=0.007, dn_step=-0.006, ring_delay=100e-12, vote_delay=150e-12,
                   swap_votes=False, swap_from=None, mixed=0.0, data_rate=0.0, lag=0.0):
    """Waveforms of the loop run as analyse() reads them, with known latencies.

    The vote clock is ideal. The four votes of a data period are asserted together
    on the first vote clock edge 1 ns after its last data edge, and the ring
    frequency follows the vote levels ring_delay later, through a first-order lag.
    Periods with up and dn votes together move it by `mixed` more.
    """
    t = np.arange(0.0, 112e-9, DT)

    # data on the ideal grid, ph(2i+1) samples at (2i+1) T0 / 8 + n T0
    odd = [(2 * i + 1) * T0 / 8 + np.arange(7) * T0 for i in range(4)]
    first = pl.first_sample(odd, T0, pl.PLACE_STOP + pl.DATA_GAP)
    instants, skews, starts = pl.pattern(first, UI, pl.dn_shift(), data_rate)
    times, levels = pl.data_levels(instants, skews, UI)
    diff = np.full(t.size, 0.1)
    for time, level in zip(times, levels):
        diff += 0.2 * level * ramp(t, time, 80e-12)

    # votes, one row per data period
    clock_edges = 1.5 * T0 + np.arange(int(t[-1] / T0)) * T0
    vote_clk = VDD * ramp(np.sin(2 * np.pi * (t - 1.5 * T0) / T0), 0.0, 0.2)
    ups = [np.zeros(t.size) for _ in range(4)]
    dns = [np.zeros(t.size) for _ in range(4)]
    periods = (instants[0] - odd[0][0]) / T0
    assert periods == pytest.approx(round(periods))
    switch = {}
    for first in range(0, len(skews), 4):
        edge = clock_edges[clock_edges >= instants[first + 3] + 1.0e-9][0]
        switch[first] = edge
        for slice_index in range(4):
            skew = skews[first + slice_index]
            if skew is None:
                continue
            swapped = swap_votes or (swap_from is not None
                                     and first >= starts["random"] + swap_from)
            sign = -np.sign(skew) * (-1 if swapped else 1)
            wave = ups[slice_index] if sign > 0 else dns[slice_index]
            wave += ramp(t, edge + vote_delay, 50e-12) - ramp(t, edge + T0 + vote_delay, 50e-12)

    # ring frequency from the vote levels
    change = sum(up_step / 4 * u + dn_step / 4 * d for u, d in zip(ups, dns))
    change += mixed * np.minimum(sum(ups), sum(dns)) / 2
    if lag:
        keep = np.exp(-DT / lag)
        change = lfilter([1 - keep], [1, -keep], change)
    shift = int(round(ring_delay / DT))
    change = np.concatenate((np.zeros(shift), change[:-shift]))
    phase = np.cumsum(F0 * (1 + change)) * DT
    d = {"time": t, "v(vs_p)": 0.85 + diff / 2, "v(vs_n)": 0.85 - diff / 2,
         "v(vote_clk)": vote_clk}
    for k in range(8):
        d[f"v(o{k})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - k / 8)))
        d[f"v(ph{k})"] = d[f"v(o{k})"]
    for i in range(4):
        d[f"v(up{i})"] = VDD * ups[i]
        d[f"v(dn{i})"] = VDD * dns[i]

    # every vote of a period acts from its edge, so the hinge sits there. The edge
    # samples have moved ahead of the grid by the random votes over 16 periods, and
    # for the dn segment by the up step over its periods too.
    onset = vote_delay + ring_delay
    random_offset = (up_step + dn_step) / 2 + mixed
    ahead = {"up": random_offset * 16 * T0,
             "dn": (random_offset * 16 + up_step * pl.STEP_PERIODS) * T0}
    expected = {}
    for name in ("up", "dn"):
        k = starts[name]
        expected[f"{name}_latency_ui"] = (switch[k] + onset - instants[k] + ahead[name]) / UI - 1.5
    return d, instants, skews, starts, expected


@pytest.fixture(scope="module")
def loop():
    return synthetic_loop()


# ---------------------------------------------------------------------------
# whole analysis
# ---------------------------------------------------------------------------

def test_analyse_known_loop(loop):
    d, instants, skews, starts, expected = loop
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["f0"] == pytest.approx(F0, rel=2e-6)
    assert result["up_step"] == pytest.approx(0.007, rel=2e-3)
    assert result["dn_step"] == pytest.approx(-0.006, rel=2e-3)
    # two up and two dn votes in every random period
    assert result["random_offset"] == pytest.approx((0.007 - 0.006) / 2, rel=0.01)
    assert result["random_votes"] == 64
    assert result["up_latency_ui"] == pytest.approx(expected["up_latency_ui"], abs=0.02)
    assert result["dn_latency_ui"] == pytest.approx(expected["dn_latency_ui"], abs=0.02)
    assert result["latency_ui"] == pytest.approx(
        (expected["up_latency_ui"] + expected["dn_latency_ui"]) / 2, abs=0.02)
    assert abs(result["gap_offset"]) < 1e-5 and abs(result["tail_offset"]) < 1e-5
    assert abs(result["up_settle"]) < 0.01 and abs(result["dn_settle"]) < 0.01
    # the random votes leave the ring 0.05 % x 16 periods ahead, and the dn edges
    # are placed for a ring that follows a 0.7 % step two periods late, where this
    # one follows at once
    assert result["up_lead_ui"][1] == pytest.approx(pl.LEAD - 0.0005 * 16 * 4, abs=0.01)
    assert result["dn_lag_ui"][1] == pytest.approx(
        pl.LEAD + 0.0005 * 16 * 4 + 0.007 * pl.STEP_DELAY_PERIODS * 4, abs=0.01)


def test_analyse_mixed_offset():
    d, instants, skews, starts, expected = synthetic_loop(mixed=-0.001)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["random_offset"] == pytest.approx(0.0005 - 0.001, rel=0.01)
    assert result["up_step"] == pytest.approx(0.007, rel=2e-3)
    assert result["latency_ui"] == pytest.approx(
        (expected["up_latency_ui"] + expected["dn_latency_ui"]) / 2, abs=0.02)


def test_analyse_unequal_steps_in_both_orders():
    d, instants, skews, starts, _ = synthetic_loop(up_step=0.005, dn_step=-0.007)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["up_step"] == pytest.approx(0.005, rel=3e-3)
    assert result["dn_step"] == pytest.approx(-0.007, rel=3e-3)
    assert result["random_offset"] == pytest.approx((0.005 - 0.007) / 2, rel=0.02)


def test_analyse_rejects_swapped_votes():
    d, instants, skews, starts, _ = synthetic_loop(swap_votes=True)
    with pytest.raises(spice.SimError):
        pl.analyse(d, VDD, T0, instants, skews, starts)


def test_analyse_estimates_a_walk_from_the_votes_before_it():
    # every random period holds two up and two dn votes, so the ring runs 0.05 % fast
    d, instants, skews, starts, _ = synthetic_loop(swap_from=4 * 8)
    with pytest.raises(pl.WalkError) as error:
        pl.analyse(d, VDD, T0, instants, skews, starts)
    assert error.value.offset == pytest.approx(0.0005, rel=0.02)
    d, instants, skews, starts, _ = synthetic_loop(swap_from=4 * 2)
    with pytest.raises(spice.SimError) as error:
        pl.analyse(d, VDD, T0, instants, skews, starts)
    assert not isinstance(error.value, pl.WalkError)


def test_analyse_sees_a_slow_ring():
    # a 1 ns lag has died out over the second half of the eight periods, 6 ns has not
    d, instants, skews, starts, _ = synthetic_loop(lag=1e-9)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["up_step"] == pytest.approx(0.007, rel=0.01)
    assert abs(result["up_settle"]) < 0.05
    d, instants, skews, starts, _ = synthetic_loop(lag=6e-9)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["up_settle"] > 0.1
    assert pl.figures(result)["pl_up_settle_pct"] == pytest.approx(100 * result["up_settle"])


def test_analyse_reports_a_ring_that_moves_the_wrong_way():
    d, instants, skews, starts, _ = synthetic_loop(up_step=-0.004, dn_step=0.004)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["up_step"] == pytest.approx(-0.004, rel=0.01)
    assert result["dn_step"] == pytest.approx(0.004, rel=0.01)


def test_analyse_asks_for_data_that_follows_a_walking_ring():
    # -0.35 % over 64 UI moves the ring 0.22 UI against data at f0
    d, instants, skews, starts, _ = synthetic_loop(mixed=-0.004)
    with pytest.raises(pl.WalkError) as error:
        pl.analyse(d, VDD, T0, instants, skews, starts)
    assert error.value.offset == pytest.approx(-0.0035, rel=0.01)
    d, instants, skews, starts, _ = synthetic_loop(mixed=-0.004, data_rate=-0.0035)
    result = pl.analyse(d, VDD, T0, instants, skews, starts)
    assert result["random_offset"] == pytest.approx(-0.0035, rel=0.01)


def test_analyse_rejects_a_ring_that_moves_the_wrong_way():
    d, instants, skews, starts, _ = synthetic_loop(up_step=-0.007, dn_step=0.006)
    with pytest.raises(spice.SimError):
        pl.analyse(d, VDD, T0, instants, skews, starts)


def test_analyse_rejects_missing_and_garbled_waves(loop):
    d, instants, skews, starts, _ = loop
    partial = {k: v for k, v in d.items() if k != "v(dn2)"}
    with pytest.raises(spice.SimError):
        pl.analyse(partial, VDD, T0, instants, skews, starts)
    garbled = dict(d)
    garbled["v(o3)"] = d["v(o3)"].copy()
    garbled["v(o3)"][5000] = np.nan
    with pytest.raises(ValueError):
        pl.analyse(garbled, VDD, T0, instants, skews, starts)
    short = {k: v[: v.size // 2] for k, v in d.items()}
    with pytest.raises(spice.SimError):
        pl.analyse(short, VDD, T0, instants, skews, starts)


# ---------------------------------------------------------------------------
# pieces
# ---------------------------------------------------------------------------

def test_frequency_step_sign_and_size():
    # 0.7 % faster: each edge comes 0.007 s earlier per second
    assert pl.frequency_step(0.0, -0.007) == pytest.approx(0.007, rel=1e-9)
    assert pl.frequency_step(0.0, 0.007) == pytest.approx(-0.007, rel=1e-9)
    # a quiet slope of its own cancels
    assert pl.frequency_step(1e-4, 1 - 1.007 * (1 - 1e-4)) == pytest.approx(0.007, rel=1e-9)
    with pytest.raises(ValueError):
        pl.frequency_step(0.0, 1.0)


def test_deviation_and_hinge_of_a_step():
    t_change, step = 20e-9, 0.007
    t, waves = ring(40e-9, lambda t: step * (t >= t_change))
    edges = pl.ring_edges(t, waves, VDD / 2)
    assert pl.ring_period(edges, 5e-9, 19e-9) == pytest.approx(T0, rel=1e-6)
    times, dev = pl.deviation(edges, T0, 3e-9)
    quiet = pl.line_fit(times, dev, 4e-9, 19e-9)
    moving = pl.line_fit(times, dev, 22e-9, 39e-9)
    assert pl.frequency_step(quiet[0], moving[0]) == pytest.approx(step, rel=1e-4)
    assert pl.crossing_time(quiet, moving) == pytest.approx(t_change, abs=2e-12)
    assert pl.latency(t_change, t_change - 4 * UI, UI) == pytest.approx(2.5)


def test_deviation_rejects_a_skipped_edge():
    t, waves = ring(20e-9, lambda t: 0.0 * t)
    edges = pl.ring_edges(t, waves, VDD / 2)
    edges[2] = np.delete(edges[2], 4)
    with pytest.raises(spice.SimError):
        pl.deviation(edges, T0, 0.0)


def test_ring_edges_reject_bad_waves():
    t, waves = ring(10e-9, lambda t: 0.0 * t)
    with pytest.raises(ValueError):
        pl.ring_edges(t, waves[:7], VDD / 2)
    flat = list(waves)
    flat[5] = np.zeros(t.size)
    with pytest.raises(spice.SimError):
        pl.ring_edges(t, flat, VDD / 2)
    with pytest.raises(ValueError):
        pl.ring_edges(t[:-1], waves, VDD / 2)


def test_line_fit_needs_points():
    times = np.linspace(0, 1e-9, 10)
    with pytest.raises(spice.SimError):
        pl.line_fit(times, times * 0, 0.0, 1e-9)


def test_latency_needs_a_positive_ui():
    with pytest.raises(ValueError):
        pl.latency(1e-9, 0.0, 0.0)


def test_votes_read_every_period():
    t = np.arange(0.0, 10e-9, DT)
    clock = VDD * ramp(np.sin(2 * np.pi * (t - 1e-9) / T0), 0.0, 0.2)
    ups = [np.zeros(t.size) for _ in range(4)]
    dns = [np.zeros(t.size) for _ in range(4)]
    ups[0] += VDD * (ramp(t, 3.2e-9, 5e-11) - ramp(t, 5.2e-9, 5e-11))
    dns[3] += VDD * ramp(t, 5.2e-9, 5e-11)
    edges, table = pl.votes(t, clock, ups, dns, VDD)
    assert edges[0] == pytest.approx(1e-9, abs=1e-12)
    assert table.tolist() == [[0, 0, 0, 0], [1, 0, 0, 0], [0, 0, 0, -1], [0, 0, 0, -1]]
    assert pl.full_run(np.array([[1] * 4, [0] * 4, [1] * 4, [1] * 4]), 1, 1) == (2, 3)
    with pytest.raises(spice.SimError):
        pl.full_run(table, 1, 0)

    both = [u.copy() for u in ups]
    both[3] = dns[3].copy()
    with pytest.raises(spice.SimError):
        pl.votes(t, clock, both, dns, VDD)
    half = [u.copy() for u in ups]
    half[1] += VDD / 2
    with pytest.raises(spice.SimError):
        pl.votes(t, clock, half, dns, VDD)
    with pytest.raises(ValueError):
        pl.votes(t, clock, ups[:3], dns, VDD)


def test_leads_sign():
    samples = np.array([1e-9, 3e-9])
    assert pl.leads([0.85e-9], samples, UI) == pytest.approx([0.3])
    assert pl.leads([3.1e-9], samples, UI) == pytest.approx([-0.2])


def test_random_signs_balanced_and_fixed():
    signs = pl.random_signs(64)
    assert signs.size == 64
    assert np.all(signs.reshape(-1, 2).sum(axis=1) == 0)
    assert 8 < np.count_nonzero(signs[::2] > 0) < 24
    assert np.array_equal(signs, pl.random_signs(64))
    assert not np.array_equal(signs, pl.random_signs(64, seed=1))
    with pytest.raises(ValueError):
        pl.random_signs(63)


def test_pattern_and_levels():
    skews, starts = pl.pattern_skews(0.1)
    assert len(skews) == 4 * (pl.RANDOM_PERIODS + 2 * pl.GAP_PERIODS + 2 * pl.STEP_PERIODS
                              + pl.TAIL_PERIODS)
    assert starts["random"] == 0
    assert skews[starts["up"]] == -pl.LEAD
    assert skews[starts["dn"]] == pytest.approx(pl.LEAD - 0.1)
    assert skews[starts["up"] - 1] is None
    assert skews[starts["tail"]] is None
    instants = np.arange(len(skews)) * UI + 1e-9
    times, levels = pl.data_levels(instants, skews, UI)
    assert times.size == 4 * (pl.RANDOM_PERIODS + 2 * pl.STEP_PERIODS)
    assert levels[0] == -1 and levels[-1] == 1
    assert times[4 * pl.RANDOM_PERIODS] == pytest.approx(instants[starts["up"]] - pl.LEAD * UI)
    with pytest.raises(ValueError):
        pl.data_levels(instants[:3], [0.1, None, None], UI)
    with pytest.raises(ValueError):
        pl.data_levels(instants[:2], [0.45, -0.45], UI)


def test_grid_starts_on_ph1():
    odd = [np.array([0.3e-9, 2.3e-9]) + i * UI for i in range(4)]
    assert pl.first_sample(odd, T0, 5.0e-9) == pytest.approx(6.3e-9)
    with pytest.raises(ValueError):
        pl.first_sample(odd[:3], T0, 5e-9)
    instants = pl.boundaries(6.3e-9, UI, 10, (2, 4, UI * 0.99))
    assert np.diff(instants) == pytest.approx([UI] * 2 + [UI * 0.99] * 4 + [UI] * 3)
    assert instants[0] == 6.3e-9
    with pytest.raises(ValueError):
        pl.boundaries(0.0, UI, 4, (2, 3, UI))


def test_figures_scale():
    result = {"latency_ui": 7.5, "up_step": 0.007, "dn_step": -0.0069,
              "random_offset": 2e-4, "f0": 500.1e6, "up_settle": 0.12, "dn_settle": -0.03}
    assert pl.figures(result) == {"pl_latency_ui": 7.5, "pl_up_step_pct": pytest.approx(0.7),
                                  "pl_dn_step_pct": pytest.approx(-0.69),
                                  "pl_random_offset_ppm": pytest.approx(200.0),
                                  "pl_f0_mhz": pytest.approx(500.1),
                                  "pl_up_settle_pct": pytest.approx(12.0),
                                  "pl_dn_settle_pct": pytest.approx(-3.0)}


def test_up_start_lead_is_the_planned_lead():
    # the random votes move the ring 0.05 % fast over 16 periods before the up segment
    d, instants, skews, starts, _ = synthetic_loop()
    expected = pl.LEAD - 0.0005 * 16 * 4
    assert pl.up_start_lead(d, VDD, T0 / 4, skews, starts) == pytest.approx(expected, abs=0.005)


def test_up_start_lead_follows_a_late_ring():
    d, instants, skews, starts, _ = synthetic_loop()
    for k in (1, 3, 5, 7):
        d[f"v(ph{k})"] = np.interp(d["time"] - 0.1 * T0 / 4, d["time"], d[f"v(ph{k})"])
    expected = pl.LEAD - 0.0005 * 16 * 4 + 0.1
    assert pl.up_start_lead(d, VDD, T0 / 4, skews, starts) == pytest.approx(expected, abs=0.005)


def test_up_start_lead_needs_every_data_edge():
    d, instants, skews, starts, _ = synthetic_loop()
    skews = list(skews) + [0.0]
    with pytest.raises(spice.SimError):
        pl.up_start_lead(d, VDD, T0 / 4, skews, starts)


# ---------------------------------------------------------------------------
# dn placement, data include and decks
# ---------------------------------------------------------------------------

def test_dn_shift_from_the_static_steps():
    periods = pl.STEP_PERIODS - pl.STEP_DELAY_PERIODS
    assert pl.dn_shift() == pytest.approx(0.007 * periods * 4)
    assert pl.dn_shift((0.0046, -0.0047)) == pytest.approx(0.0046 * periods * 4)
    # the up step moves the ring ahead of the dn segment, so the order matters
    assert pl.dn_shift((0.005, -0.008)) == pytest.approx(0.005 * periods * 4)
    assert pl.dn_shift((0.008, -0.005)) == pytest.approx(0.008 * periods * 4)
    # a ring that runs slow on up votes is placed behind
    assert pl.dn_shift((-0.004, 0.004)) == pytest.approx(-0.004 * periods * 4)


@pytest.mark.parametrize("steps", [(np.nan, -0.007), (0.007, None), (0.007, -0.7), (0.007,)])
def test_dn_shift_rejects_garbled_steps(steps):
    with pytest.raises((ValueError, TypeError)):
        pl.dn_shift(steps)


def test_pattern_moves_the_later_segments():
    instants, skews, starts = pl.pattern(1e-9, UI, 0.1)
    moved, _, _ = pl.pattern(1e-9, UI, 0.1, shift=0.05)
    after = starts["random"] + 4 * pl.RANDOM_PERIODS
    assert np.array_equal(moved[:after], instants[:after])
    assert moved[after:] - instants[after:] == pytest.approx(0.05 * UI)
    assert skews[starts["dn"]] == pytest.approx(pl.LEAD - 0.1)
    slow, _, _ = pl.pattern(1e-9, UI, 0.1, walk=0.01)
    assert slow[1] - slow[0] == pytest.approx(UI / 1.01)


def test_data_file_holds_both_sides():
    times, levels = np.array([20e-9, 21e-9]), np.array([-1, 1])
    text = pl.data_file(times, levels)
    lines = text.splitlines()
    assert lines[0].startswith("*") and len(lines) == 3
    assert lines[1].startswith("Vdata_p data_p 0 PWL(")
    assert lines[2].startswith("Vdata_n data_n 0 PWL(")
    values = [float(v) for v in lines[1][lines[1].index("(") + 1:-1].split()]
    assert values[:2] == [0.0, pytest.approx(0.9)]
    assert values[-1] == pytest.approx(0.9) and min(values[1::2]) == pytest.approx(0.8)
    centre = 20e-9 - pl.DATA_DELAY
    assert values[2] == pytest.approx(centre - pl.DATA_EDGE / 2)
    assert values[4] == pytest.approx(centre + pl.DATA_EDGE / 2)


def test_hand_files_fit_the_default_run():
    files = pl.hand_files()
    assert list(files) == [pl.DATA_FILE]
    stop = spice.deck_text("phase_loop_votes").split("tstop=")[1].split()[0]
    points = files[pl.DATA_FILE].splitlines()[1].split("(")[1][:-1].split()
    last = max(float(v) for v in points[::2])
    assert last < float(stop.rstrip("n")) * 1e-9


def saved(name):
    text = spice.deck_text(name).replace("\n+", " ")
    save = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata")]
    return save, written


def test_decks_save_what_the_analysis_reads():
    assert saved("phase_loop_place") == ([pl.PLACE_SIGNALS], [pl.PLACE_SIGNALS])
    assert saved("phase_loop_votes") == ([pl.LOOP_SIGNALS], [pl.LOOP_SIGNALS])
    text = spice.deck_text("phase_loop_votes", {"band": 13, "vctrl": 0.55, "tstop": "98.1n"})
    assert ".param band=13 vctrl=0.55 tstop=98.1n" in text
    assert f".include {pl.DATA_FILE}" in text


def test_band_bits_of_the_deck(tmp_path):
    lines = [line for line in spice.deck_text("phase_loop_votes").splitlines()
             if line.startswith((".param b0", ".param b2"))]
    assert len(lines) == 2
    for band in (0, 5, 7, 10, 13):
        deck = ["* band bits", f".param band={band}"] + lines + [
            "V1 code 0 {b0+2*b1+4*b2+8*b3}", "R1 code 0 1k",
            ".control", "op", "print v(code)", "quit", ".endc", ".end"]
        (tmp_path / "bits.sp").write_text("\n".join(deck) + "\n")
        out = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True,
                             text=True, timeout=60)
        value = [line for line in out.stdout.splitlines() if line.startswith("v(code)")]
        assert value and float(value[0].split("=")[1]) == band


def test_measure_places_dn_from_the_static_up_step(monkeypatch):
    odd = [(2 * i + 1) * T0 / 8 + np.arange(7) * T0 for i in range(4)]
    seen = {}

    def vote_run(c, name, band, vctrl, times, levels, stop):
        seen.update(name=name, times=times)
        raise RuntimeError("first vote run only")

    monkeypatch.setattr(pl, "_corner", lambda corner, workdir=None: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(pl, "place", lambda c, band, vctrl: (T0, odd))
    monkeypatch.setattr(pl, "vote_run", vote_run)
    for up, dn in ((0.005, -0.008), (0.008, -0.005)):
        with pytest.raises(RuntimeError):
            pl.measure("tt", 7, 0.6, step_guess=(up, dn))
        first = pl.first_sample(odd, T0, pl.PLACE_STOP + pl.DATA_GAP)
        dn_start = first + 4 * (pl.RANDOM_PERIODS + 2 * pl.GAP_PERIODS + pl.STEP_PERIODS) * UI
        dn_edge = seen["times"][4 * (pl.RANDOM_PERIODS + pl.STEP_PERIODS)]
        shift = up * (pl.STEP_PERIODS - pl.STEP_DELAY_PERIODS) * 4
        assert seen["name"] == "phase_loop_votes0"
        assert dn_edge == pytest.approx(dn_start + (pl.LEAD - shift) * UI, abs=1e-15)
