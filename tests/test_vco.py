# ---------------------------------------------------------------------------
# test_vco.py  VCO bench measurements on synthetic waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches.blocks import vco
from okapi import spice

VDD = 1.2


def square(t, freq, delay=0.0, edge=50e-12):
    """Trapezoidal clock of 50 % duty with linear edges of `edge` seconds (0 to 100 %)."""
    phase = ((t - delay) * freq) % 1.0
    period = 1 / freq
    ramp = edge / period
    v = np.where(phase < 0.5, 1.0, 0.0)
    rising = phase < ramp
    falling = (phase >= 0.5) & (phase < 0.5 + ramp)
    v = np.where(rising, phase / ramp, v)
    v = np.where(falling, 1 - (phase - 0.5) / ramp, v)
    return VDD * v


T = np.arange(0, 20e-9, 1e-12)


# ---------------------------------------------------------------------------
# crossings and frequency
# ---------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    v = square(T, 500e6, delay=0.3e-9, edge=100e-12)
    up = vco.crossings(T, v, VDD / 2, rising=True)
    down = vco.crossings(T, v, VDD / 2, rising=False)
    assert up[0] == pytest.approx(0.35e-9, abs=0.5e-12)
    assert down[0] == pytest.approx(0.3e-9 + 1e-9 + 50e-12 - 2e-9, abs=0.5e-12) or \
        down[0] == pytest.approx(0.3e-9 + 1e-9 + 50e-12, abs=0.5e-12)
    assert np.allclose(np.diff(up), 2e-9, atol=1e-13)


def test_frequency_known():
    assert vco.frequency(T, square(T, 500e6), VDD / 2) == pytest.approx(500e6, rel=1e-5)
    assert vco.frequency(T, square(T, 730e6), VDD / 2) == pytest.approx(730e6, rel=1e-5)


def test_frequency_needs_oscillation():
    with pytest.raises(spice.SimError):
        vco.frequency(T, np.full_like(T, 0.3), VDD / 2)
    with pytest.raises(spice.SimError):
        vco.frequency(T, square(T, 100e6), VDD / 2)


def test_frequency_rejects_unsettled_ring():
    chirp = VDD * (np.sin(2 * np.pi * (300e6 * T + 1e16 * T ** 2)) > 0)
    with pytest.raises(spice.SimError):
        vco.frequency(T, chirp, VDD / 2)


def test_garbled_waveform_raises():
    v = square(T, 500e6)
    with pytest.raises(ValueError):
        vco.crossings(T[:-5], v, VDD / 2)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        vco.crossings(T, bad, VDD / 2)
    with pytest.raises(ValueError):
        vco.crossings(T[::-1], v, VDD / 2)


# ---------------------------------------------------------------------------
# phase skew
# ---------------------------------------------------------------------------

def phase_edges(freq, offsets):
    period = 1 / freq
    return [vco.crossings(T, square(T, freq, delay=k * period / 8 + offsets[k]), VDD / 2)
            for k in range(8)]


def test_phase_skew_ideal_is_zero():
    edges = phase_edges(500e6, [0.0] * 8)
    assert vco.phase_skew(edges, 2e-9) == pytest.approx(0.0, abs=0.2e-12)


@pytest.mark.parametrize("k, shift", [(3, 7e-12), (6, -12e-12), (1, 4e-12)])
def test_phase_skew_finds_worst(k, shift):
    offsets = [0.0] * 8
    offsets[k] = shift
    offsets[(k + 2) % 8 or 2] = shift / 2
    edges = phase_edges(500e6, offsets)
    assert vco.phase_skew(edges, 2e-9) == pytest.approx(abs(shift), abs=0.2e-12)


def test_phase_skew_catches_swapped_phases():
    edges = phase_edges(500e6, [0.0] * 8)
    edges[2], edges[3] = edges[3], edges[2]
    assert vco.phase_skew(edges, 2e-9) == pytest.approx(250e-12, abs=1e-12)


def test_phase_skew_catches_inverted_phase():
    edges = phase_edges(500e6, [0.0] * 8)
    edges[5] = edges[1]
    with pytest.raises(ValueError):
        vco.phase_skew(edges, 2e-9)


def test_phase_skew_missing_input():
    edges = phase_edges(500e6, [0.0] * 8)
    with pytest.raises(ValueError):
        vco.phase_skew(edges[:7], 2e-9)
    edges[4] = np.array([])
    with pytest.raises(ValueError):
        vco.phase_skew(edges, 2e-9)


# ---------------------------------------------------------------------------
# buffer delay and edges
# ---------------------------------------------------------------------------

def test_edge_delay_and_rise_time():
    vin = square(T, 500e6, edge=300e-12)
    vout = square(T, 500e6, delay=200e-12, edge=50e-12)
    delays = vco.edge_delays(T, [vin], [vout], VDD / 2)
    assert np.mean(delays) == pytest.approx(200e-12 + 25e-12 - 150e-12, abs=0.5e-12)
    # rises 175 ps and falls 25 ps after the input
    skewed = np.minimum(square(T, 500e6, delay=300e-12, edge=50e-12),
                        square(T, 500e6, delay=150e-12, edge=50e-12))
    rising = vco.edge_delays(T, [vin], [skewed], VDD / 2, edges=(True,))
    falling = vco.edge_delays(T, [vin], [skewed], VDD / 2, edges=(False,))
    assert np.mean(rising) == pytest.approx(175e-12, abs=0.5e-12)
    assert np.mean(falling) == pytest.approx(25e-12, abs=0.5e-12)
    with pytest.raises(spice.SimError):
        vco.edge_delays(T, [vin], [np.zeros_like(T)], VDD / 2)
    assert vco.rise_time(T, vout, 0.0, VDD) == pytest.approx(30e-12, abs=1e-12)
    assert vco.rise_time(T, vin, 0.0, VDD) == pytest.approx(180e-12, abs=1e-12)


