# ---------------------------------------------------------------------------
# test_pulse.py  front-end step responses from a known waveform
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import eye_timing
from benches.blocks import pulse
from okapi import lane, spice, tx
from okapi.measure import MeasureError

SWING = 0.84
CROSSTALK = 0.03


def known_step(t, delay=0.6e-9, tau=80e-12):
    return np.where(t > delay, 1 - np.exp(-np.clip(t - delay, 0, None) / tau), 0.0)


def high_pass(t, v, tau):
    """First-order high pass, by the same trapezoid rule as the bench's inverse."""
    out = np.zeros_like(v)
    for k in range(1, t.size):
        dt = t[k] - t[k - 1]
        out[k] = (out[k - 1] * (1 - dt / (2 * tau)) + v[k] - v[k - 1]) / (1 + dt / (2 * tau))
    return out


def front_end(rest=0.01, coupled=True):
    """vs_p - vs_n for the bench's stimulus: half step low, victim step, aggressor step."""
    victim_edge, aggressor_edge, stop = pulse.step_times()
    t = np.arange(0, stop + 0.2e-9, 2e-12)
    v = -0.5 * SWING * known_step(t - pulse.DELAY) + SWING * known_step(t - victim_edge)
    v += CROSSTALK * (known_step(t - aggressor_edge) - known_step(t - aggressor_edge, 0.9e-9))
    if coupled:
        v = high_pass(t, v, pulse.COUPLING_TAU)
    return t, v + rest


def test_undo_coupling_restores_a_flat_step():
    t = np.arange(0, 200e-9, 2e-12)
    v = known_step(t - 5e-9)
    coupled = high_pass(t, v, 1e-6)
    assert coupled[-1] == pytest.approx(np.exp(-195e-9 / 1e-6), abs=2e-3)
    flat = pulse.undo_coupling(t, coupled, 0.0, 1e-6)
    assert np.max(np.abs(flat - v)) < 1e-4


def test_responses_of_a_known_front_end():
    t, v = front_end()
    out = pulse.responses(t, v)
    grid = np.arange(len(out["victim"])) * out["dt"]
    assert out["dt"] == pulse.GRID
    assert np.max(np.abs(out["victim"] - SWING * known_step(grid))) < 2e-3
    assert out["victim"][-1] == pytest.approx(SWING, abs=1e-3)
    assert out["level_zero"] == pytest.approx(0.01, abs=1e-6)
    assert out["level_low"] == pytest.approx(0.01 - SWING / 2, abs=1e-3)
    assert out["level_high"] == pytest.approx(0.01 + SWING / 2, abs=1e-3)
    # the aggressor's crosstalk is a positive bump that returns to zero
    bump = CROSSTALK * (known_step(grid) - known_step(grid, 0.9e-9))
    assert np.max(np.abs(out["aggressor"] - bump)) < 1e-3
    assert np.argmax(out["aggressor"]) * out["dt"] == pytest.approx(0.9e-9, abs=0.05e-9)


def test_coupling_left_in_would_droop():
    t, v = front_end()
    victim_edge, aggressor_edge, _ = pulse.step_times()
    raw = pulse.step_response(t, v, victim_edge, aggressor_edge - victim_edge)
    assert raw[-1] < SWING - 5e-3


def test_figures_of_a_known_front_end():
    out = pulse.responses(*front_end())
    figures = pulse.figures(out)
    assert figures["pulse_swing_mvppd"] == pytest.approx(1e3 * SWING, rel=2e-3)
    # half swing of 1 - exp(-t / 80 ps) after 0.6 ns
    assert figures["pulse_delay_ps"] == pytest.approx(600 + 80 * np.log(2), abs=6)
    peak = CROSSTALK * (1 - np.exp(-0.3e-9 / 80e-12))
    assert figures["pulse_aggressor_peak_mv"] == pytest.approx(1e3 * peak, rel=0.01)


def test_inverted_front_end_fails():
    t, v = front_end()
    with pytest.raises(MeasureError):
        pulse.responses(t, -v)


def test_short_run_fails():
    t, v = front_end()
    keep = t < pulse.step_times()[1]
    with pytest.raises(MeasureError):
        pulse.responses(t[keep], v[keep])


def test_garbled_waveform_fails():
    t, v = front_end()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pulse.responses(t, v)
    with pytest.raises(MeasureError):
        pulse.responses(t[::-1], v)


def test_stimulus_places_both_steps():
    victim, aggressor = pulse.stimulus()
    assert victim.index(1) == pulse.SETTLE_BITS
    assert aggressor.index(1) == pulse.SETTLE_BITS + pulse.VICTIM_BITS
    assert set(victim[pulse.SETTLE_BITS:]) == {1}


# ---------------------------------------------------------------------------
# decks and generated includes
# ---------------------------------------------------------------------------

def pwl_points(text, source):
    """(time, level) pairs of one PWL source in a generated include."""
    body = text.split(source + " ", 1)[1].split("PWL(", 1)[1].split(")", 1)[0]
    values = [float(word) for word in body.replace("\n+", " ").split()]
    return list(zip(values[0::2], values[1::2]))


def test_hand_files_hold_the_bench_stimulus():
    files = pulse.hand_files()
    assert list(files) == [pulse.DATA]
    text = files[pulse.DATA]
    assert re.search(r"^\.include \S+channel\.sp$", text, re.M)
    victim_edge, aggressor_edge, _ = pulse.step_times()
    # victim and aggressor go low at the delay, then step high 30 ps ramps about their launch
    victim = pwl_points(text, "Vbtx_vp")
    assert victim[-2:] == [(pytest.approx(victim_edge - 15e-12), -0.4),
                           (pytest.approx(victim_edge + 15e-12), 0.4)]
    aggressor = pwl_points(text, "Vbtx_ap")
    assert aggressor[-2:] == [(pytest.approx(aggressor_edge - 15e-12), -0.4),
                              (pytest.approx(aggressor_edge + 15e-12), 0.4)]
    assert [v for _, v in pwl_points(text, "Vbtx_vn")] == [-v for _, v in victim]


def test_decks_share_the_front_end():
    for name in ["pulse", "eye_timing"]:
        text = spice.deck_text(name, {"tstop": 10e-9})
        assert ".include frontend_rx.spice" in text
        assert ".save v(vs_p) v(vs_n)" in text
    front_end = eye_timing.front_end_files()[eye_timing.FRONT_END]
    assert len(re.findall(r"^Xslicer\d vs_p vs_n clk ", front_end, re.M)) == 8
    assert ".include header.spice" not in spice.deck_text("pulse_pad")
    with pytest.raises(spice.SimError):
        spice.deck_text("pulse", {"cpad": 1e-13})


def test_eye_timing_hand_files_hold_the_lane_bits():
    text = eye_timing.hand_files()[eye_timing.DATA]
    victim, aggressor = lane.bits()
    count = eye_timing.PRE_BITS
    for source, bits in [("Vbtx_vp", victim), ("Vbtx_ap", aggressor)]:
        expected = tx.nrz_points(bits[:count], eye_timing.DELAY, lane.UI)
        assert pwl_points(text, source) == [(pytest.approx(t, abs=1e-15), level * 0.4)
                                            for t, level in expected]

