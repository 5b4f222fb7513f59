# ---------------------------------------------------------------------------
# test_model.py  link model equations against known answers
# ---------------------------------------------------------------------------
import dataclasses
import json
import math

import numpy as np
import pytest

from model import compare, waveform
from model.data import DataSource
from model.link import Controls, Link, replay
from model.params import Params, ParamsError
from okapi import lane, measure, prbs
from tests.test_model_support import synthetic_params, two_tap_step

UI = 500e-12
RUN = Controls(en=True, div_rst=False, band=6, fa_sel=False, vc_hold=False)


def mispredictions(words):
    bits = [(w >> k) & 1 for w in words for k in range(16)]
    return sum(bits[n] != bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def clock_pattern_wave(params, start_phase):
    """Alternating bits, so that every slice votes, with ph0 sampling start_phase from the centre."""
    bits = [1, 0] * 64
    values = waveform.periodic(params, bits, [0, 1] * 64, UI)
    centre, _ = waveform.eye_centre(values, waveform.PER_UI, UI, bits)
    origin = params.phase_delays[0] - (centre + start_phase) * UI
    origin -= len(bits) * UI * math.ceil((origin + 2 * UI) / (len(bits) * UI))
    return waveform.Waveform(values, waveform.PER_UI, UI, origin, centre)


def open_loop(params, start_phase, steps):
    link = Link(params, clock_pattern_wave(params, start_phase))
    link.preset(6, 0.6)
    return [link.step(RUN) for _ in range(steps)]


# ---------------------------------------------------------------------------
# Phase loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, step_name", [(0.4, "up_step"), (-0.4, "dn_step")])
def test_fixed_votes_move_the_phase_by_the_step_times_the_count(start, step_name):
    # no integral path, so only the proportional step acts; the random-vote offset is
    # the steps' own mean, so no switching term is left
    params = synthetic_params(up_step=0.0071, dn_step=-0.0043, random_offset=0.0014,
                              pump_vote_up=0.0, pump_vote_dn=0.0)
    words = open_loop(params, start, 3)
    step = getattr(params, step_name)
    moved = words[2].phase_ui - words[1].phase_ui
    # every slice votes through the second step, so the ring runs (1 + step) fast or slow for 16 UI
    expected = -16 * step / (1 + step)
    assert moved == pytest.approx(expected, rel=1e-6)
    assert abs(moved) > 0.05


def test_random_vote_offset_beyond_the_steps_acts_with_every_vote():
    params = synthetic_params(up_step=0.0071, dn_step=-0.0071, random_offset=-0.001,
                              pump_vote_up=0.0, pump_vote_dn=0.0)
    words = open_loop(params, 0.4, 3)
    moved = words[2].phase_ui - words[1].phase_ui
    assert moved == pytest.approx(-16 * 0.0061 / 1.0061, rel=1e-6)


FITTED = dict(vote_up=0.0068, vote_dn=-0.0075, vote_change=0.0024)


@pytest.mark.parametrize("start, term", [(0.4, "vote_up"), (-0.4, "vote_dn")])
def test_held_votes_move_the_phase_by_the_fitted_term(start, term):
    # the fitted terms replace the steps and the random offset's split, and a held vote
    # changes nothing after its first period
    params = synthetic_params(up_step=0.0071, dn_step=-0.0043, random_offset=0.0014,
                              pump_vote_up=0.0, pump_vote_dn=0.0, **FITTED)
    words = open_loop(params, start, 3)
    step = FITTED[term]
    assert words[2].phase_ui - words[1].phase_ui == pytest.approx(-16 * step / (1 + step),
                                                                  rel=1e-6)


def pattern_wave(params, bits, start_phase):
    """A periodic pattern, with ph0 sampling start_phase from its eye centre."""
    values = waveform.periodic(params, bits, [0, 1] * (len(bits) // 2), UI)
    centre, _ = waveform.eye_centre(values, waveform.PER_UI, UI, bits)
    origin = params.phase_delays[0] - (centre + start_phase) * UI
    origin -= len(bits) * UI * math.ceil((origin + 2 * UI) / (len(bits) * UI))
    return waveform.Waveform(values, waveform.PER_UI, UI, origin, centre)


@pytest.mark.parametrize("change", [0.0024, -0.0016])
def test_every_slice_that_changes_its_vote_moves_the_ring_by_the_change_term(change):
    # 1010 0000: each slice votes up in one ring cycle and not in the next, so all four
    # change every cycle, and a cycle moves the ring by half the up term plus the change term
    terms = dict(FITTED, vote_change=change)
    params = synthetic_params(pump_vote_up=0.0, pump_vote_dn=0.0, **terms)
    still = synthetic_params(pump_vote_up=0.0, pump_vote_dn=0.0, **dict(terms, vote_change=0.0))
    bits = [1, 0, 1, 0, 0, 0, 0, 0] * 16
    moved = {}
    for name, p in (("change", params), ("still", still)):
        link = Link(p, pattern_wave(p, bits, 0.3))
        link.preset(6, 0.6)
        words = [link.step(RUN) for _ in range(3)]
        moved[name] = words[2].phase_ui - words[1].phase_ui
    assert moved["still"] == pytest.approx(-16 * 0.5 * 0.0068, rel=0.01)
    assert moved["change"] - moved["still"] == pytest.approx(-16 * change, rel=0.02)


def test_replay_means_of_known_rows():
    rows = [[0, 0, 0, 0], [1, -1, 1, -1], [1, -1, -1, 1], [1, 1, 1, 1], [1, 1, 1, 1]]
    acts = [0.0, 1.0, 2.0, 3.0, 4.0]
    terms = (0.007, -0.006, 0.0004)
    means = replay(terms, rows, acts, {"first": (1.0, 2.0), "second": (2.0, 3.0),
                                       "held": (4.0, 6.0), "both": (1.0, 3.0)})
    assert means["first"] == pytest.approx(0.0005 + 0.0004)
    assert means["second"] == pytest.approx(0.0005 + 0.0002)
    assert means["held"] == pytest.approx(0.007)
    # a line fitted to the phase weighs the span's middle, and the two halves alike here
    assert means["both"] == pytest.approx(0.0005 + 0.0003)
    assert replay(synthetic_params(**FITTED), rows, acts, {"held": (4.0, 5.0)})["held"] \
        == pytest.approx(0.0068)


def test_replay_weighs_a_span_as_a_line_fitted_to_the_phase():
    # a change at the span's first quarter: 3 u^2 - 2 u^3 of the weight lies before it
    means = replay((0.008, -0.008, 0.0), [[1] * 4, [-1] * 4], [0.0, 1.0], {"span": (0.0, 4.0)})
    before = 3 * 0.25 ** 2 - 2 * 0.25 ** 3
    assert means["span"] == pytest.approx(0.008 * before - 0.008 * (1 - before))


@pytest.mark.parametrize("terms, rows, acts, spans", [
    ((0.007, -0.006), [[1] * 4], [0.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, math.nan), [[1] * 4], [0.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [[1] * 4, [2, 0, 0, 0]], [0.0, 1.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [[1] * 3], [0.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [[1] * 4, [1] * 4], [1.0, 0.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [[1] * 4, [1] * 4], [0.0], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [], [], {"s": (0.0, 1.0)}),
    ((0.007, -0.006, 0.0), [[1] * 4], [0.0], {"s": (1.0, 1.0)}),
])
def test_replay_refuses_garbled_input(terms, rows, acts, spans):
    with pytest.raises(ValueError):
        replay(terms, rows, acts, spans)


def test_votes_pull_toward_the_eye_centre_from_both_sides():
    params = synthetic_params()
    late = open_loop(params, 0.4, 20)[-1].phase_ui
    early = open_loop(params, -0.4, 20)[-1].phase_ui
    assert abs(late) < 0.1 and abs(early) < 0.1


def locked_run(params, data, steps, acquire=700):
    link = Link(params, data)
    controls = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=False)
    for _ in range(acquire):
        link.step(controls)
    controls.fa_sel = False
    return link, [link.step(controls) for _ in range(steps)]


def test_swapped_vote_sign_makes_the_phase_run_away():
    good = synthetic_params()
    swapped = synthetic_params(up_step=-good.up_step, dn_step=-good.dn_step)
    _, words = locked_run(good, DataSource(start_ui=0.1), 400)
    assert max(abs(w.phase_ui) for w in words) < 0.15
    assert mispredictions([w.bits for w in words[4:]]) == 0
    _, words = locked_run(swapped, DataSource(start_ui=0.1), 400)
    assert max(w.phase_ui for w in words) - min(w.phase_ui for w in words) > 0.8
    assert mispredictions([w.bits for w in words[4:]]) > 10


def test_dead_phase_loop_does_not_follow_data_at_1000_ppm():
    data = DataSource(ppm=1000.0, start_ui=0.0)
    live = synthetic_params()
    dead = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0)

    _, words = locked_run(live, data, 2000)
    assert mispredictions([w.bits for w in words]) == 0
    assert max(abs(w.phase_ui) for w in words) < 0.15

    # 32000 UI at 1000 ppm slip about 32 UI past a ring held at the reference
    _, words = locked_run(dead, data, 2000)
    assert mispredictions([w.bits for w in words]) > 100
    assert np.mean([w.period for w in words]) == pytest.approx(8e-9, rel=1e-4)


def test_integral_path_carries_a_frequency_offset():
    params = synthetic_params()
    link, words = locked_run(params, DataSource(ppm=1000.0), 3000)
    # the ring's mean over the last steps follows the data, 500.5 MHz
    f = 4 * 1000 / sum(w.period for w in words[-1000:])
    assert f == pytest.approx(500.5e6, rel=5e-5)
    assert link.v1 == pytest.approx(params.vctrl_for(6, 500.5e6), abs=3e-3)


# ---------------------------------------------------------------------------
# Spread-spectrum data
# ---------------------------------------------------------------------------

SSC_PPM, SSC_HZ = 5000.0, 33e3


def test_down_spread_holds_back_its_triangle_in_ui():
    wave = DataSource(ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ).waveform(synthetic_params())
    period = 1 / SSC_HZ
    full = SSC_PPM * 1e-6 * period / UI

    # a whole period averages half the depth, a quarter from the top a sixteenth of it
    assert wave.spread_ui(period) == pytest.approx(-full / 2, rel=1e-9)
    assert wave.spread_ui(period / 4) == pytest.approx(-full / 16, rel=1e-9)
    assert wave.spread_ui(3 * period / 4) == pytest.approx(-full * 7 / 16, rel=1e-9)
    assert wave.spread_ui(0.0) == 0.0

    # the bit rate is the reference's at the top and 5000 ppm below it at the trough
    def rate(t, dt=1e-9):
        return (wave.spread_ui(t + dt) - wave.spread_ui(t - dt)) * UI / (2 * dt)
    assert rate(period) == pytest.approx(0.0, abs=1e-6)
    assert rate(period / 2) == pytest.approx(-SSC_PPM * 1e-6, rel=1e-3)
    assert rate(period / 4) == pytest.approx(-SSC_PPM * 1e-6 / 2, rel=1e-3)


def test_spread_phase_moves_the_start_of_the_triangle():
    params = synthetic_params()
    trough = DataSource(ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ, ssc_phase=0.5).waveform(params)
    top = DataSource(ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ).waveform(params)
    t = 0.1e-6
    assert trough.spread_ui(t) == pytest.approx(-SSC_PPM * 1e-6 * t / UI, rel=1e-2)
    assert top.spread_ui(t) == pytest.approx(-SSC_PPM * 1e-6 * SSC_HZ * t * t / UI, rel=1e-6)


def test_ring_held_still_sees_the_spread_as_a_late_walk_of_the_data():
    params = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0)
    spread = DataSource(ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ, start_ui=-0.2)

    def phases(data):
        link = Link(params, data)
        link.preset(6, 0.6)
        return [link.step(RUN) for _ in range(60)]
    plain = phases(DataSource(start_ui=-0.2))
    spread_words = phases(spread)
    wave = spread.waveform(params)

    def moved(before, after):
        return (after.phase_ui - before.phase_ui + 0.5) % 1.0 - 0.5
    for before, after in zip(plain[10::10], spread_words[10::10]):
        assert moved(before, after) == pytest.approx(wave.spread_ui(after.time), abs=2e-3)
    assert moved(plain[-1], spread_words[-1]) < -0.05


def test_phase_loop_follows_the_spread_through_its_trough():
    params = synthetic_params()
    link, words = locked_run(params, DataSource(ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ, start_ui=0.3),
                             1400)
    assert mispredictions([w.bits for w in words[100:]]) == 0
    assert max(abs(w.phase_ui) for w in words[100:]) < 0.15

    # 1.6 us about the trough at 15.15 us average 4868 ppm below the reference
    times = [w.time for w in words]
    middle = min(range(len(words)), key=lambda k: abs(times[k] - 0.5 / SSC_HZ))
    span = words[middle - 100:middle + 100]
    f = 4 * len(span) / sum(w.period for w in span)
    assert f / 500e6 - 1 == pytest.approx(-4868e-6, abs=150e-6)


def test_data_source_refuses_a_garbled_spread():
    with pytest.raises(ValueError):
        DataSource(ssc_ppm=5000.0)
    with pytest.raises(ValueError):
        DataSource(ssc_ppm=-5000.0, ssc_hz=SSC_HZ)
    with pytest.raises(ValueError):
        DataSource(ssc_ppm=5000.0, ssc_hz=SSC_HZ, ssc_phase=1.0)
    with pytest.raises(ValueError):
        DataSource(ssc_ppm=5000.0, ssc_hz=SSC_HZ, corrupt=[(1e-6, 2e-6)])


# ---------------------------------------------------------------------------
# Acquisition loop, enables and temperature
# ---------------------------------------------------------------------------

def test_pfd_loop_settles_to_the_reference():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, DataSource())
    link.preset(6, 0.45)
    controls = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=False)
    assert link.frequency(0.45) == pytest.approx(462.5e6)
    words = [link.step(controls) for _ in range(1250)]
    assert np.mean([w.period for w in words[-100:]]) == pytest.approx(8e-9, rel=1e-5)
    assert words[-1].vctrl == pytest.approx(0.6, abs=5e-3)


def test_pfd_loop_settles_from_above():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, DataSource())
    link.preset(6, 0.8)
    controls = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=False)
    assert link.frequency(0.8) == pytest.approx(550e6)
    words = [link.step(controls) for _ in range(1250)]
    assert np.mean([w.period for w in words[-100:]]) == pytest.approx(8e-9, rel=1e-5)


