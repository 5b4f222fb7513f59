# ---------------------------------------------------------------------------
# test_phase_loop.py  phase loop bench measurements
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path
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
# the segments these synthetic cases are sized for, longer than the bench's first try
LENGTHS = pl.Lengths(random=24, gap=16, up=16, dn=16, tail=4)
BBPD_LATENCY = 4.0             # UI, below the synthetic loop's latencies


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

def lowpass(wave, tau):
    keep = np.exp(-DT / tau)
    return lfilter([1 - keep], [1, -keep], wave)


def delayed(wave, delay):
    shift = int(round(delay / DT))
    return np.concatenate((np.zeros(shift), wave[:wave.size - shift]))


def synthetic_run(name, up_step=0.007, dn_step=-0.006, ring_delay=0.5e-9, dn_delay=None,
                  vote_delay=150e-12, swap_votes=False, swap_from=None, mixed=0.0,
                  lag=0.0, fade=0.0, drift=0.0, tail=(0.0, 1e-9), slow=("up", "dn"), guess=None,
                  vr_kick=3e-3, vr_tau=2e-9, vr_offset=0.0, change_kick=0.0, lengths=LENGTHS):
    """Waveforms of one segment run as analyse() reads them, and its expected latency.

    The ring starts at F0 at t = 0 and the data at the placing run's end, as a segment run
    carried back over the placing run's edges. The vote clock is ideal. The four votes of a
    data period are asserted together on the first vote clock edge 1 ns after its last data
    edge. The ring frequency follows the votes of the random and up segments ring_delay later
    and those of the dn segment dn_delay later, for the step segments in `slow` through a
    first-order lag or as a kick that fades with time constant `fade`, with `drift` (a
    fraction) more towards the step in the last quarter of the segment than in the third, and
    with tail = (amplitude, time constant) rising towards the step from the segment's start,
    whatever the step's size. Random periods move it by `mixed` more. vr rises by vr_kick
    with time constant vr_tau while the random votes last and falls back after them, moving
    the frequency by vr_offset at its full kick. Every slice whose vote differs from the
    period before moves it by a quarter of change_kick for that period. The step segments'
    data follows `guess`, by default the ring's own steps.
    """
    odd = [(2 * i + 1) * T0 / 8 + np.arange(7) * T0 for i in range(4)]
    first = pl.first_sample(odd, T0, pl.PLACE_STOP + pl.DATA_GAP)
    steps = (up_step, dn_step) if guess is None else guess
    instants, skews, starts = pl.pattern(first, UI, lengths, steps, pl.RUNS[name])
    t = np.arange(0.0, instants[-1] + 3 * T0, DT)

    # data on the ideal grid, ph(2i+1) samples at (2i+1) T0 / 8 + n T0
    times, levels = pl.data_levels(instants, skews, UI)
    diff = np.full(t.size, 0.1)
    for time, level in zip(times, levels):
        diff += 0.2 * level * ramp(t, time, 80e-12)

    # votes, one row per data period, and the frequency change they ask
    clock_edges = 1.5 * T0 + np.arange(int(t[-1] / T0)) * T0
    vote_clk = VDD * ramp(np.sin(2 * np.pi * (t - 1.5 * T0) / T0), 0.0, 0.2)
    ups = [np.zeros(t.size) for _ in range(4)]
    dns = [np.zeros(t.size) for _ in range(4)]
    voting = [segment for segment in ("random", "up", "dn") if segment in starts]
    parts = {segment: np.zeros(t.size) for segment in voting}
    inside = {segment: np.zeros(t.size) for segment in voting}
    periods = (instants[0] - odd[0][0]) / T0
    assert periods == pytest.approx(round(periods))
    switch, voted = {}, {}
    for group in range(0, len(skews), 4):
        if all(skew is None for skew in skews[group:group + 4]):
            continue
        segment = max((starts[v], v) for v in voting if starts[v] <= group)[1]
        edge = clock_edges[clock_edges >= instants[group + 3] + 1.0e-9][0]
        switch[group] = edge
        pulse = ramp(t, edge + vote_delay, 50e-12) - ramp(t, edge + T0 + vote_delay, 50e-12)
        signs = []
        for slice_index in range(4):
            swapped = swap_votes or (swap_from is not None and segment == "random"
                                     and group >= starts["random"] + swap_from)
            sign = -np.sign(skews[group + slice_index]) * (-1 if swapped else 1)
            (ups if sign > 0 else dns)[slice_index] += pulse
            parts[segment] += (up_step if sign > 0 else dn_step) / 4 * pulse
            signs.append(sign)
        if 1 in signs and -1 in signs:
            parts[segment] += mixed * pulse
        inside[segment] += pulse
        voted[int(np.argmin(np.abs(clock_edges - edge)))] = (segment, signs)

    # kicks of the periods in which votes change, the one after the segment's last vote too
    if change_kick:
        for k in range(min(voted), max(voted) + 2):
            before = voted.get(k - 1, (None, [0] * 4))
            segment, now = voted.get(k, (before[0], [0] * 4))
            changes = sum(a != b for a, b in zip(now, before[1]))
            if changes:
                edge = clock_edges[k]
                pulse = ramp(t, edge + vote_delay, 50e-12) - ramp(t, edge + T0 + vote_delay, 50e-12)
                parts[segment] += change_kick / 4 * changes * pulse

    # vr, kicked while the random votes last
    vr = np.full(t.size, 0.55)
    if "random" in starts:
        last_random = starts["random"] + 4 * (lengths.random - 1)
        active = ((t >= switch[starts["random"]] + vote_delay)
                  & (t < switch[last_random] + T0 + vote_delay)).astype(float)
        vr = vr + vr_kick * lowpass(active, vr_tau)

    # ring frequency from the votes and vr
    for segment in voting:
        if segment not in slow:
            continue
        begin = t[np.argmax(inside[segment] > 0.5)]
        sign = np.sign(up_step if segment == "up" else dn_step)
        if drift:
            # a ramp towards the step over the segment's votes, through nought at the centre
            # of the fitted span, whose halves lie a quarter of the segment apart
            quarter = getattr(lengths, segment) * T0 / 4
            parts[segment] += sign * drift * ((t - begin) / quarter - 3) * inside[segment]
        if tail[0]:
            rise = 1 - np.exp(-np.clip(t - begin, 0.0, None) / tail[1])
            parts[segment] += sign * tail[0] * rise * inside[segment]
        if lag:
            parts[segment] = lowpass(parts[segment], lag)
        if fade:
            parts[segment] = parts[segment] - lowpass(parts[segment], fade)
    delays = {"random": ring_delay, "up": ring_delay,
              "dn": ring_delay if dn_delay is None else dn_delay}
    change = sum(delayed(parts[segment], delays[segment]) for segment in voting)
    if vr_kick and "random" in starts:
        change += vr_offset * (vr - 0.55) / vr_kick
    phase = np.cumsum(F0 * (1 + change)) * DT
    d = {"time": t, "v(vs_p)": 0.85 + diff / 2, "v(vs_n)": 0.85 - diff / 2,
         "v(vote_clk)": vote_clk, pl.VR_SIGNAL: vr}
    for k in range(8):
        d[f"v(o{k})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (phase - k / 8)))
        d[f"v(ph{k})"] = d[f"v(o{k})"]
    for i in range(4):
        d[f"v(up{i})"] = VDD * ups[i]
        d[f"v(dn{i})"] = VDD * dns[i]

    # Every vote of a period acts from its edge, so the hinge sits there. The segment's
    # first edge sample is where the ring's phase reaches its place on the ideal grid.
    expected = {}
    for segment in ("up", "dn"):
        if segment in starts:
            k = starts[segment]
            sample = np.interp(F0 * (first + k * UI), phase, t)
            hinge = switch[k] + vote_delay + delays[segment]
            expected[f"{segment}_latency_ui"] = (hinge - sample) / UI - 1.5
    return (d, instants, skews, starts), expected


def synthetic_loop(**kwargs):
    """The runs of synthetic_run, and the expected latency of each sign."""
    runs, expected = {}, {}
    for name in pl.RUNS:
        runs[name], latencies = synthetic_run(name, **kwargs)
        expected.update(latencies)
    return runs, expected


def vr_wait_periods(kick, tau, vote_delay=150e-12):
    """Periods from the first random vote until the one-period means of vr in the synthetic
    loop come within VR_SETTLED of their settled level."""
    k = 0
    while kick * tau / T0 * np.exp(-(k * T0 - vote_delay) / tau) * (1 - np.exp(-T0 / tau)) \
            > pl.VR_SETTLED:
        k += 1
    return k


# the VCO bench's static steps of four votes at tt and ff_cold (doc/datasheet.rst, Section 8)
STATIC = {"tt": (0.0068, -0.0070), "ff_cold": (0.0083, -0.0084)}


def analysed(loop, lengths=LENGTHS, bbpd_latency=BBPD_LATENCY, static=(0.007, -0.006)):
    return pl.analyse(loop[0], VDD, T0, lengths, bbpd_latency, static)


@pytest.fixture(scope="module")
def loop():
    return synthetic_loop()


# ---------------------------------------------------------------------------
# whole analysis
# ---------------------------------------------------------------------------

def test_analyse_known_loop(loop):
    expected = loop[1]
    result = analysed(loop)
    assert result["f0"] == pytest.approx(F0, rel=2e-6)
    assert result["up_step"] == pytest.approx(0.007, rel=2e-3)
    assert result["dn_step"] == pytest.approx(-0.006, rel=2e-3)
    assert result["vote_step"] == pytest.approx(0.0065, rel=2e-3)
    assert result["common"] == pytest.approx(0.0005, rel=0.01)
    # two up and two dn votes in every random period
    assert result["random_offset"] == pytest.approx((0.007 - 0.006) / 2, rel=0.01)
    assert result["up_latency_ui"] == pytest.approx(expected["up_latency_ui"], abs=0.05)
    assert result["dn_latency_ui"] == pytest.approx(expected["dn_latency_ui"], abs=0.05)
    # the half-difference reaches half its step at the mean of the two, weighted by the steps
    assert result["latency_ui"] == pytest.approx(
        (7 * expected["up_latency_ui"] + 6 * expected["dn_latency_ui"]) / 13, abs=0.05)
    assert result["bbpd_latency_ui"] == BBPD_LATENCY
    for name in ("gap_offset", "gap2_offset", "tail_offset"):
        assert abs(result[name]) < 1e-5
    assert abs(result["up_settle"]) < 0.01 and abs(result["dn_settle"]) < 0.01

    # vr's 3 mV kick settles within 0.5 mV before the ring's own wait of five periods
    assert vr_wait_periods(3e-3, 2e-9) < pl.RANDOM_WAIT_PERIODS
    assert result["random_start_ui"] == pytest.approx(4 * pl.RANDOM_WAIT_PERIODS)
    span = LENGTHS.random * 4 - result["random_start_ui"]
    assert result["random_span_ui"] == pytest.approx(span, abs=0.01)

    # the data of the step segments follows the ring, so the leads hold within a tenth
    # of a UI over all sixteen periods
    assert result["up_periods"] == LENGTHS.up and result["dn_periods"] == LENGTHS.dn
    assert np.ptp(result["up_lead_ui"]) < 0.1 and np.ptp(result["dn_lag_ui"]) < 0.1


def acting_after(latency, **kwargs):
    """A synthetic loop whose up and dn votes both act `latency` UI after their edge samples."""
    expected = synthetic_loop(ring_delay=0.0, **kwargs)[1]
    delays = {name: (latency - expected[f"{name}_latency_ui"]) * UI for name in ("up", "dn")}
    assert min(delays.values()) >= 0
    loop = synthetic_loop(ring_delay=delays["up"], dn_delay=delays["dn"], **kwargs)
    assert loop[1] == {"up_latency_ui": pytest.approx(latency),
                       "dn_latency_ui": pytest.approx(latency)}
    return loop


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
@pytest.mark.parametrize("vote", [0.0008, 0.007])
def test_analyse_takes_the_latency_apart_from_a_common_term(corner, vote):
    # design review R24: -350 ppm common to both signs, votes of +-0.08 % or +-0.7 %
    common = -350e-6
    loop = acting_after(8.0, up_step=vote + common, dn_step=-vote + common)
    result = analysed(loop, static=STATIC[corner])
    for name in ("latency_ui", "up_latency_ui", "dn_latency_ui"):
        assert result[name] == pytest.approx(8.0, abs=0.5)
    assert result["common"] == pytest.approx(common, rel=0.02)
    assert result["vote_step"] == pytest.approx(vote, rel=0.01)


def mean_half_time(lag):
    """Where the one-period mean of a step behind a first-order lag reaches half the step,
    from the step's start."""
    x = np.arange(-T0, 10 * T0, DT)
    step = np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / lag), 0.0)
    width = int(round(T0 / DT))
    mean = np.convolve(step, np.ones(width) / width, mode="same")
    return x[np.argmax(mean >= 0.5)]


