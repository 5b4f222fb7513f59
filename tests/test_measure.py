# ---------------------------------------------------------------------------
# test_measure.py  tests of the eye, bit and energy measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from okapi import measure, prbs
from okapi.measure import MeasureError

UI = 500e-12


def nrz(bits, amplitude, edge, t_first=1e-9, points=50, extra=4):
    """Differential NRZ of +-amplitude/2 with linear edges of `edge` seconds centred on the bit boundaries."""
    bits = np.asarray(bits)
    t = np.arange(-extra * points, (len(bits) + extra) * points) * UI / points + t_first
    index = np.clip(np.floor((t - t_first) / UI).astype(int), 0, len(bits) - 1)
    v = np.where(bits[index] == 1, amplitude / 2, -amplitude / 2)
    width = int(round(edge / (UI / points)))
    if width > 1:
        v = np.convolve(np.pad(v, width, mode="edge"), np.ones(width) / width, mode="same")[width:-width]
    return t, v


def first_order(t, v, tau):
    out = np.full_like(v, v[0])
    dt = t[1] - t[0]
    for k in range(1, v.size):
        out[k] = out[k - 1] + (v[k] - out[k - 1]) * dt / tau
    return out


BITS = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0] * 3)


# ---------------------------------------------------------------------------
# Crossings and frequency
# ---------------------------------------------------------------------------

def test_crossings_rise_and_fall_of_a_sine():
    t = np.linspace(0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 500e6 * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert rise[0] == pytest.approx(2e-9, abs=2e-12)
    assert fall[0] == pytest.approx(1e-9, abs=2e-12)


def test_frequency_catches_a_factor_of_two():
    t = np.linspace(0, 40e-9, 40001)
    v = np.sin(2 * np.pi * 500e6 * t)
    assert measure.frequency_at(t, v, 0.0, 20e-9) == pytest.approx(500e6, rel=1e-4)
    v2 = np.sin(2 * np.pi * 250e6 * t)
    assert measure.frequency_at(t, v2, 0.0, 20e-9) == pytest.approx(250e6, rel=1e-4)


def test_mean_frequency_over_a_span():
    t = np.linspace(0, 40e-9, 40001)
    chirp = np.where(t < 20e-9, np.sin(2 * np.pi * 500e6 * t),
                     np.sin(2 * np.pi * 500e6 * 20e-9 + 2 * np.pi * 250e6 * (t - 20e-9)))
    assert measure.mean_frequency(t, chirp, 0.0, 0.0, 19e-9) == pytest.approx(500e6, rel=1e-4)
    assert measure.mean_frequency(t, chirp, 0.0, 21e-9, 40e-9) == pytest.approx(250e6, rel=1e-4)


def test_mean_frequency_refuses_an_empty_or_reversed_span():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 500e6 * t)
    with pytest.raises(MeasureError):
        measure.mean_frequency(t, v, 0.0, 4e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        measure.mean_frequency(t, v, 0.0, 8e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.mean_frequency(t, v[:-1], 0.0, 0.0, 8e-9)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 2], 0.5, "up")


def test_frequency_needs_enough_edges():
    t = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasureError):
        measure.frequency_at(t, np.sin(2 * np.pi * 500e6 * t), 0.0, 1e-9)


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

def test_eye_of_clean_nrz_has_its_amplitude_and_full_width():
    t, v = nrz(BITS, 0.2, 0)
    eye = measure.Eye(t, v, BITS, 1e-9, UI)
    assert eye.height == pytest.approx(0.2, rel=0.02)
    assert eye.width == pytest.approx(1.0, abs=0.03)


def test_eye_height_follows_amplitude_not_half_or_double():
    t, v = nrz(BITS, 0.4, 100e-12)
    eye = measure.Eye(t, v, BITS, 1e-9, UI)
    assert eye.height == pytest.approx(0.4, rel=0.02)
    # a linear edge of 100 ps closes exactly 100 ps of the eye at 0 V... less, since
    # it crosses 0 V at its middle: width is 1 UI less the edge's share at 0 V
    assert 0.85 < eye.width <= 1.0


def test_eye_with_isi_is_narrower_and_lower():
    t, v = nrz(BITS, 0.2, 0)
    # first-order channel: tau of 0.3 UI
    eye = measure.Eye(t, first_order(t, v, 0.3 * UI), BITS, 1e-9, UI)
    assert 0.05 < eye.height < 0.19
    assert 0.4 < eye.width < 0.99
    # best phase lies late in the bit, after the channel delay
    assert 0.5 < eye.best_phase % 1.0 < 1.0