def test_hold_pins_vctrl_and_temperature_moves_the_ring():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, DataSource())
    hold = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=True)
    for _ in range(10):
        word = link.step(hold)
    assert word.vctrl == params.vc_mid
    assert word.f_vco == pytest.approx(500e6)
    link.temperature = "hot"
    assert link.step(hold).f_vco == pytest.approx(510e6)
    link.temperature = "cold"
    assert link.step(hold).f_vco == pytest.approx(490e6)
    with pytest.raises(ValueError):
        link.temperature = "warm"


def test_ring_stops_with_en_and_starts_after_its_delay():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, DataSource())
    off = Controls(en=False, div_rst=True, band=6, fa_sel=True, vc_hold=True)
    word = link.step(off)
    assert word.period is None and word.f_vco == 0.0 and word.time == pytest.approx(8e-9)
    on = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=True)
    periods = [link.step(on).period for _ in range(8)]
    # 28 ns of start-up: three and a half reference periods without rx_clk
    assert periods[:3] == [None, None, None]
    assert periods[4] == pytest.approx(8e-9, rel=1e-3)


def test_divider_reset_holds_rx_clk():
    link = Link(synthetic_params(), DataSource())
    held = Controls(en=True, div_rst=True, band=6, fa_sel=True, vc_hold=True)
    for _ in range(10):
        word = link.step(held)
    assert word.period is None and word.f_vco > 0
    assert word.time == pytest.approx(80e-9)