@pytest.mark.parametrize("lag", [1e-9, 2e-9])
def test_analyse_takes_the_time_to_half_the_step_of_a_lagging_ring(lag):
    # ln 2 of the lag later for the ring's own frequency, a little more in one-period means
    assert mean_half_time(lag) > np.log(2) * lag
    expected = synthetic_loop(lag=lag)[1]
    result = analysed(synthetic_loop(lag=lag))
    for name in ("up", "dn"):
        assert result[f"{name}_latency_ui"] == pytest.approx(
            expected[f"{name}_latency_ui"] + mean_half_time(lag) / UI, abs=0.05)


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_analyse_takes_a_weak_step_that_drifts_within_its_allowance(corner):
    # design review R32: a 0.05 % step drifting 40 ppm, a 0.7 % step moving 5 % of itself
    weak = analysed(synthetic_loop(up_step=0.0005, dn_step=-0.0005, drift=40e-6),
                    static=STATIC[corner])
    assert weak["up_step"] == pytest.approx(0.0005, rel=0.02)
    assert weak["up_settle"] == pytest.approx(40e-6 / 0.0005, rel=0.05)
    assert weak["dn_settle"] == pytest.approx(40e-6 / 0.0005, rel=0.05)
    strong = analysed(synthetic_loop(up_step=0.007, dn_step=-0.007, drift=0.05 * 0.007),
                      static=STATIC[corner])
    assert strong["up_settle"] == pytest.approx(0.05, rel=0.05)