def test_eye_knows_inverted_data():
    t, v = nrz(BITS, 0.2, 0)
    eye = measure.Eye(t, -v, BITS, 1e-9, UI)
    assert eye.height < 0
    assert eye.width == 0.0


def test_margin_from_sampling_phase():
    t, v = nrz(BITS, 0.2, 0)
    eye = measure.Eye(t, v, BITS, 1e-9, UI, steps=200)
    left, right = eye.edges()
    assert eye.margin((left + right) / 2) == pytest.approx((right - left) / 2, abs=1e-9)
    # closed region of a narrow eye: wrapped into the next UI it is still outside
    t, v = nrz(BITS, 0.2, 0)
    narrow = measure.Eye(t, first_order(t, v, 1.0 * UI), BITS, 1e-9, UI, steps=200)
    left, right = narrow.edges()
    assert right - left < 0.8
    assert narrow.margin(left - 0.05) < 0
    assert narrow.margin(left + 0.2) == pytest.approx(0.2, abs=1e-6)
    assert narrow.margin(right - 0.1) == pytest.approx(0.1, abs=1e-6)


def test_eye_rejects_garbled_input():
    t, v = nrz(BITS, 0.2, 0)
    with pytest.raises(MeasureError):
        measure.Eye(t, v[:-1], BITS, 1e-9, UI)
    with pytest.raises(MeasureError):
        measure.Eye(t, v, np.ones(BITS.size), 1e-9, UI)
    with pytest.raises(MeasureError):
        measure.Eye(t, v, BITS * 2, 1e-9, UI)
    with pytest.raises(MeasureError):
        measure.Eye(t, v, BITS, 1e-6, UI)


# ---------------------------------------------------------------------------
# Bits
# ---------------------------------------------------------------------------

def test_compare_finds_latency_and_counts_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 200)
    received = np.concatenate([rng.integers(0, 2, 7), sent])
    errors, checked, shift = measure.compare_bits(sent, received, 32, 127, 16)
    assert (errors, checked, shift) == (0, 127, 7)
    received[7 + 40] ^= 1
    received[7 + 100] ^= 1
    errors, _, _ = measure.compare_bits(sent, received, 32, 127, 16)
    assert errors == 2


def test_compare_counts_an_inverted_stream_as_errors():
    rng = np.random.default_rng(4)
    sent = rng.integers(0, 2, 200)
    errors, _, _ = measure.compare_bits(sent, 1 - sent, 32, 127, 4)
    assert errors > 20


def test_compare_rejects_short_or_garbled_streams():
    sent = np.zeros(100, dtype=int)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, sent, 32, 127, 4)
    with pytest.raises(MeasureError):
        measure.compare_bits(np.full(200, 2), np.zeros(200), 32, 127, 4)
    with pytest.raises(MeasureError):
        measure.compare_bits(np.zeros(200), np.zeros(100), 32, 127, 4)


def test_sample_logic_levels_and_midrail_failure():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert list(measure.sample_logic(t, v, [0.0, 1.5, 3.0], 1.2)) == [0, 1, 0]
    with pytest.raises(MeasureError):
        measure.sample_logic(t, v, [0.5], 1.2)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def test_energy_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, 10e-3)
    # 10 mA at 1.2 V over 50 ns and 100 bits: 6 pJ a bit
    assert measure.energy_per_bit(t, i, 1.2, 20e-9, 70e-9, 100) == pytest.approx(6e-12, rel=1e-6)
    assert measure.energy_per_bit(t, 2 * i, 1.2, 20e-9, 70e-9, 100) == pytest.approx(12e-12, rel=1e-6)


def test_energy_rejects_bad_window():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full_like(t, 10e-3)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, i, 1.2, 50e-9, 200e-9, 100)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(t, i, 1.2, 20e-9, 70e-9, 0)


def test_find_eye_picks_latency_and_centres_the_fold():
    t, v = nrz(BITS, 0.2, 0)
    late = np.interp(t - 3 * UI, t, v)
    eye, latency = measure.find_eye(t, late, BITS[:40], 1e-9, UI, range(8))
    assert latency == 3
    assert 0.0 <= eye.best_phase < 1.0
    with pytest.raises(MeasureError):
        measure.find_eye(t, late, BITS[:40], 1e-6, UI, range(8))