def test_band_sets_the_ring_frequency():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, DataSource())
    for band in (5, 7):
        controls = Controls(en=True, div_rst=False, band=band, fa_sel=True, vc_hold=True)
        for _ in range(6):
            word = link.step(controls)
        assert word.f_vco == pytest.approx(500e6 * 1.055 ** (band - 6))
        assert word.period == pytest.approx(8e-9 / 1.055 ** (band - 6))


def test_controls_are_checked():
    link = Link(synthetic_params(), DataSource())
    with pytest.raises(ValueError):
        link.step(Controls(band=16))
    with pytest.raises(ValueError):
        link.step({"en": True, "band": 3})


# ---------------------------------------------------------------------------
# Data and slicer input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("main, post", [(0.6, 0.2), (0.6, 0.1), (0.5, -0.15)])
def test_eye_of_a_two_tap_response(main, post):
    step = two_tap_step(main=main, post=post)
    params = synthetic_params(victim_step=list(step), level_low=-step[-1] / 2,
                              level_high=step[-1] / 2)
    bits = prbs.prbs7(127, 0x5A)
    values = waveform.periodic(params, bits, prbs.prbs7(127, 0x13), UI)
    _, eye = waveform.eye_centre(values, waveform.PER_UI, UI, bits)
    assert eye.height == pytest.approx(main - abs(post), abs=2e-3)
    assert eye.width == pytest.approx(1.0, abs=0.05)