def test_analyse_holds_a_weak_ring_to_the_floor():
    # static steps of 0.03 % allow 30 ppm, so the 50 ppm floor holds
    static = (0.0003, -0.0003)
    result = analysed(synthetic_loop(up_step=0.0005, dn_step=-0.0005, drift=45e-6), static=static)
    assert result["up_step"] * result["up_settle"] == pytest.approx(45e-6, rel=0.05)
    with pytest.raises(pl.ShortSegment, match=r"up step of \+0.0[45][0-9] % still moves by \+7[0-9] "
                                              r"ppm .* 50 allowed"):
        analysed(synthetic_loop(up_step=0.0005, dn_step=-0.0005, drift=75e-6), static=static)


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_analyse_refuses_a_strong_step_still_moving(corner):
    # a 0.7 % step still moving 20 % of itself, against a tenth of the static step
    with pytest.raises(pl.ShortSegment, match=r"up step .* still moves by \+1[34][0-9][0-9] ppm")\
            as error:
        analysed(synthetic_loop(up_step=0.007, dn_step=-0.007, drift=0.2 * 0.007),
                 static=STATIC[corner])
    assert error.value.needs == {"up": None, "dn": None}


def test_analyse_reads_the_random_offset_after_vr_has_settled():
    # vr's kick slows the ring by 400 ppm, reached with its 2 ns time constant
    result = analysed(synthetic_loop(vr_offset=-4e-4, vr_tau=2e-9))
    assert result["random_offset"] == pytest.approx(0.0005 - 0.0004, abs=3e-6)


def test_analyse_waits_longer_for_a_slower_vr():
    wait = vr_wait_periods(3e-3, 7e-9)
    assert wait > pl.RANDOM_WAIT_PERIODS
    result = analysed(synthetic_loop(vr_tau=7e-9, vr_offset=-4e-4))
    assert result["random_start_ui"] == pytest.approx(4 * wait)
    # within a sixth of the kick's 400 ppm, the share of vr's kick still allowed
    assert result["random_offset"] == pytest.approx(0.0005 - 0.0004, abs=4e-4 / 6)


def test_analyse_asks_for_a_longer_random_segment():
    # five periods of wait leave 7 of 12 periods, and the fit needs 8
    lengths = dataclasses.replace(LENGTHS, random=12)
    with pytest.raises(pl.ShortSegment, match=r"random segment holds 7.0 periods after vr "
                                              r"settled, 8 needed") as error:
        analysed(synthetic_loop(vr_tau=4e-9, lengths=lengths), lengths)
    assert error.value.needs == {"random": pl.RANDOM_WAIT_PERIODS + pl.RANDOM_FIT_PERIODS
                                 + pl.RANDOM_MARGIN_PERIODS}


def test_analyse_asks_for_a_longer_random_segment_while_vr_still_moves():
    lengths = dataclasses.replace(LENGTHS, random=16)
    with pytest.raises(pl.ShortSegment, match="vr still moves") as error:
        analysed(synthetic_loop(vr_tau=12e-9, lengths=lengths), lengths)
    assert error.value.needs == {"random": None}


def test_analyse_asks_for_a_longer_gap_for_a_ring_not_back_at_f0_before_the_up_votes():
    # the random votes' 0.15 % behind a 6 ns lag leave the ring about 140 ppm slow at the end
    # of an 8-period gap
    lengths = dataclasses.replace(LENGTHS, random=16, gap=8)
    kwargs = dict(mixed=-0.002, lag=6e-9, slow=("random",))
    with pytest.raises(pl.ShortSegment, match=r"ring stands -[0-9]+ ppm off f0 .* gap before the "
                                              r"up votes") as error:
        analysed(synthetic_loop(lengths=lengths, **kwargs), lengths)
    assert error.value.needs == {"gap": None}
    lengths = pl.longer(lengths, error.value)
    assert lengths.gap == pl.LONGEST.gap
    result = analysed(synthetic_loop(lengths=lengths, **kwargs), lengths)
    assert result["up_step"] == pytest.approx(0.007, rel=0.01)


def test_analyse_reads_the_recovery_after_a_step_without_asking_for_a_longer_gap():
    # a 4 ns lag leaves the ring about 200 ppm fast at the end of an 8-period gap, which no
    # step follows within its run
    lengths = dataclasses.replace(LENGTHS, gap=8)
    result = analysed(synthetic_loop(lag=4e-9, slow=("up",), lengths=lengths), lengths)
    assert result["up_step"] == pytest.approx(0.007, rel=0.01)
    assert 100e-6 < result["gap2_offset"] < 0.007 / 4
    assert abs(result["gap_offset"]) < 1e-5 and abs(result["tail_offset"]) < 1e-5


def test_analyse_mixed_offset():
    loop = synthetic_loop(mixed=-0.001)
    result = analysed(loop)
    assert result["random_offset"] == pytest.approx(0.0005 - 0.001, rel=0.01)
    assert result["up_step"] == pytest.approx(0.007, rel=2e-3)
    expected = loop[1]
    assert result["latency_ui"] == pytest.approx(
        (7 * expected["up_latency_ui"] + 6 * expected["dn_latency_ui"]) / 13, abs=0.05)


@pytest.mark.parametrize("up, dn", [(0.005, -0.007), (0.007, -0.005)])
def test_analyse_unequal_steps_in_both_orders(up, dn):
    result = analysed(synthetic_loop(up_step=up, dn_step=dn))
    assert result["up_step"] == pytest.approx(up, rel=3e-3)
    assert result["dn_step"] == pytest.approx(dn, rel=3e-3)
    assert result["common"] == pytest.approx((up + dn) / 2, rel=0.02)
    assert result["random_offset"] == pytest.approx((up + dn) / 2, rel=0.02)


@pytest.mark.parametrize("up_delay, dn_delay", [(0.1e-9, 0.8e-9), (0.8e-9, 0.1e-9)])
def test_analyse_reads_each_sign_at_its_own_latency(up_delay, dn_delay):
    loop = synthetic_loop(ring_delay=up_delay, dn_delay=dn_delay)
    expected = loop[1]
    result = analysed(loop)
    assert result["up_latency_ui"] == pytest.approx(expected["up_latency_ui"], abs=0.05)
    assert result["dn_latency_ui"] == pytest.approx(expected["dn_latency_ui"], abs=0.05)
    low, high = sorted(expected.values())
    assert low < result["latency_ui"] < high


