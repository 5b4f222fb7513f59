# ---------------------------------------------------------------------------
# test_vco.py  VCO bench measurements on synthetic waveforms
# ---------------------------------------------------------------------------
import json
import re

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
# batch deck
# ---------------------------------------------------------------------------

class FakeCorner:
    name, vdd, temp, wire = "tt", 1.2, 27.0, 1.0
    header, netlist = "h.spice", "cells.spice"


def test_batch_deck_alters_each_run():
    runs = [([("vb0", 1.2), ("vvc", 0.35)], "10n"), ([("vb0", 0.0), ("vvc", 0.85)], "12.5n")]
    text = vco.batch_deck(FakeCorner, "vco batch", "body", runs, ["v(o0)"], "20p")
    lines = text.splitlines()
    assert lines[0] == "* vco batch"
    control = lines[lines.index(".control"):]
    assert control.index("alter vb0 dc=1.2") < control.index("tran 20p 10n") \
        < control.index("wrdata out0.txt v(o0)") < control.index("alter vb0 dc=0") \
        < control.index("alter vvc dc=0.85") < control.index("tran 20p 12.5n") \
        < control.index("wrdata out1.txt v(o0)")
    assert "set num_threads=1" in control


def test_ring_body_sets_temperature():
    corner = FakeCorner()
    assert ".temp -40" in vco._ring_body(corner, 5, 0.6, temp=-40.0).splitlines()
    assert not any(line.startswith(".temp") for line in vco._ring_body(corner, 5, 0.6).splitlines())


# ---------------------------------------------------------------------------
# VCO table on a stand-in bench
# ---------------------------------------------------------------------------

def ring(band, vctrl, temp):
    """Stand-in ring: 5 % per band, 0.4 of f per volt about 0.6 V, +2 % from cold to hot."""
    tilt = {None: 1.0, 27.0: 1.0, -40.0: 0.99, 105.0: 1.01}[temp]
    return 500e6 * 1.05 ** (band - 8) * (1 + 0.4 * (vctrl - 0.6)) * tilt


class FakeBench:
    def __init__(self, corner, workdir=None):
        self.c = FakeCorner()
        self.cache, self.runs, self.decks = {}, 0, 0

    def freqs(self, points, temp=None, step="20p"):
        self.decks += 1
        for b, v, f_low in points:
            assert f_low < ring(b, v, temp)
            key = (b, round(v, 6), 0, temp)
            if key not in self.cache:
                self.runs += 1
                self.cache[key] = ring(b, v, temp)
        return [self.cache[(b, round(v, 6), 0, temp)] for b, v, _ in points]


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setattr(vco, "Bench", FakeBench)
    return vco.VcoTable("tt")


def test_table_f_mid_and_neighbours(table):
    assert table.vc_mid == pytest.approx(0.6)
    assert table.f_mid(8, "cold") == pytest.approx(0.99 * 500e6)
    assert table.bench.runs == 3
    assert table.f_mid(9, "cold") == pytest.approx(0.99 * 525e6)
    assert table.f_mid(7, "cold") == pytest.approx(0.99 * 500e6 / 1.05)
    assert table.bench.runs == 3
    assert table.f_mid(0, "hot") == pytest.approx(1.01 * 500e6 / 1.05 ** 8)
    assert table.bench.runs == 5


def test_table_curve_scales_one_shape(table):
    volts, freqs = table.curve(8, "corner")
    assert list(volts) == pytest.approx([0.35, 0.475, 0.6, 0.725, 0.85])
    assert freqs == pytest.approx([ring(8, v, None) for v in volts])
    runs = table.bench.runs
    volts, freqs = table.curve(10, "corner")
    assert freqs == pytest.approx([ring(10, v, None) for v in volts])
    assert table.bench.runs == runs + 2


def test_table_figures_and_dict(table):
    table.f_mid(8, "cold")
    table.f_mid(8, "hot")
    figures = table.figures()
    assert figures["vco_table_drift_pct"] == pytest.approx(100 * (1.01 / 0.99 - 1))
    assert figures["vco_table_runs"] == 6
    record = table.to_dict()
    assert record["f_mid"]["cold"]["8"] == pytest.approx(0.99 * 500e6)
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
# band bench
# ---------------------------------------------------------------------------

from benches import vco_band  # noqa: E402


class SearchBench:
    def __init__(self, scale):
        self.c = FakeCorner()
        self.scale, self.runs, self.cache = scale, 0, {}

    def freqs(self, points, temp=None, step="20p"):
        self.runs += len(points)
        return [self.scale * ring(b, v, None) for b, v, _ in points]


@pytest.mark.parametrize("scale, expected", [(1.0, 8), (1.05 ** -3.3, 11), (1.05 ** 4.4, 4)])
def test_band_search_brackets_target(scale, expected):
    at_mid = vco_band.search(SearchBench(scale), 0.6)
    below = max(b for b in at_mid if at_mid[b] <= 500e6)
    assert at_mid[below + 1] > 500e6
    assert vco.nearest_band(at_mid) == expected


def test_band_search_fails_outside_bands():
    with pytest.raises(spice.SimError):
        vco_band.search(SearchBench(0.3), 0.6)
    with pytest.raises(spice.SimError):
        vco_band.search(SearchBench(3.0), 0.6)


def test_hand_corner_replaces_temperature_supply_and_passives(tmp_path):
    c = vco_band.hand_corner("ss_hot", temp=-40, vdd=1.26, workdir=tmp_path, passives="bcs")
    text = c.header.read_text()
    assert (c.temp, c.vdd) == (-40.0, 1.26)
    assert ".temp -40" in text.splitlines() and ".param vdd=1.26" in text.splitlines()
    assert "res_bcs" in text and "cap_bcs" in text and "hbt_bcs" in text
    assert "wcs" not in text and "mos_ss" in text


def test_band_bench_figures(monkeypatch):
    monkeypatch.setattr(vco, "Bench", FakeBench)
    figures = vco_band.run(FakeCorner(), drift=True)
    f_lo, f_hi = ring(8, 0.35, None), ring(8, 0.85, None)
    assert figures["band"] == 8
    assert figures["band_position"] == pytest.approx((500e6 - f_lo) / (f_hi - f_lo))
    assert figures["band_position"] == pytest.approx(0.5)
    assert figures["fine_range_pct"] == pytest.approx(10.0)
    assert figures["drift_pct"] == pytest.approx(100 * (1.01 / 0.99 - 1))
    assert "drift_pct" not in vco_band.run(FakeCorner())


def test_table_curve_at_extremes_has_three_points(table):
    volts, freqs = table.curve(8, "hot")
    assert list(volts) == pytest.approx([0.35, 0.6, 0.85])
    assert freqs == pytest.approx([ring(8, v, 105.0) for v in volts])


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