def test_eye_centre_follows_the_front_end_delay():
    early = synthetic_params(victim_step=list(two_tap_step(delay=0.6e-9)))
    late = synthetic_params(victim_step=list(two_tap_step(delay=0.85e-9)))
    bits = prbs.prbs7(127, 0x5A)
    centres = []
    for params in (early, late):
        values = waveform.periodic(params, bits, bits, UI)
        centres.append(waveform.eye_centre(values, waveform.PER_UI, UI, bits)[0])
    assert centres[1] - centres[0] == pytest.approx(0.5, abs=0.02)


def test_start_phase_places_the_sampling_instant():
    params = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0)
    for start in (-0.3, 0.2):
        link = Link(params, DataSource(start_ui=start))
        # the ring where the PLL leaves it: ph0 at the pins divider_delay before a reference edge
        link.preset(6, 0.6, time=8e-9 + params.refbuf_delay - params.divider_delay
                    - params.clkbuf_delay)
        assert link.step(RUN).phase_ui == pytest.approx(start, abs=1e-6)


@pytest.mark.parametrize("start", [-0.2, 0.15])
def test_lane_start_follows_the_data_phase_delay(start):
    # a data sample 20 ps (0.04 UI) after clkbuf and aperture must not move the start
    params = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0,
                              phase_delays=[325e-12] * 8)
    victim, aggressor = lane.bits()
    figures = compare.lane_figures(params, victim, aggressor, start)
    assert figures["phase_error_bit32_ui"] == pytest.approx(start, abs=0.005)
    assert figures["lock_point_ui"] == pytest.approx(start, abs=0.005)
    assert figures["walk_ui"] == pytest.approx(0.0, abs=0.005)