def test_analyse_rejects_swapped_votes():
    with pytest.raises(spice.SimError):
        analysed(synthetic_loop(swap_votes=True))


def test_analyse_refuses_random_votes_off_their_data():
    with pytest.raises(spice.SimError, match="random votes differ"):
        analysed(synthetic_loop(swap_from=4 * 8))
    # -0.45 % over 96 UI walks the ring 0.43 UI off data that stays at f0
    with pytest.raises(spice.SimError, match="random edges .* from their samples"):
        analysed(synthetic_loop(mixed=-0.005))


def test_analyse_takes_a_slow_ring_once_it_has_settled():
    result = analysed(synthetic_loop(lag=2e-9))
    assert result["up_step"] == pytest.approx(0.007, rel=0.01)
    assert abs(result["up_settle"]) < 0.02 and abs(result["dn_settle"]) < 0.02
    assert pl.figures(dict(result, runs=2))["pl_up_settle_pct"] == \
        pytest.approx(100 * result["up_settle"])


@pytest.mark.parametrize("slow", [("up",), ("dn",)])
def test_analyse_names_the_one_step_still_moving(slow):
    # a 12 ns lag moves a step by about 9 % of itself over the fitted span's halves, which
    # static steps of 0.4 % do not allow
    with pytest.raises(pl.ShortSegment) as error:
        analysed(synthetic_loop(lag=12e-9, slow=slow), static=(0.004, -0.004))
    assert set(error.value.needs) <= {slow[0], "gap"} and slow[0] in error.value.needs
    other = "dn" if slow == ("up",) else "up"
    assert f"the {slow[0]} step" in str(error.value) and f"the {other} step" not in str(error.value)


def test_analyse_refuses_a_kick_that_fades():
    # design review R19: the frequency jumps by the step and falls back in 8 ns, a
    # transient and no step, which undershoots into the gaps
    for lengths in (LENGTHS, pl.LONGEST):
        with pytest.raises(spice.SimError):
            analysed(synthetic_loop(fade=8e-9, guess=(0.0, 0.0), lengths=lengths), lengths)


def test_analyse_refuses_a_latency_below_the_bbpd():
    loop = synthetic_loop()
    lowest = loop[1]["up_latency_ui"]
    # the bbpd's figure runs from the data sample, half a UI before the edge sample
    with pytest.raises(spice.SimError, match=rf"below the bbpd's own vote latency of "
                                             rf"{lowest + 1.0:.2f} UI less 0.5 UI"):
        analysed(loop, bbpd_latency=lowest + 1.0)
    assert analysed(loop, bbpd_latency=lowest + 0.4)["latency_ui"] > lowest - 0.05


def test_analyse_reports_a_ring_that_moves_the_wrong_way():
    result = analysed(synthetic_loop(up_step=-0.004, dn_step=0.004), static=(-0.004, 0.004))
    assert result["up_step"] == pytest.approx(-0.004, rel=0.01)
    assert result["dn_step"] == pytest.approx(0.004, rel=0.01)


def test_analyse_rejects_a_ring_that_moves_the_wrong_way_against_its_data():
    with pytest.raises(spice.SimError):
        analysed(synthetic_loop(up_step=-0.007, dn_step=0.006, guess=(0.007, -0.006)))


def with_run(loop, name, d):
    runs = dict(loop[0])
    runs[name] = (d,) + tuple(runs[name][1:])
    return runs, loop[1]


