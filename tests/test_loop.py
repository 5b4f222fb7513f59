# ---------------------------------------------------------------------------
# test_loop.py  tests of the charge pump and loop filter measurements
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches.blocks import loop
from okapi import spice


def filter_admittance(freq, r, c1, r2, c2):
    w = 2 * np.pi * freq
    return 1 / (r + 1 / (1j * w * c1)) + 1 / (r2 + 1 / (1j * w * c2))


FREQ = np.logspace(4, 8, 81)


# ---------------------------------------------------------------------------
# Windows and slopes
# ---------------------------------------------------------------------------

def test_window_mean_weighs_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    y = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    # 1 for a unit, then 3 for three units after a short edge
    assert loop.window_mean(t, y, (0.0, 4.0)) == pytest.approx(2.5, abs=0.05)


def test_window_slope_sign_and_size():
    t = np.linspace(0, 20, 201)
    assert loop.window_slope(t, 0.6 + 2e-3 * t, (5, 15)) == pytest.approx(2e-3)
    assert loop.window_slope(t, 0.6 - 4e-3 * t, (5, 15)) == pytest.approx(-4e-3)


def test_window_rejects_short_or_garbled_input():
    t = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        loop.window_mean(t, t, (3.1, 3.9))
    with pytest.raises(ValueError):
        loop.window_mean(t, t[:-1], (0, 10))
    with pytest.raises(ValueError):
        loop.window_slope(t, np.full_like(t, np.nan), (0, 10))
    with pytest.raises(ValueError):
        loop.window_mean(t, t, (5, 2))


def test_charge_current_ignores_sharing_between_c1_and_c2():
    c1, c2, current, width = 22e-12, 1.1e-12, 100e-6, 2e-9
    t = np.linspace(0, 40e-9, 4001)
    charge = current * width
    # after the pulse C2 holds it all, then shares it with C1 over 6 ns
    shared = 1 - np.exp(-np.clip(t - 10e-9, 0, None) / 6e-9)
    final = charge / (c1 + c2)
    v_cap = 0.6 + np.where(t > 10e-9, final * shared, 0.0)
    v_top = 0.6 + np.where(t > 10e-9, charge / c2 + (final - charge / c2) * shared, 0.0)
    got = loop.charge_current(t, v_top, v_cap, c1, c2, (5e-9, 20e-9), 1, width)
    assert got == pytest.approx(current, rel=1e-3)
    falling = loop.charge_current(t, 1.2 - v_top, 1.2 - v_cap, c1, c2, (5e-9, 20e-9), 1, width)
    assert falling == pytest.approx(-current, rel=1e-3)
    with pytest.raises(ValueError):
        loop.charge_current(t, v_top, v_cap, c1, c2, (5e-9, 20e-9), 0, width)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_mismatch_percent():
    assert loop.mismatch_pct(105.0, 95.0) == pytest.approx(10.0)
    assert loop.mismatch_pct(95.0, 105.0) == pytest.approx(10.0)


def test_worst_mismatch_in_either_order():
    pairs = [(100.0, 100.0), (1.0, 1.1), (50.0, 49.0)]
    assert loop.worst_mismatch(pairs) == pytest.approx(100 * 0.1 / 1.05)
    assert loop.worst_mismatch(pairs[::-1]) == pytest.approx(100 * 0.1 / 1.05)


def test_mismatch_rejects_a_dead_or_reversed_source():
    with pytest.raises(ValueError):
        loop.mismatch_pct(100.0, 0.0)
    with pytest.raises(ValueError):
        loop.mismatch_pct(-100.0, 100.0)
    with pytest.raises(ValueError):
        loop.worst_mismatch([])


# ---------------------------------------------------------------------------
# Filter extraction
# ---------------------------------------------------------------------------

def test_fit_filter_recovers_r_c1_c2():
    y = filter_admittance(FREQ, 5e3, 22e-12, 400.0, 1.1e-12)
    r, c1, r2, c2 = loop.fit_filter(FREQ, y)
    assert r == pytest.approx(5e3, rel=1e-3)
    assert c1 == pytest.approx(22e-12, rel=1e-3)
    assert c2 == pytest.approx(1.1e-12, rel=1e-2)