def test_word_mean_phase_is_the_mean_of_its_samples():
    # with sinusoidal jitter and a held ring, each word's mean lies inside its own swing and
    # follows the jitter's sign; with none, it equals the one phase
    params = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0)
    for start in (-0.3, 0.2):
        link = Link(params, DataSource(start_ui=start))
        link.preset(6, 0.6, time=8e-9 + params.refbuf_delay - params.divider_delay
                    - params.clkbuf_delay)
        word = link.step(RUN)
        assert word.phase_mean_ui == pytest.approx(start, abs=1e-6)
    link = Link(params, DataSource(sj_uipp=0.4, sj_hz=20e6))
    link.preset(6, 0.6)
    words = [link.step(RUN) for _ in range(40)]
    means = [w.phase_mean_ui for w in words[1:]]
    assert max(means) - min(means) > 0.25
    assert abs(np.mean(means) - np.mean([w.phase_ui for w in words[1:]])) < 0.05


def test_corrupt_span_inverts_the_bits_inside_it():
    params = synthetic_params()
    clean_link, clean = locked_run(params, DataSource(), 40)
    t0 = clean[10].time + 4e-9
    t1 = t0 + 100e-9
    dirty_link, dirty = locked_run(params, DataSource(corrupt=[(t0, t1)]), 40)
    flipped = [a.bits ^ b.bits for a, b in zip(clean, dirty)]
    inside = [f for w, f in zip(clean, flipped) if t0 + 10e-9 < w.time < t1]
    outside = [f for w, f in zip(clean, flipped) if w.time < t0 or w.time > t1 + 40e-9]
    assert inside and all(f == 0xFFFF for f in inside)
    assert outside and all(f == 0 for f in outside)


def test_sinusoidal_jitter_moves_the_sampling_phase_by_its_amplitude():
    params = synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0)
    link = Link(params, DataSource(sj_uipp=0.3, sj_hz=1e6))
    link.preset(6, 0.6)
    phases = [link.step(RUN).phase_ui for _ in range(250)]
    assert max(phases) - min(phases) == pytest.approx(0.3, abs=0.005)


def test_random_jitter_follows_its_seed():
    params = synthetic_params(rj_rms=20e-12, up_step=0.0, dn_step=0.0, pump_vote_up=0.0,
                              pump_vote_dn=0.0)

    def phases(seed):
        link = Link(params, DataSource(), seed=seed)
        link.preset(6, 0.6)
        return [link.step(RUN).phase_ui for _ in range(500)]
    assert phases(3) == phases(3)
    assert phases(3) != phases(4)
    assert np.std(phases(3)) == pytest.approx(20e-12 / UI, rel=0.1)


def test_data_source_refuses_garbled_settings():
    with pytest.raises(ValueError):
        DataSource(ppm=float("nan"))
    with pytest.raises(ValueError):
        DataSource(corrupt=[(2e-6, 1e-6)])
    with pytest.raises(ValueError):
        DataSource(seed=0)
    with pytest.raises(ValueError):
        DataSource(sj_uipp=-0.1)