@pytest.mark.parametrize("run", list(pl.RUNS))
def test_analyse_rejects_missing_and_garbled_waves(loop, run):
    d = loop[0][run][0]
    for name in ("v(dn2)", pl.VR_SIGNAL):
        partial = {k: v for k, v in d.items() if k != name}
        with pytest.raises(spice.SimError, match=re.escape(name)):
            analysed(with_run(loop, run, partial))
    for name, index in (("v(o3)", 5000), (pl.VR_SIGNAL, 40000)):
        garbled = dict(d)
        garbled[name] = d[name].copy()
        garbled[name][index] = np.nan
        with pytest.raises(ValueError):
            analysed(with_run(loop, run, garbled))
    short = {k: v[: v.size // 2] for k, v in d.items()}
    with pytest.raises(spice.SimError):
        analysed(with_run(loop, run, short))
    runs = {k: v for k, v in loop[0].items() if k != run}
    with pytest.raises(spice.SimError, match=f"no {run} run"):
        analysed((runs, loop[1]))


@pytest.mark.parametrize("latency", [None, float("nan"), -6.5, 0.0, "6.5", True])
def test_analyse_needs_a_bbpd_latency(loop, latency):
    with pytest.raises(spice.SimError, match="bbpd latency"):
        analysed(loop, bbpd_latency=latency)


@pytest.mark.parametrize("static", [None, (0.007,), (np.nan, -0.007), (0.007, -0.7)])
def test_analyse_needs_static_steps(loop, static):
    with pytest.raises((ValueError, TypeError)):
        analysed(loop, static=static)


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


def test_deviation_and_response_of_a_step():
    t_change, step = 20e-9, 0.007
    t, waves = ring(40e-9, lambda t: step * (t >= t_change))
    edges = pl.ring_edges(t, waves, VDD / 2)
    assert pl.ring_period(edges, 5e-9, 19e-9) == pytest.approx(T0, rel=1e-6)
    times, dev = pl.deviation(edges, T0, 3e-9)
    quiet = pl.line_fit(times, dev, 4e-9, 19e-9)
    moving = pl.line_fit(times, dev, 22e-9, 39e-9)
    assert pl.frequency_step(quiet[0], moving[0]) == pytest.approx(step, rel=1e-4)
    offsets, change = pl.response(edges, T0, quiet[0], 12e-9, 36e-9)
    assert np.diff(offsets) == pytest.approx(T0 / 8, rel=0.01)
    assert change[offsets < 7e-9] == pytest.approx(0.0, abs=2e-5)
    assert change[offsets > 9e-9] == pytest.approx(step, rel=3e-3)
    # half the step is reached where it changes, not where it settles or starts
    assert pl.half_time(offsets, change, step) + 12e-9 == pytest.approx(t_change, abs=5e-12)
    assert pl.half_time(offsets, -change, -step) + 12e-9 == pytest.approx(t_change, abs=5e-12)
    assert pl.latency(t_change, t_change - 4 * UI, UI) == pytest.approx(2.5)


def test_response_refuses_edges_out_of_order():
    t, waves = ring(20e-9, lambda t: 0.0 * t)
    edges = pl.ring_edges(t, waves, VDD / 2)
    edges[3] = edges[3][::-1]
    with pytest.raises(spice.SimError):
        pl.response(edges, T0, 0.0, 2e-9, 18e-9)
    with pytest.raises(spice.SimError):
        pl.response(pl.ring_edges(t, waves, VDD / 2), T0, 0.0, 30e-9, 40e-9)


def test_half_time_refuses_what_it_cannot_decide():
    offsets = np.arange(10.0)
    with pytest.raises(spice.SimError, match="never reaches"):
        pl.half_time(offsets, np.zeros(10), 1.0)
    with pytest.raises(spice.SimError, match="before its votes"):
        pl.half_time(offsets, np.ones(10), 1.0)
    with pytest.raises(spice.SimError, match="no settled step"):
        pl.half_time(offsets, np.ones(10), 0.0)
    with pytest.raises(ValueError):
        pl.half_time(offsets, np.full(10, np.nan), 1.0)


@pytest.mark.parametrize("static, allowed", [((0.0068, -0.0070), (680e-6, 700e-6)),
                                             ((0.0083, -0.0084), (830e-6, 840e-6)),
                                             ((0.0003, -0.0004), (50e-6, 50e-6))])
def test_settle_allowance_is_a_tenth_of_the_static_step_or_the_floor(static, allowed):
    assert [pl.settle_allowance(x) for x in static] == pytest.approx(allowed)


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


def random_vr(tau, kick=3e-3, ripple=1e-3, rows=16):
    """Vote clock edges every T0 from 2 ns and vr with ring ripple, kicked from the first edge
    with time constant tau."""
    t = np.arange(0.0, (rows + 4) * T0, DT)
    clock = 2e-9 + np.arange(rows + 1) * T0
    vr = 0.55 + ripple * (np.sin(2 * np.pi * F0 * t) + np.sin(2 * np.pi * 4 * F0 * t))
    vr += kick * (1 - np.exp(-np.clip(t - clock[0], 0.0, None) / tau))
    return t, vr, clock


@pytest.mark.parametrize("tau", [1e-9, 3e-9, 6e-9])
def test_vr_settles_through_the_ring_ripple(tau):
    t, vr, clock = random_vr(tau)
    settled = pl.vr_settled(t, vr, clock, np.arange(16), T0)
    assert settled == clock[vr_wait_periods(3e-3, tau, vote_delay=0.0)]


def test_vr_settled_at_once_for_a_small_kick():
    t, vr, clock = random_vr(2e-9, kick=0.3e-3)
    assert pl.vr_settled(t, vr, clock, np.arange(16), T0) == clock[0]


def test_vr_settled_refuses_what_it_cannot_decide():
    t, vr, clock = random_vr(30e-9)
    assert pl.vr_settled(t, vr, clock, np.arange(16), T0) is None
    with pytest.raises(spice.SimError, match="8 needed"):
        pl.vr_settled(t, vr, clock, np.arange(6), T0)
    with pytest.raises(spice.SimError, match="outside the run"):
        pl.vr_settled(t[t < 20e-9], vr[t < 20e-9], clock, np.arange(16), T0)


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
    lengths = LENGTHS
    skews, starts = pl.pattern_skews(lengths, pl.RUNS["random_up"])
    assert len(skews) == 4 * (lengths.random + 2 * lengths.gap + lengths.up)
    assert starts == {"random": 0, "up": 4 * (lengths.random + lengths.gap)}
    assert skews[starts["up"]] == -pl.LEAD and skews[starts["up"] - 1] is None
    assert skews[starts["up"] + 4 * lengths.up - 1] == -pl.LEAD
    assert skews[starts["up"] + 4 * lengths.up] is None
    assert all(abs(skew) == pl.RANDOM_SKEW for skew in skews[:4 * lengths.random])
    skews, starts = pl.pattern_skews(lengths, pl.RUNS["dn"])
    assert skews[0] == pl.LEAD and skews[4 * lengths.dn - 1] == pl.LEAD
    assert starts == {"dn": 0, "tail": 4 * lengths.dn}
    instants = np.arange(len(skews)) * UI + 1e-9
    times, levels = pl.data_levels(instants, skews, UI)
    assert times.size == 4 * lengths.dn
    assert levels[0] == -1 and levels[-1] == 1
    assert times[0] == pytest.approx(instants[0] + pl.LEAD * UI)
    with pytest.raises(ValueError):
        pl.data_levels(instants[:3], [0.1, None, None], UI)
    with pytest.raises(ValueError):
        pl.data_levels(instants[:2], [0.45, -0.45], UI)


def test_grid_starts_on_ph1():
    odd = [np.array([0.3e-9, 2.3e-9]) + i * UI for i in range(4)]
    assert pl.first_sample(odd, T0, 5.0e-9) == pytest.approx(6.3e-9)
    with pytest.raises(ValueError):
        pl.first_sample(odd[:3], T0, 5e-9)
    instants = pl.boundaries(6.3e-9, UI, [0.0] * 2 + [0.01] * 4 + [0.0] * 4)
    assert np.diff(instants) == pytest.approx([UI] * 2 + [UI / 1.01] * 4 + [UI] * 3)
    assert instants[0] == 6.3e-9
    for rates in ([], [0.0, np.nan], [0.0, -1.0]):
        with pytest.raises(ValueError):
            pl.boundaries(0.0, UI, rates)


def test_figures_scale():
    result = {"latency_ui": 7.5, "bbpd_latency_ui": 6.5, "up_step": 0.007, "dn_step": -0.0069,
              "vote_step": 0.00695, "common": 5e-5, "random_offset": 2e-4, "f0": 500.1e6,
              "up_latency_ui": 7.4, "dn_latency_ui": 7.6, "up_settle": 0.04, "dn_settle": -0.03,
              "random_start_ui": 31.0, "random_span_ui": 65.0, "gap_offset": -3e-5,
              "gap2_offset": 4e-5, "up_periods": 16, "dn_periods": 32, "runs": 2,
              "vote_up": 0.0071, "vote_dn": -0.0068, "vote_change": 3.2e-4}
    assert pl.figures(result) == {"pl_latency_ui": 7.5, "pl_bbpd_latency_ui": 6.5,
                                  "pl_up_step_pct": pytest.approx(0.7),
                                  "pl_dn_step_pct": pytest.approx(-0.69),
                                  "pl_vote_step_pct": pytest.approx(0.695),
                                  "pl_common_pct": pytest.approx(0.005),
                                  "pl_random_offset_ppm": pytest.approx(200.0),
                                  "pl_f0_mhz": pytest.approx(500.1),
                                  "pl_up_latency_ui": 7.4, "pl_dn_latency_ui": 7.6,
                                  "pl_up_settle_pct": pytest.approx(4.0),
                                  "pl_dn_settle_pct": pytest.approx(-3.0),
                                  "pl_random_start_ui": 31.0, "pl_random_span_ui": 65.0,
                                  "pl_gap_offset_ppm": pytest.approx(-30.0),
                                  "pl_gap2_offset_ppm": pytest.approx(40.0),
                                  "pl_up_periods": 16, "pl_dn_periods": 32, "pl_runs": 2,
                                  "pl_vote_up_pct": pytest.approx(0.71),
                                  "pl_vote_dn_pct": pytest.approx(-0.68),
                                  "pl_vote_change_ppm": pytest.approx(320.0)}


# ---------------------------------------------------------------------------
# dn placement, data include and decks
# ---------------------------------------------------------------------------

def test_expected_steps_keep_their_signs():
    assert pl.expected_steps() == (pl.STEP_GUESS, -pl.STEP_GUESS)
    assert pl.expected_steps((0.005, -0.008)) == (0.005, -0.008)
    assert pl.expected_steps((0.008, -0.005)) == (0.008, -0.005)
    assert pl.expected_steps((-0.004, 0.004)) == (-0.004, 0.004)


@pytest.mark.parametrize("steps", [(np.nan, -0.007), (0.007, None), (0.007, -0.7), (0.007,)])
def test_expected_steps_reject_garbled_steps(steps):
    with pytest.raises((ValueError, TypeError)):
        pl.expected_steps(steps)


@pytest.mark.parametrize("up, dn", [(0.005, -0.008), (0.008, -0.005)])
def test_step_data_follows_the_expected_steps(up, dn):
    lengths = LENGTHS
    delay = 4 * pl.STEP_DELAY_PERIODS
    for run, name, step in (("random_up", "up", up), ("dn", "dn", dn)):
        instants, skews, starts = pl.pattern(1e-9, UI, lengths, (up, dn), pl.RUNS[run])
        spacing = np.diff(instants)
        count, k = 4 * getattr(lengths, name), starts[name]
        assert instants[0] == 1e-9
        assert spacing[:k + delay] == pytest.approx(UI)
        assert spacing[k + delay:k + delay + count] == pytest.approx(UI / (1 + step))
        assert spacing[k + delay + count:] == pytest.approx(UI)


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
    assert list(files) == [pl.DATA_FILE, pl.SAVE_FILE, pl.STATE_FILE]
    assert ".ic v(o0)=0" in files[pl.STATE_FILE]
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
    assert saved("phase_loop_place") == ([pl.PLACE_SIGNALS], [pl.PLACE_SIGNALS + ["$state_nodes"]])
    assert saved("phase_loop_votes") == ([pl.LOOP_SIGNALS], [pl.LOOP_SIGNALS])
    text = spice.deck_text("phase_loop_place", {"tstop": "28n", "tstart": "20n"})
    assert "tran 5p $&tstop $&tstart 20p" in text and f".include {pl.SAVE_FILE}" in text
    text = spice.deck_text("phase_loop_votes", {"band": 13, "vctrl": 0.55, "tstop": "98.1n"})
    assert ".param band=13 vctrl=0.55 tstop=98.1n" in text
    assert f".include {pl.DATA_FILE}" in text and f".include {pl.STATE_FILE}" in text
    assert ".ic" not in text
    instance = [line for line in text.splitlines() if line.lower().startswith(pl.VCO_INSTANCE + " ")]
    assert len(instance) == 1 and instance[0].split()[-1] == "vco"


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


@pytest.fixture
def placed(monkeypatch):
    """A bench whose placing run gives the ideal grid and whose segment runs are recorded."""
    odd = [(2 * i + 1) * T0 / 8 + np.arange(7) * T0 for i in range(4)]
    seen = {"runs": []}

    def vote_run(c, name, band, vctrl, placing, times, levels, stop):
        assert placing.at == pl.PLACE_STOP
        seen["runs"].append((name, times))
        return {}

    monkeypatch.setattr(pl, "_corner", lambda corner, workdir=None: SimpleNamespace(vdd=VDD))
    monkeypatch.setattr(pl, "place", lambda c, band, vctrl: pl.Placing(T0, odd, None, {},
                                                                       pl.PLACE_STOP))
    monkeypatch.setattr(pl, "vote_run", vote_run)
    seen["first"] = pl.first_sample(odd, T0, pl.PLACE_STOP + pl.DATA_GAP)
    return seen


def made(placed):
    return {name: times for name, times in placed["runs"]}


@pytest.mark.parametrize("up, dn", [(0.005, -0.008), (0.008, -0.005)])
def test_measure_places_the_step_data_at_the_static_steps(placed, monkeypatch, up, dn):
    def analyse(runs, vdd, period, lengths, bbpd_latency, static, before):
        raise RuntimeError("first round only")

    monkeypatch.setattr(pl, "analyse", analyse)
    with pytest.raises(RuntimeError):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY, step_guess=(up, dn))
    runs = made(placed)
    assert sorted(runs) == ["phase_loop_dn0", "phase_loop_random_up0"]
    for run, name, skew in (("random_up", "up", -pl.LEAD), ("dn", "dn", pl.LEAD)):
        instants, skews, starts = pl.pattern(placed["first"], UI, pl.LENGTHS, (up, dn),
                                             pl.RUNS[run])
        times = runs[f"phase_loop_{run}0"]
        edges = [k for k, value in enumerate(skews) if value is not None]
        k = starts[name]
        assert times[edges.index(k)] == pytest.approx(instants[k] + skew * UI, abs=1e-15)
    assert runs["phase_loop_dn0"][0] == pytest.approx(placed["first"] + pl.LEAD * UI, abs=1e-15)


@pytest.mark.parametrize("scale, periods", [(1, pl.LENGTHS.up), (1 / 8, pl.LONGEST.up)])
def test_measure_sizes_the_step_segments_from_the_static_steps(placed, monkeypatch, scale,
                                                               periods):
    given = []

    def analyse(runs, vdd, period, lengths, bbpd_latency, static, before):
        given.append(lengths)
        raise RuntimeError("first round only")

    monkeypatch.setattr(pl, "analyse", analyse)
    static = tuple(scale * x for x in STATIC["ff_cold"])
    with pytest.raises(RuntimeError):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY, step_guess=static)
    assert given == [dataclasses.replace(pl.LENGTHS, up=periods, dn=periods)]
    assert made(placed)["phase_loop_dn0"].size == 4 * periods