def test_fit_filter_catches_a_factor_of_two():
    y = filter_admittance(FREQ, 2.5e3, 44e-12, 400.0, 2.2e-12)
    r, c1, _, c2 = loop.fit_filter(FREQ, y)
    assert r == pytest.approx(2.5e3, rel=1e-3)
    assert c1 == pytest.approx(44e-12, rel=1e-3)
    assert c2 == pytest.approx(2.2e-12, rel=1e-2)


def test_fit_series_gives_the_short_resistance():
    w = 2 * np.pi * FREQ
    y = 1 / (150.0 + 1 / (1j * w * 22e-12))
    r, c = loop.fit_series(FREQ, y)
    assert r == pytest.approx(150.0, rel=1e-2)
    assert c == pytest.approx(22e-12, rel=1e-3)


def test_fit_filter_with_a_slow_c2_switch_and_shunt_capacitance():
    # ss, 1.14 V, -40 C with the first lf: 3.7 kOhm in the C2 switch leaves
    # 25 fF at vctrl as the only capacitance at 100 MHz, which a fit without Cp missed
    w = 2 * np.pi * FREQ
    y = filter_admittance(FREQ, 5.5e3, 25.5e-12, 3.7e3, 1.3e-12) + 1j * w * 25e-15
    r, c1, r2, c2 = loop.fit_filter(FREQ, y)
    assert r == pytest.approx(5.5e3, rel=1e-3)
    assert c1 == pytest.approx(25.5e-12, rel=1e-3)
    assert r2 == pytest.approx(3.7e3, rel=1e-2)
    assert c2 == pytest.approx(1.325e-12, rel=1e-2)


def test_fit_series_beside_shunt_capacitance():
    w = 2 * np.pi * FREQ
    y = 1 / (820.0 + 1 / (1j * w * 25.5e-12)) + 1j * w * 50e-15
    r, c = loop.fit_series(FREQ, y)
    assert r == pytest.approx(820.0, rel=1e-2)
    assert c == pytest.approx(25.5e-12, rel=1e-3)
    doubled = 1 / (1640.0 + 1 / (1j * w * 25.5e-12)) + 1j * w * 50e-15
    assert loop.fit_series(FREQ, doubled)[0] == pytest.approx(1640.0, rel=1e-2)


def test_fit_rejects_garbled_sweeps():
    y = filter_admittance(FREQ, 5e3, 22e-12, 400.0, 1.1e-12)
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ[::-1], y[::-1])
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ, np.conj(y))
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ[:3], y[:3])
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        loop.fit_filter(FREQ, bad)
    with pytest.raises(ValueError):
        loop.fit_series(FREQ, 1 / (1j * 2 * np.pi * FREQ * 1e-12) + 0 * y + 1e3)


# ---------------------------------------------------------------------------
# PLL formulas
# ---------------------------------------------------------------------------

def test_damping_of_the_design_point():
    # wn = sqrt(100 uA * 200 MHz/V / (4 * 22 pF)) = 15.08 Mrad/s
    assert loop.pll_damping(100e-6, 5e3, 22e-12) == pytest.approx(0.8292, rel=1e-3)
    assert loop.pll_damping(400e-6, 5e3, 22e-12) == pytest.approx(2 * 0.8292, rel=1e-3)


def test_bandwidth_matches_the_second_order_formula():
    i, r, c1 = 100e-6, 5e3, 22e-12
    zeta = loop.pll_damping(i, r, c1)
    wn = np.sqrt(i * loop.KVCO_HZ_PER_V / (loop.N_DIV * c1))
    a = 1 + 2 * zeta ** 2
    expected = wn * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi)
    assert loop.pll_bandwidth(i, r, c1, 0.0) == pytest.approx(expected, rel=2e-3)
    # a ripple capacitor of C1/20 adds some peaking, never a factor of two
    with_c2 = loop.pll_bandwidth(i, r, c1, c1 / 20)
    assert 0.9 * expected < with_c2 < 1.3 * expected


def test_bandwidth_scales_with_pump_current():
    low = loop.pll_bandwidth(50e-6, 5e3, 22e-12, 1.1e-12)
    high = loop.pll_bandwidth(200e-6, 5e3, 22e-12, 1.1e-12)
    assert high > 2.5 * low