# ---------------------------------------------------------------------------
# start-up time
# ---------------------------------------------------------------------------

def test_start_time_counts_full_swing_cycles():
    t_en = 2e-9
    v = np.where(T > 5e-9, square(T, 500e6, delay=5e-9), 0.0)
    # the first rising edge after 5 ns is at 5 ns, the eighth 14 ns later
    expected = 5e-9 + 7 * 2e-9 + 0.9 * 50e-12 - t_en
    assert vco.start_time(T, v, t_en, VDD) == pytest.approx(expected, abs=1e-12)


def test_start_time_ignores_small_swing():
    t_en = 1e-9
    small = 0.5 + 0.1 * np.sin(2 * np.pi * 500e6 * T)
    v = np.where(T < 3e-9, small, square(T, 500e6, delay=3e-9))
    expected = 3e-9 + 7 * 2e-9 + 0.9 * 50e-12 - t_en
    assert vco.start_time(T, v, t_en, VDD) == pytest.approx(expected, abs=1e-12)


def test_start_time_raises_without_oscillation():
    with pytest.raises(spice.SimError):
        vco.start_time(T, np.zeros_like(T), 1e-9, VDD)
    with pytest.raises(spice.SimError):
        vco.start_time(T, square(T, 500e6), 15e-9, VDD)


# ---------------------------------------------------------------------------
# tuning curves
# ---------------------------------------------------------------------------

V = vco.FINE_POINTS


def test_kvco_ratio_linear_and_bent():
    assert vco.kvco_ratio(V, 400e6 + 200e6 * V) == pytest.approx(1.0)
    bent = np.where(V < 0.6, 200e6 * V, 120e6 + 400e6 * (V - 0.6))
    assert vco.kvco_ratio(V, bent) == pytest.approx(2.0, rel=1e-6)
    reverse = np.where(V < 0.6, 400e6 * V, 240e6 + 200e6 * (V - 0.6))
    assert vco.kvco_ratio(V, reverse) == pytest.approx(2.0, rel=1e-6)


def test_kvco_ratio_rejects_falling_curve():
    with pytest.raises(spice.SimError):
        vco.kvco_ratio(V, 600e6 - 200e6 * V)
    with pytest.raises(ValueError):
        vco.kvco_ratio(V[:5], 400e6 + 200e6 * V)


def test_kvco_at_mid():
    assert vco.kvco_at(V, 380e6 + 200e6 * V, 0.6) == pytest.approx(200e6)
    assert vco.kvco_at(V, 380e6 + 200e6 * V ** 2, 0.6) == pytest.approx(240e6)
    with pytest.raises(ValueError):
        vco.kvco_at(V, 380e6 + 200e6 * V, 0.9)


def test_band_position_and_sign():
    assert vco.band_position(450e6, 550e6) == pytest.approx(0.5)
    assert vco.band_position(475e6, 575e6) == pytest.approx(0.25)
    with pytest.raises(spice.SimError):
        vco.band_position(550e6, 450e6)


def test_best_band_either_order():
    ends = {5: (430e6, 530e6), 6: (455e6, 560e6)}
    assert vco.best_band(ends) == 6
    ends = {5: (445e6, 550e6), 6: (470e6, 580e6)}
    assert vco.best_band(ends) == 5
    with pytest.raises(ValueError):
        vco.best_band({})


def test_band_step_worst_neighbours():
    at_mid = {6: 470e6, 7: 500e6, 8: 530e6}
    assert vco.band_step(at_mid) == pytest.approx(500 / 470 - 1)
    at_mid = {6: 470e6, 7: 490e6, 8: 530e6}
    assert vco.band_step(at_mid) == pytest.approx(530 / 490 - 1)
    # a gap does not count as a step
    assert vco.band_step({3: 400e6, 6: 480e6, 7: 500e6}) == pytest.approx(500 / 480 - 1)


def test_band_step_needs_rising_neighbours():
    with pytest.raises(spice.SimError):
        vco.band_step({6: 500e6, 7: 480e6})
    with pytest.raises(ValueError):
        vco.band_step({6: 500e6, 9: 600e6})


def test_vctrl_for_target():
    curve = 380e6 + 200e6 * V
    assert vco.vctrl_for(V, curve) == pytest.approx(0.6, abs=1e-9)
    curve = 300e6 + 500e6 * V - 150e6 * V ** 2
    v500 = vco.vctrl_for(V, curve)
    assert 300e6 + 500e6 * v500 - 150e6 * v500 ** 2 == pytest.approx(500e6, rel=1e-4)
    with pytest.raises(spice.SimError):
        vco.vctrl_for(V, 600e6 + 200e6 * V)


def test_predict_band():
    assert vco.predict_band(8, 500e6) == 8
    assert vco.predict_band(8, 500e6 * 1.055 ** 3) == 5
    assert vco.predict_band(8, 500e6 / 1.055 ** 2) == 10
    assert vco.predict_band(8, 5e6) == 15


# ---------------------------------------------------------------------------
# netlist parsing for the start state
# ---------------------------------------------------------------------------

NETLIST = """
.subckt other a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt vco in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; comment
XM2 out mid
+ vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR1 mid tap vss rppd w=0.5u l=10u b=0
Cw_mid mid vss {wire*2f}
.ends vco
"""


def test_subckt_nodes():
    ports, internal = vco.subckt_nodes(NETLIST, "vco")
    assert ports == ["in", "out", "vdd", "vss"]
    assert internal == ["mid", "tap"]
    with pytest.raises(ValueError):
        vco.subckt_nodes(NETLIST, "clkbuf")