def test_measure_lengthens_a_short_segment_up_to_its_longest(placed, monkeypatch):
    # a third round is allowed here, so that the longest length is reached before the count
    monkeypatch.setattr(pl, "LOOP_RUNS", 3)
    lengths = []

    def analyse(runs, vdd, period, given, bbpd_latency, static, before):
        lengths.append(given)
        raise pl.ShortSegment("the up step of +0.700 % still moves by +230 ppm", {"up": None})

    monkeypatch.setattr(pl, "analyse", analyse)
    with pytest.raises(spice.SimError, match=r"up step .*\+230 ppm.* at its longest, 32 periods"):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY)
    assert lengths == [pl.LENGTHS, dataclasses.replace(pl.LENGTHS, up=pl.LONGEST.up)]
    assert sorted(made(placed)) == ["phase_loop_dn0", "phase_loop_random_up0",
                                    "phase_loop_random_up1"]


def test_measure_stops_after_its_rounds(placed, monkeypatch):
    lengths = []

    def analyse(runs, vdd, period, given, bbpd_latency, static, before):
        lengths.append(given)
        assert sorted(runs) == ["dn", "random_up"]
        raise pl.ShortSegment("the dn step of -0.700 % still moves by -840 ppm", {"dn": 16})

    monkeypatch.setattr(pl, "analyse", analyse)
    with pytest.raises(spice.SimError, match=r"-840 ppm, after 2 rounds of runs"):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY)
    assert lengths == [pl.LENGTHS, dataclasses.replace(pl.LENGTHS, dn=16)]
    assert sorted(made(placed)) == ["phase_loop_dn0", "phase_loop_dn1", "phase_loop_random_up0"]
    assert pl.LOOP_RUNS == 2