# ---------------------------------------------------------------------------
# Lane comparison
# ---------------------------------------------------------------------------

def test_lane_figures_hold_the_start_phase_and_the_eye():
    params = synthetic_params()
    victim, aggressor = prbs.prbs7(200, 0x5A), prbs.prbs7(200, 0x13)
    centred = compare.lane_figures(params, victim, aggressor, 0.0)
    assert centred["eye_height_mv"] == pytest.approx(840, rel=0.02)
    assert abs(centred["phase_error_bit32_ui"]) < 0.06
    assert centred["sampling_margin_ui"] > 0.35
    assert 0 < centred["dither_uipp"] < 0.15
    late = compare.lane_figures(params, victim, aggressor, 0.25)
    assert late["phase_error_bit32_ui"] < 0.25
    assert late["freq_error_bits0_31_ppm"] > centred["freq_error_bits0_31_ppm"] + 500


def test_lane_figures_refuse_garbled_bits_and_a_closed_eye():
    params = synthetic_params()
    victim, aggressor = prbs.prbs7(200, 0x5A), prbs.prbs7(200, 0x13)
    with pytest.raises(ValueError):
        compare.lane_figures(params, victim, aggressor[:150], 0.0)
    # a post-cursor as large as the main one closes the eye
    step = two_tap_step(main=0.3, post=-0.3)
    closed = synthetic_params(victim_step=list(step), level_low=-0.01, level_high=0.01)
    with pytest.raises(measure.MeasureError):
        compare.lane_figures(closed, victim, aggressor, 0.0)


def test_start_sweep_is_keyed_by_offset():
    params = synthetic_params()
    victim, aggressor = prbs.prbs7(200, 0x5A), prbs.prbs7(200, 0x13)
    sweep = compare.start_sweep(params, victim, aggressor, offsets=(-0.25, 0.25))
    assert set(sweep) == {-0.25, 0.25}
    assert sweep[-0.25] < sweep[0.25]


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = synthetic_params()
    path = params.save(tmp_path / "params.json")
    again = Params.load(path)
    assert dataclasses.asdict(again) == dataclasses.asdict(params)


def test_params_file_missing_a_field_fails(tmp_path):
    data = synthetic_params().to_dict()
    del data["params"]["c1"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="c1"):
        Params.load(path)


@pytest.mark.parametrize("edit", [
    lambda d: d["params"].update(c1="23p"),
    lambda d: d["params"].update(phase_delays=[1e-10] * 7),
    lambda d: d["params"]["curves"]["hot"].pop(),
    lambda d: d["params"]["curves"]["cold"][3].update(source="guess"),
    lambda d: d["params"]["curves"]["corner"][6]["f"].reverse(),
    lambda d: d["params"].update(unknown=1),
    lambda d: d.update(format="something else"),
])
def test_garbled_params_file_fails(tmp_path, edit):
    data = synthetic_params().to_dict()
    edit(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_truncated_params_file_fails(tmp_path):
    path = tmp_path / "params.json"
    text = json.dumps(synthetic_params().to_dict())
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ParamsError):
        Params.load(path)
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")


# ---------------------------------------------------------------------------
# Parameters from the block benches
# ---------------------------------------------------------------------------

class StandInTable:
    """A VCO table of exact geometric bands, 250 MHz/V at band 6, 2 % per temperature extreme."""

    SCALE = {"corner": 1.0, "cold": 0.98, "hot": 1.02}

    def __init__(self):
        self.curves_asked = []

    def f_mid(self, band, temperature):
        return self.SCALE[temperature] * 500e6 * 1.055 ** (band - 6)

    def curve(self, band, temperature):
        self.curves_asked.append((band, temperature))
        volts = np.linspace(0.35, 0.85, 11)
        return volts, self.f_mid(band, temperature) * (1 + 0.5 * (volts - 0.6))


FIGURES = {"vco_band": 6.0, "vco_vctrl_500": 0.6, "slicer_aperture_ps": 32.0,
           "clkbuf_delay_ps": 273.0, "vco_start_ns": 28.0, "div4_div2_delay_ps": 120.0,
           "div4_rx_clk_delay_ps": 90.0, "refbuf_delay_ps": 80.0, "pfd_reset_ps": 423.0,
           "lf_r_kohm": 5.10, "lf_c1_pf": 23.2, "lf_c2_pf": 1.22, "cp_ipfd_up_ua": 93.0,
           "cp_ipfd_dn_ua": 96.0, "cp_ibb_up_ua": 1.01, "cp_ibb_dn_ua": 0.99, "vc_mid_v": 0.60}