# ---------------------------------------------------------------------------
# Sampling track
# ---------------------------------------------------------------------------

def narrow_eye():
    t, v = nrz(BITS, 0.2, 0)
    return measure.Eye(t, first_order(t, v, 1.0 * UI), BITS, 1e-9, UI, steps=200)


def test_sampling_track_of_a_late_constant_phase():
    eye = narrow_eye()
    left, right = eye.edges()
    centre = 0.5 * (left + right)
    count = 40
    instants = 1e-9 + (np.arange(count) + centre + 0.1) * UI
    track = measure.sampling_track(eye, instants, 1e-9, UI, count)
    assert track["first_error"] == pytest.approx(0.1, abs=1e-6)
    assert track["wander"] == pytest.approx(0.0, abs=1e-6)
    assert track["margin"] == pytest.approx((right - left) / 2 - 0.1, abs=1e-6)
    early = measure.sampling_track(eye, instants - 0.2 * UI, 1e-9, UI, count)
    assert early["first_error"] == pytest.approx(-0.1, abs=1e-6)


def test_sampling_track_wander_of_a_drift():
    eye = narrow_eye()
    left, right = eye.edges()
    centre = 0.5 * (left + right)
    count = 40
    drift = np.linspace(-0.05, 0.1, count)
    instants = 1e-9 + (np.arange(count) + centre + drift) * UI
    # the window holds every instant whose bit index is below count + 1
    track = measure.sampling_track(eye, instants, 1e-9, UI, count + 1)
    assert track["wander"] == pytest.approx(0.15, abs=1e-6)
    assert track["first_error"] == pytest.approx(-0.05, abs=1e-6)
    assert track["margin"] == pytest.approx((right - left) / 2 - 0.1, abs=1e-6)


def triangle(x):
    """Unit triangle wave of period 1 between -1 and +1."""
    return 4 * np.abs(x - np.floor(x + 0.5)) - 1


@pytest.mark.parametrize("start", np.arange(8) / 8)
def test_lock_point_is_the_mean_through_a_limit_cycle(start):
    # 0.04 UI late with a 0.115 UIpp limit cycle of 32 UI, over the lane's 127 checked bits
    bits = np.array(prbs.prbs7(140, seed=0x5A))
    t, v = nrz(bits, 0.2, 0)
    eye = measure.Eye(t, first_order(t, v, 0.5 * UI), bits, 1e-9, UI, steps=200)
    left, right = eye.edges()
    centre = 0.5 * (left + right)
    count = 127
    k = np.arange(count)
    phase = 0.04 + 0.0575 * triangle(k / 32 + start)
    track = measure.sampling_track(eye, 1e-9 + (k + centre + phase) * UI, 1e-9, UI, count)
    assert track["mean"] == pytest.approx(0.04, abs=0.005)
    assert track["wander"] == pytest.approx(0.115, abs=0.002)


def test_lock_point_keeps_its_sign_and_size():
    eye = narrow_eye()
    left, right = eye.edges()
    centre = 0.5 * (left + right)
    count = 40
    k = np.arange(count)
    late = measure.sampling_track(eye, 1e-9 + (k + centre + 0.08) * UI, 1e-9, UI, count)
    early = measure.sampling_track(eye, 1e-9 + (k + centre - 0.04) * UI, 1e-9, UI, count)
    assert late["mean"] == pytest.approx(0.08, abs=1e-6)
    assert early["mean"] == pytest.approx(-0.04, abs=1e-6)


def test_sampling_track_needs_instants_in_the_window():
    eye = narrow_eye()
    with pytest.raises(MeasureError):
        measure.sampling_track(eye, [1e-9 + 0.5 * UI], 1e-9, UI, 40)


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def test_agreement_is_relative_to_the_reference():
    assert measure.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert measure.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert measure.agreement_pct(100.0, 90.0) == pytest.approx(11.111, rel=1e-4)
    assert measure.agreement_pct(0.341445, 0.336996) == pytest.approx(1.3202, rel=1e-3)


def test_agreement_refuses_a_bad_reference():
    with pytest.raises(MeasureError):
        measure.agreement_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(1.0, -0.3)
    with pytest.raises(MeasureError):
        measure.agreement_pct(float("nan"), 1.0)