def test_measure_lengthens_the_random_segment_as_asked(placed, monkeypatch):
    answers = [pl.ShortSegment("the random segment holds 3.0 periods after vr settled",
                               {"random": 40}), RuntimeError("second round only")]
    given = []

    def analyse(runs, vdd, period, lengths, bbpd_latency, static, before):
        given.append((lengths, static))
        raise answers.pop(0)

    monkeypatch.setattr(pl, "analyse", analyse)
    with pytest.raises(RuntimeError):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY, step_guess=(0.004, -0.005))
    runs = made(placed)
    assert runs["phase_loop_random_up0"].size == 4 * (pl.LENGTHS.random + pl.LENGTHS.up)
    assert runs["phase_loop_random_up1"].size == 4 * (40 + pl.LENGTHS.up)
    assert "phase_loop_dn1" not in runs
    assert given == [(pl.LENGTHS, (0.004, -0.005)),
                     (dataclasses.replace(pl.LENGTHS, random=40), (0.004, -0.005))]


def test_measure_refuses_a_random_segment_past_its_longest(placed, monkeypatch):
    def analyse(runs, vdd, period, lengths, bbpd_latency, static, before):
        raise pl.ShortSegment("the random segment holds 3.0 periods after vr settled",
                              {"random": 70})

    monkeypatch.setattr(pl, "analyse", analyse)
    with pytest.raises(spice.SimError, match="random segment would need 70 periods, 64"):
        pl.measure("tt", 7, 0.6, BBPD_LATENCY)
    assert len(placed["runs"]) == 2


@pytest.mark.parametrize("latency", [None, float("nan"), -1.0])
def test_measure_needs_a_bbpd_latency_before_it_runs(placed, latency):
    with pytest.raises(spice.SimError, match="bbpd latency"):
        pl.measure("tt", 7, 0.6, latency)
    assert placed["runs"] == []


# ---------------------------------------------------------------------------
# vote terms of the model and their replay
# ---------------------------------------------------------------------------

RECORDED = Path(__file__).parent / "cases" / "phase_loop_votes_tt.json"
TERMS = ("vote_up", "vote_dn", "vote_change")


def terms_of(result):
    return tuple(result[name] for name in TERMS)


@pytest.fixture(scope="module")
def kicked():
    return analysed(synthetic_loop(up_step=0.007, dn_step=-0.006, change_kick=4e-4))


@pytest.mark.parametrize("up, dn, kick", [(0.007, -0.006, 4e-4), (0.006, -0.007, -3e-4)])
def test_analyse_fits_known_vote_terms(up, dn, kick):
    result = analysed(synthetic_loop(up_step=up, dn_step=dn, change_kick=kick))
    assert result["vote_up"] == pytest.approx(up, rel=3e-3)
    assert result["vote_dn"] == pytest.approx(dn, rel=3e-3)
    assert result["vote_change"] == pytest.approx(kick, rel=5e-3)

    # about half the slices change their vote in a random period
    share = pl.span_mean(result["vote_sequence"]["acts"],
                         pl.vote_features(result["vote_sequence"]["rows"]),
                         *result["vote_sequence"]["spans"]["random"])[2]
    assert 0.3 < share < 0.7
    assert result["random_offset"] == pytest.approx((up + dn) / 2 + share * kick, abs=5e-6)
    for error in pl.replay_errors(terms_of(result), result["vote_sequence"]).values():
        assert abs(error) < 1e-6


def test_analyse_fits_no_change_term_without_kicks(loop):
    result = analysed(loop)
    assert abs(result["vote_change"]) < 2e-6
    assert (result["vote_up"], result["vote_dn"]) == pytest.approx((0.007, -0.006), rel=3e-3)


def test_replay_catches_a_factor_of_two_and_swapped_signs(kicked):
    up, dn, change = terms_of(kicked)
    sequence = kicked["vote_sequence"]
    for wrong in [(2 * up, dn, change), (up, dn / 2, change), (up, dn, 2 * change),
                  (-up, -dn, change), (dn, up, change), (up, dn, -change)]:
        errors = pl.replay_errors(wrong, sequence)
        assert max(abs(x) for x in errors.values()) > 5, wrong
    errors = pl.replay_errors((2 * up, dn, change), sequence)
    assert errors["up"] == pytest.approx(100.0, rel=1e-6)
    assert errors["dn"] == pytest.approx(0.0, abs=1e-6)


def test_replay_figures_name_each_segment(kicked):
    figures = pl.replay_figures(terms_of(kicked), kicked["vote_sequence"])
    assert sorted(figures) == ["phase_loop_replay_dn_pct", "phase_loop_replay_random_pct",
                               "phase_loop_replay_up_pct"]


def garbled_sequences(sequence):
    def edited(change):
        copy = json.loads(json.dumps(sequence))
        change(copy)
        return copy

    def bad_vote(s):
        s["rows"][3][1] = 2

    def short_row(s):
        s["rows"][3] = [1, 1, 1]

    def falling(s):
        s["acts"][5], s["acts"][6] = s["acts"][6], s["acts"][5]

    def empty_span(s):
        s["spans"]["up"] = [s["spans"]["up"][1], s["spans"]["up"][0]]

    yield "no acts", edited(lambda s: s.pop("acts"))
    yield "no dn change", edited(lambda s: s["measured"].pop("dn"))
    yield "NaN change", edited(lambda s: s["measured"].update(random=math.nan))
    yield "text change", edited(lambda s: s["measured"].update(up="fast"))
    yield "vote of 2", edited(bad_vote)
    yield "three votes", edited(short_row)
    yield "acts out of order", edited(falling)
    yield "one act short", edited(lambda s: s["acts"].pop())
    yield "empty span", edited(empty_span)
    yield "half a span", edited(lambda s: s["spans"]["dn"].pop())


def test_fit_and_replay_refuse_missing_and_garbled_sequences(kicked):
    terms = terms_of(kicked)
    for label, sequence in garbled_sequences(kicked["vote_sequence"]):
        with pytest.raises(spice.SimError):
            pl.fit_vote_terms(sequence)
            pytest.fail(f"fit took {label}")
        with pytest.raises(spice.SimError):
            pl.replay_errors(terms, sequence)
            pytest.fail(f"replay took {label}")
    with pytest.raises(spice.SimError):
        pl.replay_errors(terms, None)


def test_fit_needs_vote_changes_in_the_random_span(kicked):
    sequence = json.loads(json.dumps(kicked["vote_sequence"]))
    start, stop = sequence["spans"]["random"]
    sequence["rows"] = [[1, -1, 1, -1] if any(row) and start - 4 * T0 < act < stop else row
                        for row, act in zip(sequence["rows"], sequence["acts"])]
    with pytest.raises(spice.SimError, match="do not separate"):
        pl.fit_vote_terms(sequence)