LOOP = {"latency_ui": 6.6, "up_step": 0.0072, "dn_step": -0.0069, "random_offset": -0.0004,
        "f0": 505e6}


def steps():
    params = synthetic_params()
    return {"victim": np.asarray(params.victim_step), "aggressor": np.zeros(20), "dt": 5e-12,
            "level_zero": 0.0, "level_low": -0.42, "level_high": 0.42, "vdd": 1.2, "corner": "tt"}


def test_from_blocks_converts_every_figure():
    table = StandInTable()
    params = Params.from_blocks(FIGURES, table, steps(), LOOP)
    assert params.divider_delay == pytest.approx(210e-12)
    assert params.phase_delays == [pytest.approx(305e-12)] * 8
    assert params.pump_pfd_dn == pytest.approx(96e-6)
    assert params.pump_vote_up == pytest.approx(1.01e-6)
    assert params.c1 == pytest.approx(23.2e-12) and params.r_filter == pytest.approx(5100)
    assert params.pfd_reset == pytest.approx(423e-12) and params.vco_start == pytest.approx(28e-9)
    assert (params.up_step, params.dn_step, params.random_offset) == (0.0072, -0.0069, -0.0004)


def test_from_blocks_measures_one_band_and_extends_the_rest():
    table = StandInTable()
    params = Params.from_blocks(FIGURES, table, steps(), LOOP)
    assert sorted(table.curves_asked) == [(6, "cold"), (6, "corner"), (6, "hot")]
    for temperature in ("corner", "cold", "hot"):
        sources = [entry["source"] for entry in params.curves[temperature]]
        assert sources == ["extension"] * 6 + ["measured"] + ["extension"] * 9
    # curves pass through the phase-loop run's f0, 1 % above the table
    assert params.f_scale == pytest.approx(1.01)
    assert params.frequency(6, 0.6) == pytest.approx(505e6)
    assert params.frequency(11, 0.7, "hot") == pytest.approx(
        1.01 * table.f_mid(11, "hot") * 1.05, rel=1e-9)
    assert params.frequency(0, 0.4, "cold") == pytest.approx(
        1.01 * table.f_mid(0, "cold") * 0.9, rel=1e-9)


def test_vote_terms_come_from_the_phase_loop_or_keep_the_split():
    params = Params.from_blocks(FIGURES, StandInTable(), steps(), dict(LOOP, **FITTED))
    assert params.vote_terms() == (0.0068, -0.0075, 0.0024)
    # without fitted terms the random offset is split over every vote, as before the fit
    split = Params.from_blocks(FIGURES, StandInTable(), steps(), LOOP)
    extra = -0.0004 - (0.0072 - 0.0069) / 2
    assert split.vote_terms() == pytest.approx((0.0072 + extra, -0.0069 + extra, 0.0))
    with pytest.raises(ParamsError, match="vote_change"):
        Params.from_blocks(FIGURES, StandInTable(), steps(),
                           dict(LOOP, vote_up=0.0068, vote_dn=-0.0075))


@pytest.mark.parametrize("value", [math.nan, "0.002", True, 0.2, None])
def test_garbled_vote_terms_fail(value):
    with pytest.raises(ParamsError, match="vote_change"):
        synthetic_params(**dict(FITTED, vote_change=value))


def test_vote_terms_round_trip_and_old_files_keep_the_split(tmp_path):
    params = Params.from_blocks(FIGURES, StandInTable(), steps(), dict(LOOP, **FITTED))
    path = params.save(tmp_path / "p.json")
    assert Params.load(path).vote_terms() == (0.0068, -0.0075, 0.0024)

    data = json.loads(path.read_text())
    for name in FITTED:
        del data["params"][name]
    old = Params.from_dict(data)
    assert old.vote_terms() == Params.from_blocks(FIGURES, StandInTable(), steps(),
                                                  LOOP).vote_terms()
    data["params"]["vote_up"] = 0.0068
    with pytest.raises(ParamsError, match="vote_dn"):
        Params.from_dict(data)


