# ---------------------------------------------------------------------------
# test_vco.py  VCO bench measurements on synthetic waveforms
# ---------------------------------------------------------------------------
import json
import re
import threading

import numpy as np
import pytest

from benches import vco_band
from benches.blocks import vco
from okapi import measure, spice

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
# frequency
# ---------------------------------------------------------------------------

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
        vco.frequency(T[:-5], v, VDD / 2)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        vco.frequency(T, bad, VDD / 2)
    with pytest.raises(ValueError):
        vco.frequency(T[::-1], v, VDD / 2)


# ---------------------------------------------------------------------------
# phase skew
# ---------------------------------------------------------------------------

def phase_edges(freq, offsets):
    period = 1 / freq
    return [vco.rises(T, square(T, freq, delay=k * period / 8 + offsets[k]), VDD / 2)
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
    rising = vco.edge_delays(T, [vin], [skewed], VDD / 2, edges=("rise",))
    falling = vco.edge_delays(T, [vin], [skewed], VDD / 2, edges=("fall",))
    assert np.mean(rising) == pytest.approx(175e-12, abs=0.5e-12)
    assert np.mean(falling) == pytest.approx(25e-12, abs=0.5e-12)
    with pytest.raises(spice.SimError):
        vco.edge_delays(T, [vin], [np.zeros_like(T)], VDD / 2)
    assert vco.rise_time(T, vout, 0.0, VDD) == pytest.approx(30e-12, abs=1e-12)
    assert vco.rise_time(T, vin, 0.0, VDD) == pytest.approx(180e-12, abs=1e-12)


# ---------------------------------------------------------------------------
# confirming run and start state
# ---------------------------------------------------------------------------

def confirm_columns(freq=500e6, buffer=30e-12, skew=0.0, currents=(-2e-3, -1e-3, 5e-9)):
    t = np.arange(0, 13e-9, 1e-12)
    d = {"time": t}
    for k in range(8):
        delay = k / (8 * freq)
        d[f"v(o{k})"] = square(t, freq, delay=delay)
        d[f"v(ph{k})"] = square(t, freq, delay=delay + buffer + (skew if k == 5 else 0.0),
                                edge=60e-12)
    for name, current in zip(("i(vvco)", "i(vclk)", "i(vvc)"), currents):
        d[name] = np.full_like(t, current)
    return d


def test_confirm_figures_known():
    result = vco.confirm_figures(confirm_columns(), VDD)
    assert result["f"] == pytest.approx(500e6, rel=1e-5)
    assert result["skew"] == pytest.approx(0.0, abs=0.2e-12)
    # 50 ps input edge and 60 ps output edge shift the mid-swing delay by 5 ps
    assert result["delay"] == pytest.approx(35e-12, abs=0.5e-12)
    assert result["edge"] == pytest.approx(36e-12, abs=1e-12)
    assert result["vco_power"] == pytest.approx(2.4e-3, rel=1e-9)
    assert result["clk_power"] == pytest.approx(1.2e-3, rel=1e-9)
    assert result["vctrl_current"] == pytest.approx(-5e-9, rel=1e-9)


def test_confirm_figures_skew_and_missing_column():
    assert vco.confirm_figures(confirm_columns(skew=9e-12), VDD)["skew"] == \
        pytest.approx(9e-12, abs=0.2e-12)
    d = confirm_columns()
    del d["v(ph3)"]
    with pytest.raises(KeyError):
        vco.confirm_figures(d, VDD)


def test_state_at_last_rise():
    t = np.arange(0, 9.5e-9, 1e-12)
    d = {"time": t, "v(o0)": square(t, 500e6), "v(xvco.n1)": t * 1e8}
    state = vco.state_at_last_rise(d, ["xvco.n1", "o0"], VDD)
    # last rising crossing of o0 at 8 ns + 25 ps
    assert state["xvco.n1"] == pytest.approx(8.025e-9 * 1e8, abs=1e-4)
    assert state["o0"] == pytest.approx(VDD / 2, abs=1e-6)
    with pytest.raises(spice.SimError):
        vco.state_at_last_rise({"time": t, "v(o0)": np.zeros_like(t)}, ["o0"], VDD)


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
# temperature drift and band choice
# ---------------------------------------------------------------------------

def test_temperature_drift_known_and_worst_either_order():
    assert vco.temperature_drift({7: 500e6}, {7: 520e6}) == pytest.approx(0.04)
    assert vco.temperature_drift({7: 500e6}, {7: 480e6}) == pytest.approx(0.04)
    cold = {6: 470e6, 7: 500e6, 8: 530e6}
    hot = {6: 475e6, 7: 530e6, 8: 535e6}
    assert vco.temperature_drift(cold, hot) == pytest.approx(0.06)
    assert vco.temperature_drift(hot, cold) == pytest.approx(1 - 500 / 530)
    # bands measured at one end only do not count
    assert vco.temperature_drift({5: 100e6, 7: 500e6}, {7: 510e6, 9: 900e6}) == \
        pytest.approx(0.02)


def test_temperature_drift_garbled_input():
    with pytest.raises(ValueError):
        vco.temperature_drift({6: 500e6}, {7: 500e6})
    with pytest.raises(ValueError):
        vco.temperature_drift({}, {})
    with pytest.raises(ValueError):
        vco.temperature_drift({7: 0.0}, {7: 500e6})
    with pytest.raises(ValueError):
        vco.temperature_drift({7: 500e6}, {7: np.nan})


def test_nearest_band_either_side():
    assert vco.nearest_band({7: 490e6, 8: 515e6}) == 7
    assert vco.nearest_band({7: 480e6, 8: 505e6}) == 8
    assert vco.nearest_band({8: 505e6, 7: 480e6}) == 8
    with pytest.raises(ValueError):
        vco.nearest_band({})
    with pytest.raises(ValueError):
        vco.nearest_band({7: -1.0})


def test_normalised_curve():
    volts = np.array([0.35, 0.475, 0.6, 0.725, 0.85])
    shape = vco.normalised(volts, 400e6 + 200e6 * volts, 0.6)
    assert shape[2] == pytest.approx(1.0)
    assert shape[0] == pytest.approx(470 / 520)
    assert vco.normalised(volts, 400e6 + 200e6 * volts, 0.57)[2] == pytest.approx(520 / 514)
    with pytest.raises(ValueError):
        vco.normalised(volts, 400e6 + 200e6 * volts, 0.9)
    with pytest.raises(ValueError):
        vco.normalised(volts, -1e6 + 0 * volts, 0.6)


# ---------------------------------------------------------------------------
# decks and their generated includes
# ---------------------------------------------------------------------------

def test_decks_take_their_parameters():
    text = spice.deck_text("vco_freq", dict(band=11, vctrl=0.35, votes=-1, tstep="20p"))
    assert ".param band=11 vctrl=0.35 votes=-1 tstep=20p" in text.splitlines()
    assert ".include vco_freq_temp.spice" in text and ".include vco_freq_points.spice" in text
    assert "tran $&tstep $&stop" in text and ".save v(o0)" in text
    assert "wrdata $file v(o0)" in text
    with pytest.raises(spice.SimError):
        spice.deck_text("vco_freq", dict(tstop="12.5n"))
    text = spice.deck_text("vco_start", dict(band=3, vctrl=0.5, tstop="1000n"))
    assert "tran 50p $&tstop" in text and ".save v(o0) v(en)" in text
    assert spice.deck_text("vco_confirm", dict(band=3, vctrl=0.5)).count("xs") == 8
    with pytest.raises(spice.SimError):
        spice.deck_text("vco_confirm", dict(tstop="13n"))


def test_generated_includes():
    assert vco.temperature_text(-40.0) == ".temp -40\n"
    assert not vco.temperature_text().startswith(".temp")
    text = vco.state_text(["xvco.a", "xclk.b"])
    assert ".save v(xvco.a) v(xclk.b)" in text.splitlines()
    assert "set state_nodes = ( v(xvco.a) v(xclk.b) )" in text.splitlines()
    assert "set state_nodes = (  )" in vco.state_text().splitlines()
    assert set(vco.hand_files()) == {"vco_freq_temp.spice", "vco_freq_points.spice",
                                     "vco_confirm_state.spice", "lane_settle_state.spice",
                                     "lane_settle_votes.spice"}
    assert "set point_files = ( out.txt )" in vco.hand_files()["vco_freq_points.spice"]


def test_points_text_known():
    text = vco.points_text([(6, 0.35, 0, "12.91n"), (11, 0.6, -1, "20p")],
                           ["point0.txt", "point1.txt"])
    assert text.splitlines() == ["* 2 points", ".control",
                                 "set point_files = ( point0.txt point1.txt )",
                                 "compose point_band values 6 11 0",
                                 "compose point_vctrl values 0.35 0.6 0",
                                 "compose point_up values 0 0 0",
                                 "compose point_dn values 0 1 0",
                                 "compose point_stop values 1.291e-08 2e-11 0",
                                 ".endc"]


@pytest.mark.parametrize("points, files", [
    ([], []),
    ([(6, 0.35, 0, "12n")], []),
    ([(6, 0.35, 0, "12n")] * 2, ["a.txt", "a.txt"]),
    ([(6, 0.35, 0, "12n")], ["out dir/a.txt"]),
    ([(16, 0.35, 0, "12n")], ["a.txt"]),
    ([(6.5, 0.35, 0, "12n")], ["a.txt"]),
    ([(6, float("nan"), 0, "12n")], ["a.txt"]),
    ([(6, -0.1, 0, "12n")], ["a.txt"]),
    ([(6, 0.35, 2, "12n")], ["a.txt"]),
    ([(6, 0.35, 0, "12x")], ["a.txt"]),
    ([(6, 0.35, 0, "")], ["a.txt"]),
    ([(6, 0.35, 0, "0n")], ["a.txt"]),
])
def test_points_text_garbled_fails(points, files):
    with pytest.raises(ValueError):
        vco.points_text(points, files)


def test_sessions_split_by_band_in_order():
    points = [(8, v) for v in range(11)] + [(7, 0), (8, 11), (7, 1)]
    split = vco.sessions(points, 4)
    assert [len(s) for s in split] == [4, 4, 4, 2]
    assert split[0] == [(8, 0), (8, 1), (8, 2), (8, 3)]
    assert split[2] == [(8, 8), (8, 9), (8, 10), (8, 11)]
    assert split[3] == [(7, 0), (7, 1)]
    assert [len(s) for s in vco.sessions([(3, v) for v in range(5)], 4)] == [3, 2]
    assert vco.sessions([(3, 0)], 1) == [[(3, 0)]]
    assert vco.sessions([]) == []


@pytest.mark.parametrize("points, size", [([(3, 0)], 0), ([(3, 0)], 2.5), ([(3, 0)], True),
                                          ([(-1, 0)], 4), ([("x", 0)], 4)])
def test_sessions_garbled_fails(points, size):
    with pytest.raises(ValueError):
        vco.sessions(points, size)


# ---------------------------------------------------------------------------
# runs on a stand-in simulator
# ---------------------------------------------------------------------------

def ring(band, vctrl, temp=None, votes=0):
    """Stand-in ring: 5 % per band, 0.4 of f per volt about 0.6 V, +2 % from cold to hot,
    +0.5 % for up votes and -0.7 % for dn votes."""
    tilt = {None: 1.0, 27.0: 1.0, -40.0: 0.99, 105.0: 1.01}[temp]
    vote = {0: 1.0, 1: 1.005, -1: 0.993}[votes]
    return 500e6 * 1.05 ** (band - 8) * (1 + 0.4 * (vctrl - 0.6)) * tilt * vote


def seconds(text):
    return float(text[:-1]) * {"p": 1e-12, "n": 1e-9}[text[-1]]


class Simulator:
    """Stands in for spice.run_deck: ring waveforms from the deck's parameters."""

    def __init__(self, scale=1.0, slow_band=None, start_at=20e-9, lose=None):
        self.scale, self.slow_band, self.start_at, self.lose = scale, slow_band, start_at, lose
        self.decks = []
        self.lock = threading.Lock()

    def __call__(self, corner, name, deck, params=None, output="out.txt", files=None,
                 folder=None):
        with self.lock:
            self.decks.append((deck, folder))
        p = params
        if deck == "vco_freq":
            line = files["vco_freq_temp.spice"]
            temp = float(line.split()[1]) if line.startswith(".temp") else None
            points = session_points(files["vco_freq_points.spice"])
            assert points[0][0] == output
            assert (p["band"], p["vctrl"], p["votes"]) == points[0][1:4]
            path = corner.workdir / folder
            path.mkdir(parents=True, exist_ok=True)
            for out, band, vctrl, votes, stop in points:
                f = self.scale * ring(band, vctrl, temp, votes)
                if band == self.slow_band:
                    f *= 0.6
                t = np.arange(0, stop + 1e-15, seconds(p["tstep"]))
                columns = {"time": t, "v(o0)": square(t, f)}
                if out == output:
                    first = columns
                elif out != self.lose:
                    np.savetxt(path / out, np.column_stack([t, columns["v(o0)"]]),
                               header="time v(o0)", comments="")
            return first
        if deck == "vco_start":
            t = np.arange(0, seconds(p["tstop"]) + 1e-15, 50e-12)
            o0 = np.where(t >= self.start_at, square(t, 500e6, delay=self.start_at), 0.0)
            en = VDD * np.clip((t - 1.975e-9) / 50e-12, 0.0, 1.0)
            return {"time": t, "v(o0)": o0, "v(en)": en}
        raise AssertionError(f"unexpected deck {deck}")


def session_points(text):
    """(file, band, vctrl, votes, stop) of each point of a vco_freq_points.spice include."""
    lists = {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("set point_files"):
            lists["files"] = words[4:-1]
        elif line.startswith("compose point_"):
            lists[words[1]] = [float(w) for w in words[3:-1]]
    return [(out, int(b), v, int(up - dn), s) for out, b, v, up, dn, s in
            zip(lists["files"], lists["point_band"], lists["point_vctrl"], lists["point_up"],
                lists["point_dn"], lists["point_stop"], strict=True)]


def corner(tmp_path, temp=27.0, vdd=VDD):
    return spice.Corner("tt", vdd, temp, 1.0, tmp_path / "header.spice",
                        tmp_path / "cells.spice", tmp_path)


@pytest.fixture
def simulator(monkeypatch):
    sim = Simulator()
    monkeypatch.setattr(spice, "run_deck", sim)
    return sim


def test_point_run_once_and_finer_step_stands_in(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    assert bench.freq(7, 0.6) == pytest.approx(ring(7, 0.6), rel=1e-4)
    assert bench.runs == 2
    assert bench.freqs([(7, 0.6)], step="20p") == [pytest.approx(ring(7, 0.6), rel=1e-4)]
    assert bench.runs == 2
    # a coarse run never stands in for a finer one
    bench.freqs([(6, 0.6)], step="20p")
    bench.freq(6, 0.6, step="10p")
    assert bench.runs == 4
    # the corner's own temperature is no override
    bench.freq(7, 0.6, temp=27.0)
    assert bench.runs == 4
    assert bench.freq(7, 0.6, temp=-40.0) == pytest.approx(ring(7, 0.6, -40.0), rel=1e-4)
    assert bench.runs == 5


def test_point_stop_depends_on_point_only(simulator, tmp_path):
    first, second = vco.Bench(corner(tmp_path / "a")), vco.Bench(corner(tmp_path / "b"))
    first.freqs([(9, 0.35), (7, 0.85)], step="10p")
    second.freq(7, 0.85)
    second.freq(9, 0.35)
    folders = [folder for _, folder in simulator.decks]
    assert sorted(folders[:3]) == sorted(folders[3:])
    assert "vco_f_b8_v0p600000_p0_13p19n_10p" in folders


def test_parallel_requests_share_one_run(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    f = spice.parallel([lambda: bench.freq(9, 0.5)] * 4)
    assert len(set(f)) == 1 and bench.runs == 2


def test_points_share_a_session_and_keep_their_own_figures(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    bench.anchor()
    volts = [0.35, 0.85, 0.5, 0.6, 0.7]
    f = bench.freqs([(9, v) for v in volts])
    assert f == [pytest.approx(ring(9, v), rel=1e-4) for v in volts]
    sessions = [folder for deck, folder in simulator.decks[1:]]
    assert len(sessions) == 2 and all(s.startswith("vco_session_b9_") for s in sessions)
    assert bench.runs == 1 + 5

    # the same points in the other order, from the memo, each still its own
    again = bench.freqs([(9, v) for v in reversed(volts)])
    assert again == f[::-1] and bench.runs == 6


def test_session_points_at_another_temperature(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    f = bench.freqs([(7, 0.85), (7, 0.35)], temp=105.0)
    assert f == [pytest.approx(ring(7, v, 105.0), rel=1e-4) for v in (0.85, 0.35)]
    assert "_t105_" in simulator.decks[-1][1]


def test_session_with_a_lost_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", Simulator(lose="point1.txt"))
    bench = vco.Bench(corner(tmp_path))
    with pytest.raises(spice.SimError, match="no output"):
        bench.freqs([(9, 0.35), (9, 0.85)])
    # no point of the failed session is taken as made
    with pytest.raises(spice.SimError):
        bench.freqs([(9, 0.35)])


def test_slow_point_runs_again_longer(monkeypatch, tmp_path):
    sim = Simulator(slow_band=3)
    monkeypatch.setattr(spice, "run_deck", sim)
    bench = vco.Bench(corner(tmp_path))
    assert bench.freq(3, 0.6) == pytest.approx(0.6 * ring(3, 0.6), rel=1e-4)
    assert bench.runs == 3
    assert sim.decks[-1][1].endswith("19p90n_10p")


def test_vote_runs_order_and_sign(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    still, up, dn = vco.vote_runs(bench, 7, 0.6, ring(7, 0.6))
    assert still == pytest.approx(ring(7, 0.6), rel=1e-5)
    assert up / still - 1 == pytest.approx(0.005, abs=1e-5)
    assert dn / still - 1 == pytest.approx(-0.007, abs=1e-5)
    assert bench.runs == 3 and len(simulator.decks) == 1
    vco.vote_runs(bench, 7, 0.6, ring(7, 0.6))
    assert bench.runs == 3


@pytest.mark.parametrize("start_at, runs", [(60e-9, 1), (150e-9, 2)])
def test_start_run_extends_only_when_short(monkeypatch, tmp_path, start_at, runs):
    monkeypatch.setattr(spice, "run_deck", Simulator(start_at=start_at))
    bench = vco.Bench(corner(tmp_path))
    expected = start_at + 7 * 2e-9 + 0.9 * 50e-12 - 2e-9
    assert vco.start_run(bench, 7, 0.6) == pytest.approx(expected, abs=1e-12)
    assert bench.runs == runs


def test_start_run_fails_without_start(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", Simulator(start_at=2e-6))
    with pytest.raises(spice.SimError):
        vco.start_run(vco.Bench(corner(tmp_path)), 7, 0.6)


# ---------------------------------------------------------------------------
# VCO table
# ---------------------------------------------------------------------------

@pytest.fixture
def table(simulator, tmp_path):
    return vco.VcoTable(corner(tmp_path))


def table_runs(table):
    return sum(table.tally.values())


def test_table_f_mid_and_neighbours(table):
    assert table.vc_mid == pytest.approx(0.6)
    assert table.f_mid(8, "cold") == pytest.approx(0.99 * 500e6, rel=1e-4)
    assert table_runs(table) == 4  # the anchor at the corner's temperature, then 7, 8, 9
    assert table.f_mid(9, "cold") == pytest.approx(0.99 * 525e6, rel=1e-4)
    assert table.f_mid(7, "cold") == pytest.approx(0.99 * 500e6 / 1.05, rel=1e-4)
    assert table_runs(table) == 4
    assert table.f_mid(0, "hot") == pytest.approx(1.01 * 500e6 / 1.05 ** 8, rel=1e-4)
    assert table_runs(table) == 6


def test_table_curve_scales_one_shape(table):
    volts, freqs = table.curve(8, "corner")
    assert list(volts) == pytest.approx([0.35, 0.475, 0.6, 0.725, 0.85])
    assert freqs == pytest.approx([ring(8, v) for v in volts], rel=1e-4)
    runs = table_runs(table)
    volts, freqs = table.curve(10, "corner")
    assert freqs == pytest.approx([ring(10, v) for v in volts], rel=1e-4)
    assert table_runs(table) == runs + 2


def test_table_curve_at_extremes_has_three_points(table):
    volts, freqs = table.curve(8, "hot")
    assert list(volts) == pytest.approx([0.35, 0.6, 0.85])
    assert freqs == pytest.approx([ring(8, v, 105.0) for v in volts], rel=1e-4)


def test_table_prefetch_runs_everything_at_once(table):
    table.prefetch(8)
    runs = table_runs(table)
    # the anchor stands in for band 8 at the corner's temperature
    assert runs == 1 + 6 + 2 * 5
    for temp in ("corner", "cold", "hot"):
        table.curve(8, temp)
        for b in (7, 8, 9):
            table.f_mid(b, temp)
    assert table_runs(table) == runs
    assert table.to_dict()["f_mid"]["hot"]["9"] == pytest.approx(1.01 * 525e6, rel=1e-4)


def test_table_counts_only_its_own_runs(simulator, tmp_path):
    bench = vco.Bench(corner(tmp_path))
    bench.freqs([(8, 0.6), (8, 0.35), (8, 0.85), (7, 0.6)], step="10p")
    table = vco.VcoTable(None, bench=bench)
    table.curve(8, "corner")
    assert sum(table.tally.values()) == 3  # 9 at vc_mid, 0.475 and 0.725
    assert bench.runs == 7


def test_table_figures_and_dict(table):
    table.f_mid(8, "cold")
    table.f_mid(8, "hot")
    figures = table.figures()
    assert figures["vco_table_drift_pct"] == pytest.approx(100 * (1.01 / 0.99 - 1), rel=1e-3)
    assert figures["vco_table_runs"] == 7
    record = table.to_dict()
    assert record["f_mid"]["cold"]["8"] == pytest.approx(0.99 * 500e6, rel=1e-4)
    assert record["temperatures"] == {"corner": 27.0, "cold": -40.0, "hot": 105.0}
    json.dumps(record)


def test_table_rejects_bad_requests(table):
    with pytest.raises(ValueError):
        table.f_mid(16, "cold")
    with pytest.raises(ValueError):
        table.f_mid(3, "warm")
    with pytest.raises(ValueError):
        table.f_mid(2.5, "hot")
    with pytest.raises(ValueError):
        table.figures()


# ---------------------------------------------------------------------------
# band search and band bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("scale, expected", [(1.0, 8), (1.05 ** -3.3, 11), (1.05 ** 4.4, 4)])
def test_band_search_brackets_target(monkeypatch, tmp_path, scale, expected):
    monkeypatch.setattr(spice, "run_deck", Simulator(scale=scale))
    at_mid = vco.search_bands(vco.Bench(corner(tmp_path)), 0.6)
    below = max(b for b in at_mid if at_mid[b] <= 500e6)
    assert at_mid[below + 1] > 500e6
    assert vco.nearest_band(at_mid) == expected


def test_band_search_fails_outside_bands(monkeypatch, tmp_path):
    for scale in (0.3, 3.0):
        monkeypatch.setattr(spice, "run_deck", Simulator(scale=scale))
        with pytest.raises(spice.SimError):
            vco.search_bands(vco.Bench(corner(tmp_path / str(scale))), 0.6)


def test_hand_corner_replaces_temperature_supply_and_passives(tmp_path):
    c = vco_band.hand_corner("ss_hot", temp=-40, vdd=1.26, workdir=tmp_path, passives="bcs")
    text = c.header.read_text()
    assert (c.temp, c.vdd) == (-40.0, 1.26)
    assert ".temp -40" in text.splitlines() and ".param vdd=1.26" in text.splitlines()
    assert "res_bcs" in text and "cap_bcs" in text and "hbt_bcs" in text
    assert "wcs" not in text and "mos_ss" in text


def test_band_bench_figures(simulator, tmp_path):
    figures = vco_band.run(corner(tmp_path), drift=True)
    f_lo, f_hi = ring(8, 0.35), ring(8, 0.85)
    assert figures["band"] == 8
    assert figures["band_position"] == pytest.approx((500e6 - f_lo) / (f_hi - f_lo), abs=1e-3)
    assert figures["band_position"] == pytest.approx(0.5, abs=1e-3)
    assert figures["fine_range_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(100 * (1.01 / 0.99 - 1), rel=1e-3)
    assert figures["runs"] == 2 + 2 + 2
    assert all(folder.endswith("_20p") for _, folder in simulator.decks)
    assert "drift_pct" not in vco_band.run(corner(tmp_path / "again"))


def test_band_bench_drift_at_a_cold_corner(simulator, tmp_path):
    figures = vco_band.run(corner(tmp_path, temp=-40.0), drift=True)
    assert figures["runs"] == 2 + 2 + 1



# ---------------------------------------------------------------------------
# start state nodes
# ---------------------------------------------------------------------------

NETLIST = """
.subckt clkbuf in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 out mid2 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends clkbuf
.subckt vco in out vdd vss
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; comment
XM2 out mid
+ vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cw_mid mid vss {wire*2f}
.ends vco
"""


def test_state_nodes_from_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    names = vco.state_nodes(corner(tmp_path))
    assert names[:2] == ["xvco.mid", "xclk.mid2"]
    assert names[2:] == [f"o{k}" for k in range(8)] + [f"ph{k}" for k in range(8)]
    (tmp_path / "cells.spice").write_text(NETLIST.replace("vco", "ring"))
    with pytest.raises(ValueError):
        vco.state_nodes(corner(tmp_path))


def test_fixtures_append_only_the_missing_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends vco\n.subckt clkbuf a b\n.ends clkbuf\n")
    c = spice.Corner("tt", 1.2, 27, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    fixed = spice.with_fixtures(c, ["bias", "clkbuf"])
    text = fixed.netlist.read_text()
    assert fixed.netlist != netlist and netlist.read_text() in text
    assert text.count(".subckt clkbuf") == 1
    assert len(re.findall(r"^\.subckt bias\b", text, re.M)) == 1


def test_fixture_without_schematic_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends vco\n")
    c = spice.Corner("tt", 1.2, 27, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(spice.SimError, match="no_such_block"):
        spice.with_fixtures(c, ["no_such_block"])


def test_tune_steps_along_the_curve_until_a_run_lands():
    # the run sits 0.2 % below the curve, so one step along the curve brings it home
    points, curve = [0.35, 0.6, 0.85], [450e6, 500e6, 550e6]
    seen = []

    def run(vctrl):
        seen.append(vctrl)
        return {"f": 0.998 * (450e6 + 200e6 * (vctrl - 0.35))}
    vctrl, result = vco.tune(None, 6, points, curve, run=run, tolerance=1.5e-4, attempts=6)
    assert len(seen) == 2 and seen[0] == pytest.approx(0.6)
    assert result["f"] == pytest.approx(500e6, rel=1.5e-4)
    assert vctrl > 0.6


def test_tune_fails_when_no_run_lands():
    points, curve = [0.35, 0.6, 0.85], [450e6, 500e6, 550e6]
    with pytest.raises(spice.SimError, match="settle runs missed 500.00 MHz by more than 0.015 %"):
        vco.tune(None, 6, points, curve, run=lambda vctrl: {"f": 499.85e6}, tolerance=1.5e-4,
                 attempts=6, name="settle runs")