def test_recorded_run_replays_within_five_percent():
    case = json.loads(RECORDED.read_text())
    assert case["generated"].startswith("generated file")
    assert case["generated_by"].startswith("python3 benches/blocks/phase_loop.py tt ")
    sequence = case["vote_sequence"]
    terms = pl.fit_vote_terms(sequence)
    assert terms == pytest.approx(case["terms"], rel=1e-9)
    errors = pl.replay_errors(tuple(terms[name] for name in TERMS), sequence)
    assert max(abs(x) for x in errors.values()) < 5
    figures = case["figures"]
    assert errors and figures["pl_vote_up_pct"] == pytest.approx(100 * terms["vote_up"])

    # the measured changes are the bench's own figures
    assert sequence["measured"]["up"] == pytest.approx(figures["pl_up_step_pct"] / 100)
    assert sequence["measured"]["random"] == pytest.approx(figures["pl_random_offset_ppm"] / 1e6)

    # the earlier split of the random offset over every vote misses the held steps
    measured = sequence["measured"]
    extra = measured["random"] - (measured["up"] + measured["dn"]) / 2
    split = pl.replay_errors((measured["up"] + extra, measured["dn"] + extra, 0.0), sequence)
    assert abs(split["up"]) > 1 and abs(split["dn"]) > 1

    # a factor of two on the change term fails the recorded case
    doubled = pl.replay_errors((terms["vote_up"], terms["vote_dn"], 2 * terms["vote_change"]),
                               sequence)
    assert abs(doubled["random"]) > 5


# ---------------------------------------------------------------------------
# placing state and segment runs
# ---------------------------------------------------------------------------

def test_state_text_sets_every_node_or_kicks_the_ring():
    text = pl.state_text({"xvco.vr": 0.2419, "o0": 1.2, "xretime.xf0.m": 0.0})
    assert ".ic v(xvco.vr)=0.2419 v(o0)=1.2 v(xretime.xf0.m)=0" in text
    assert "v(o4)={vdd}" in pl.state_text({}) and "v(o4)={vdd}" in pl.state_text()


def test_state_nodes_cover_every_instance_of_the_deck():
    cells = "\n".join(Path(spice.ROOT / "spice" / f"{b}.sp").read_text()
                      for b in ("vco", "clkbuf", "slicer", "retime", "bbpd", "bias"))
    names = pl.state_nodes(SimpleNamespace(netlist=_write(cells)))
    assert {"o0", "ph7", "vs_p", "up3", "vote_clk", "ib_vco", "vc_mid"} <= set(names)
    assert not {"vdd", "vctrl", "data_p", "ctl_b0", "0"} & set(names)
    for prefix in ["xvco.", "xclk.", "xse3.", "xretime.", "xbbpd.", "xbias."]:
        assert any(n.startswith(prefix) for n in names), prefix
    assert any(n.count(".") >= 2 for n in names if n.startswith("xbbpd."))
    assert len(names) == len(set(names))


def _write(text):
    import tempfile
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def test_vote_run_starts_from_the_state_and_keeps_the_placing_timeline(monkeypatch):
    seen = {}

    def run_deck(c, name, deck, params, files):
        seen.update(params=params, files=files)
        out = {"time": np.array([0.0, 1e-9, 2e-9])}
        out.update({signal: np.zeros(3) for signal in pl.LOOP_SIGNALS})
        return out

    monkeypatch.setattr(spice, "run_deck", run_deck)
    placing = pl.Placing(T0, None, None, {"o0": 0.6}, 28e-9)
    d = pl.vote_run(None, "phase_loop_up0", 7, 0.6, placing, np.array([28.6e-9, 29.1e-9]),
                    np.array([-1, 1]), 60e-9)
    assert d["time"] == pytest.approx([28e-9, 29e-9, 30e-9])
    assert seen["params"]["tstop"] == "3.20000e-08"
    assert ".ic v(o0)=0.6" in seen["files"][pl.STATE_FILE]
    first = float(seen["files"][pl.DATA_FILE].splitlines()[1].split("(")[1].split()[2])
    assert first == pytest.approx(0.6e-9 - pl.DATA_DELAY - pl.DATA_EDGE / 2)


def test_place_takes_the_state_at_the_run_end(monkeypatch):
    t = np.arange(0.0, 8e-9, 1e-12) + pl.PLACE_KEEP
    d = {"time": t}
    for k in range(8):
        d[f"v(o{k})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (F0 * t - k / 8)))
    for k in (1, 3, 5, 7):
        d[f"v(ph{k})"] = d[f"v(o{k})"]
    d["v(xvco.vr)"] = np.linspace(0.2, 0.3, t.size)
    monkeypatch.setattr(pl, "state_nodes", lambda c: ["o0", "xvco.vr"])
    monkeypatch.setattr(pl, "place_run", lambda c, band, vctrl, names: d)
    placing = pl.place(SimpleNamespace(vdd=VDD), 7, 0.6)
    assert placing.period == pytest.approx(T0, rel=1e-6)
    assert placing.at == t[-1]
    assert placing.state == {"o0": pytest.approx(d["v(o0)"][-1]), "xvco.vr": pytest.approx(0.3)}


def test_joined_edges_carry_a_segment_run_back_over_the_placing_run():
    before = [np.array([1.0, 2.0, 3.0]), np.array([1.5, 2.5, 3.5])]
    after = [np.array([3.0, 4.0]), np.array([3.25, 4.25])]
    joined = pl.joined(before, after)
    assert joined[0] == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert joined[1] == pytest.approx([1.5, 2.5, 3.25, 4.25])
    assert pl.joined(None, after) is after


@pytest.mark.parametrize("scale", [1, 1 / 8])
def test_sized_segments_pass_in_one_round(scale):
    # ff_cold's static steps, and an eighth of them, on a ring whose steps also rise by
    # 1900 ppm over 10 ns whatever their size, which moves an 8-period step by about 230 ppm
    static = tuple(scale * x for x in STATIC["ff_cold"])
    lengths = pl.first_lengths(static)
    loop = synthetic_loop(up_step=static[0], dn_step=static[1], tail=(1.9e-3, 10e-9),
                          lengths=lengths)
    result = analysed(loop, lengths, static=static)
    moved = abs(result["up_settle"] * result["up_step"])
    assert moved < pl.settle_allowance(static[0])
    if scale < 1:
        assert lengths.up == lengths.dn == pl.LONGEST.up
        short = dataclasses.replace(lengths, up=pl.LENGTHS.up, dn=pl.LENGTHS.dn)
        with pytest.raises(pl.ShortSegment, match="still moves by"):
            analysed(synthetic_loop(up_step=static[0], dn_step=static[1], tail=(1.9e-3, 10e-9),
                                    lengths=short), short, static=static)
    else:
        assert lengths == pl.LENGTHS