def test_from_blocks_takes_the_measured_multiplexer_delay():
    assert Params.from_blocks(FIGURES, StandInTable(), steps(), LOOP).mux_delay is None
    for value in (-8.5, 35.0):
        figures = dict(FIGURES, bbpd_half_mux_delay_ps=value, bbpd_half_wrong_votes=0.0)
        params = Params.from_blocks(figures, StandInTable(), steps(), LOOP)
        assert params.half_rate_mux() == pytest.approx(1e-12 * value)
        assert params.notes["mux_delay"] == "half-rate bench"
    for value in (-40.0, float("nan"), 1500.0):
        figures = dict(FIGURES, bbpd_half_mux_delay_ps=value, bbpd_half_wrong_votes=0.0)
        with pytest.raises(ParamsError, match="mux_delay|bbpd_half_mux_delay_ps"):
            Params.from_blocks(figures, StandInTable(), steps(), LOOP)

    # a run with wrong votes leaves the estimate, and a delay without its vote count fails
    figures = dict(FIGURES, bbpd_half_mux_delay_ps=-58.0, bbpd_half_wrong_votes=2.0)
    params = Params.from_blocks(figures, StandInTable(), steps(), LOOP)
    assert params.mux_delay is None and "voted wrong" in params.notes["mux_delay"]
    with pytest.raises(ParamsError, match="bbpd_half_wrong_votes"):
        Params.from_blocks(dict(FIGURES, bbpd_half_mux_delay_ps=5.0), StandInTable(), steps(), LOOP)


def test_from_blocks_round_trips_through_json(tmp_path):
    params = Params.from_blocks(FIGURES, StandInTable(), steps(), LOOP)
    again = Params.load(params.save(tmp_path / "p.json"))
    assert again.frequency(3, 0.5, "hot") == params.frequency(3, 0.5, "hot")
    assert again.notes["measured_bands"] == [6]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_from_blocks_missing_figure_fails(name):
    figures = {k: v for k, v in FIGURES.items() if k != name}
    with pytest.raises(ParamsError, match=name):
        Params.from_blocks(figures, StandInTable(), steps(), LOOP)


@pytest.mark.parametrize("name", sorted(LOOP))
def test_from_blocks_missing_phase_loop_figure_fails(name):
    loop = {k: v for k, v in LOOP.items() if k != name}
    with pytest.raises(ParamsError, match=name):
        Params.from_blocks(FIGURES, StandInTable(), steps(), loop)


def test_from_blocks_refuses_garbled_inputs():
    with pytest.raises(ParamsError):
        Params.from_blocks(dict(FIGURES, lf_c1_pf=float("nan")), StandInTable(), steps(), LOOP)
    with pytest.raises(ParamsError):
        Params.from_blocks(FIGURES, StandInTable(), steps(), dict(LOOP, f0=560e6))
    broken = steps()
    del broken["level_high"]
    with pytest.raises(ParamsError):
        Params.from_blocks(FIGURES, StandInTable(), broken, LOOP)


def test_extended_neighbours_pass_through_their_own_f_mid():
    table = StandInTable()
    geometric = table.f_mid
    table.f_mid = lambda band, temperature: geometric(band, temperature) * (1.02 if band == 7 else 1.0)
    params = Params.from_blocks(FIGURES, table, steps(), dict(LOOP, f0=500e6))
    assert params.frequency(7, 0.6) == pytest.approx(1.02 * geometric(7, "corner"))
    assert params.frequency(5, 0.6) == pytest.approx(geometric(5, "corner"))
    # band 9 is two fitted ratios above band 7
    ratio = np.exp(np.polyfit([5, 6, 7], np.log([geometric(5, "corner"), geometric(6, "corner"),
                                                 1.02 * geometric(7, "corner")]), 1)[0])
    assert params.frequency(9, 0.6) == pytest.approx(1.02 * geometric(7, "corner") * ratio ** 2)


def test_filter_holds_its_charge_while_disabled():
    params = synthetic_params()
    link = Link(params, DataSource())
    link.preset(6, 0.55)
    pll = Controls(en=True, div_rst=False, band=6, fa_sel=True, vc_hold=False)
    link.step(pll)
    before = link.step(pll).vctrl
    off = Controls(en=False, div_rst=True, band=6, fa_sel=True, vc_hold=False)
    words = [link.step(off) for _ in range(100)]
    assert all(w.period is None and w.f_vco == 0.0 for w in words)
    assert link.v2 == pytest.approx(before, abs=1e-12)


def test_dead_phase_loop_kills_fitted_vote_terms():
    from tests.logic.scenario import dead_phase_loop

    dead = dead_phase_loop(synthetic_params(**FITTED))
    assert dead.vote_terms() == (0.0, 0.0, 0.0)
    assert dead.pump_vote_up == dead.pump_vote_dn == 0.0