def test_pll_formulas_reject_bad_values():
    with pytest.raises(ValueError):
        loop.pll_damping(0.0, 5e3, 22e-12)
    with pytest.raises(ValueError):
        loop.pll_bandwidth(100e-6, -5e3, 22e-12, 1e-12)
    with pytest.raises(ValueError):
        loop.pll_bandwidth(100e-6, 5e3, 22e-12, np.nan)


# ---------------------------------------------------------------------------
# Drive waveforms
# ---------------------------------------------------------------------------

def test_pwl_levels_and_edges():
    text = loop.pwl([(2.0, 4.0)], 1.2, edge=50e-12)
    values = [float(x) for x in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert (2e-9, 0.0) in points and (2.05e-9, 1.2) in points
    assert (4e-9, 1.2) in points and (4.05e-9, 0.0) in points


def test_pwl_starting_high_and_overlap():
    text = loop.pwl([(0.0, 3.0)], 1.2)
    assert text.startswith("pwl(0 1.2")
    with pytest.raises(ValueError):
        loop.pwl([(1.0, 3.0), (2.0, 4.0)], 1.2)
    with pytest.raises(ValueError):
        loop.pwl([], 1.2)


def test_pwl_with_a_deck_expression():
    text = loop.pwl([(2.0, 4.0), (6.0, 7.0)], "{vdd}")
    words = text[4:-1].split()
    points = list(zip(words[::2], words[1::2]))
    assert points[:3] == [("0", "0"), ("2e-09", "0"), ("2.05e-09", "{vdd}")]
    assert points[-2:] == [("7e-09", "{vdd}"), ("7.05e-09", "0")]


def test_drive_matches_the_pump_deck():
    drive = loop.hand_files()["loop_pump_drive.spice"]
    sources = re.findall(r"^Vs_(\w+) s_\1 0 pwl\(", drive, re.M)
    assert sorted(sources) == sorted(list(loop._steps()) + list(loop.lane_steps()))
    levels = {word for inside in re.findall(r"pwl\(([^)]*)\)", drive) for word in inside.split()[1::2]}
    assert levels == {"0", "{vdd}"}
    deck = spice.deck_path("loop_pump").read_text()
    resistors = re.findall(r"^Rs_(\w+)\s+s_\1\s+\1\s+1k$", deck, re.M)
    assert sorted(resistors) == sorted(sources)


def test_decks_take_the_bench_parameters():
    levels = loop._levels()
    text = spice.deck_text("loop_pump", dict(levels, tstop=f"{loop.T_END:g}n"))
    assert "tstop=153n" in text and "level1=0.6" in text
    assert "level2=0.85" in spice.deck_text("loop_filter", levels)


def test_admittance_sign_and_bad_columns():
    current = np.array([1e-6 + 2e-6j, -3e-6 + 4e-6j])
    y = loop._admittance({"frequency": np.ones(2), "i(vac_fa1)": current}, "Vac_fa1")
    assert np.allclose(y, -current)
    with pytest.raises(spice.SimError):
        loop._admittance({"i(vac_fa1)": current.real}, "Vac_fa1")
    with pytest.raises(spice.SimError):
        loop._admittance({"i(vac_fa0)": current}, "Vac_fa1")


def test_filter_deck_gives_the_filter(tmp_path):
    corner = spice.corner_from_env(workdir=tmp_path, corner="tt", blocks=loop.BLOCKS)
    ac = loop._filter(corner)
    freq = ac["frequency"]
    r, c1, _, c2 = loop.fit_filter(freq, loop._admittance(ac, "Vac_fa1"))
    assert 4e3 < r < 6e3
    assert 20e-12 < c1 < 28e-12
    assert 0.8e-12 < c2 < 1.6e-12
    short, _ = loop.fit_series(freq, loop._admittance(ac, "Vac_pl1"))
    assert short < 0.1 * r


def test_slice_windows_sit_inside_their_votes():
    steps = loop._steps()
    for i in range(loop.SLICES):
        up, down = loop.slice_windows(i)
        assert any(a < up[0] and up[1] < b for a, b in steps[f"up{i}"])
        assert any(a < down[0] and down[1] < b for a, b in steps[f"dn{i}"])
        assert not any(a < up[1] and up[0] < b for a, b in steps[f"dn{i}"])
