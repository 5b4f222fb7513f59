# ---------------------------------------------------------------------------
# test_slicer.py  tests of the slicer offset and aperture measurements
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import offsets
from benches.blocks import slicer
from okapi import spice

VDD = 1.2
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def corner(tmp_path):
    return spice.Corner("tt", VDD, 27, 1.0, Path("header.spice"), Path("cells.spice"), tmp_path)


def number(word):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", word.lower())
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def pwl_of(text, source="Vdiff"):
    """Times and values of a PWL source, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(l for l in joined.splitlines() if l.startswith(source + " "))
    values = np.array([number(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()])
    return values[0::2], values[1::2]


def param_of(text, name):
    line = next(l for l in text.splitlines() if l.startswith(".param"))
    return number(re.search(rf"\b{name}=(\S+)", line).group(1))


def stop_of(text):
    word = re.search(r"^tran \S+ (\S+)", text, re.M).group(1)
    return param_of(text, "tstop") if word == "$&tstop" else number(word)


def ideal_slicer(t, diff_t, diff_v, edges, instant, offset):
    """q of a slicer that samples diff at edge + instant and holds until the next edge."""
    q = np.zeros_like(t)
    for k, edge in enumerate(edges):
        level = np.interp(edge + instant, diff_t, diff_v)
        stop = edges[k + 1] if k + 1 < len(edges) else np.inf
        q[(t >= edge + instant + 50e-12) & (t < stop + instant + 50e-12)] = VDD if level > offset else 0.0
    return q


def clock_wave(t, edges, shift):
    """Full-rail clock whose rising vdd/2 crossings lie at edge + shift, 50 ps edges."""
    phase = np.mod(t - edges[0] - shift + 25e-12, slicer.PERIOD)
    rise = np.clip(phase / 50e-12, 0, 1)
    fall = np.clip((phase - slicer.PERIOD / 2) / 50e-12, 0, 1)
    return VDD * (rise - fall)


# ---------------------------------------------------------------------------
# Offset extraction
# ---------------------------------------------------------------------------
LEVELS = np.arange(-10, 11) * 1e-3


def test_flip_level_rising_sweep():
    assert offsets.flip_level(LEVELS, LEVELS > 3.2e-3) == pytest.approx(3.5e-3)


def test_flip_level_falling_sweep():
    down = LEVELS[::-1]
    assert offsets.flip_level(down, down > -4.2e-3) == pytest.approx(-4.5e-3)


def test_flip_level_with_dither_counts_decisions():
    high = LEVELS > 2.5e-3
    high[12] = True     # 2 mV reads high once
    high[13] = False    # and 3 mV low once
    assert offsets.flip_level(LEVELS, high) == pytest.approx(2.5e-3)


def test_flip_level_rejects_wide_dither():
    high = LEVELS > 0
    high[4] = True      # -6 mV reads high once
    with pytest.raises(ValueError, match="dithers"):
        offsets.flip_level(LEVELS, high, band=5e-3)


def test_flip_level_never_flips_raises():
    with pytest.raises(ValueError, match="never flips"):
        offsets.flip_level(LEVELS, np.zeros(LEVELS.size, bool))
    with pytest.raises(ValueError, match="never flips"):
        offsets.flip_level(LEVELS, np.ones(LEVELS.size, bool))


def test_flip_level_swapped_sign_raises():
    with pytest.raises(ValueError, match="sign swapped"):
        offsets.flip_level(LEVELS, LEVELS < 3.2e-3)


def test_flip_level_garbled_input_raises():
    with pytest.raises(ValueError):
        offsets.flip_level(LEVELS, LEVELS[:-1] > 0)
    with pytest.raises(ValueError):
        offsets.flip_level(np.r_[LEVELS, 0.0], np.r_[LEVELS, 0.0] > 0)


def test_offset_averages_the_two_directions():
    down = LEVELS[::-1]
    # 2 mV of hysteresis around a 3 mV offset
    value = offsets.offset(LEVELS, LEVELS > 4.2e-3, down, down > 1.2e-3)
    assert value == pytest.approx(3e-3)


def test_worst_takes_largest_magnitude_in_both_orders():
    assert offsets.worst([0.002, -0.009, 0.004]) == pytest.approx(0.009)
    assert offsets.worst([0.004, -0.009, 0.002][::-1]) == pytest.approx(0.009)
    assert offsets.worst([0.009, -0.002]) == pytest.approx(0.009)
    assert offsets.worst([-0.002, 0.009]) == pytest.approx(0.009)


def test_worst_rejects_empty_or_nan():
    with pytest.raises(ValueError):
        offsets.worst([])
    with pytest.raises(ValueError):
        offsets.worst([0.001, np.nan])


def test_offsets_deck_holds_the_sweep_at_each_edge():
    deck = spice.deck_text("offsets")
    t, v = pwl_of(deck)
    levels = offsets.sweep_levels()
    edges = offsets.FIRST_EDGE + np.arange(levels.size) * offsets.PERIOD
    for shift in (-0.4e-9, 0.0, offsets.SETTLE):
        assert np.allclose(np.interp(edges + shift, t, v), levels, atol=1e-9)
    assert stop_of(deck) >= edges[-1] + offsets.SETTLE
    assert param_of(deck, "sweep") == 1


def test_sweep_levels_cover_both_signs_monotonically():
    levels = offsets.sweep_levels()
    assert np.all(np.diff(levels) > 0)
    assert levels[0] == pytest.approx(-levels[-1])
    assert levels[-1] >= 50e-3


def test_decisions_reads_q_and_rejects_invalid_pairs():
    t = np.linspace(0, 4e-9, 401)
    q = np.where(t < 2e-9, 0.0, VDD)
    assert list(slicer.decisions(t, q, VDD - q, [1e-9, 3e-9], VDD)) == [False, True]
    with pytest.raises(ValueError, match="not a valid decision"):
        slicer.decisions(t, q, q, [3e-9], VDD)
    with pytest.raises(ValueError, match="outside"):
        slicer.decisions(t, q, VDD - q, [5e-9], VDD)


def ideal_run(thresholds):
    """Stand-in for ngspice: ideal slicers with the given offsets on the deck's own staircase."""
    def fake_run(corner, name, deck, output="out.txt", files=None):
        diff_t, diff_v = pwl_of(deck)
        diff_v = diff_v * param_of(deck, "sweep")
        stop = stop_of(deck)
        t = np.arange(0, stop, 5e-12)
        edges = np.arange(offsets.FIRST_EDGE, stop, offsets.PERIOD)
        data = {"time": t}
        for k, value in enumerate(thresholds):
            q = ideal_slicer(t, diff_t, diff_v, edges, 20e-12, value)
            data[f"v(q{k})"], data[f"v(qb{k})"] = q, VDD - q
        return data
    return fake_run


def test_offsets_measure_on_ideal_slicers(tmp_path, monkeypatch):
    truth = np.array([3e-3, -7e-3, 0.0, 12e-3, -1e-3, 5e-3, -15e-3, 2e-3])

    monkeypatch.setattr(offsets.spice, "run", ideal_run(truth))
    found = offsets.measure(corner(tmp_path))
    # 2 mV steps near zero, so each offset is known within half a step
    assert np.allclose(found, truth, atol=1.01e-3)
    assert offsets.worst(found) == pytest.approx(15e-3, abs=1.01e-3)


def test_offsets_measure_fails_when_a_slicer_never_flips(tmp_path, monkeypatch):
    stuck = [0.2 if k == 5 else 0.0 for k in range(offsets.SLICERS)]
    monkeypatch.setattr(offsets.spice, "run", ideal_run(stuck))
    with pytest.raises(ValueError, match="never flips"):
        offsets.measure(corner(tmp_path))


# ---------------------------------------------------------------------------
# Delay and aperture extraction
# ---------------------------------------------------------------------------
def test_first_crossing_distinguishes_rise_and_fall():
    t = np.linspace(0, 2e-9, 2001)
    v = VDD * (0.5 + 0.5 * np.cos(2 * np.pi * 1e9 * t))
    assert slicer.first_crossing(t, v, VDD / 2, "rise", 0, 2e-9) == pytest.approx(0.75e-9, abs=1e-13)
    assert slicer.first_crossing(t, v, VDD / 2, "fall", 0, 2e-9) == pytest.approx(0.25e-9, abs=1e-13)
    assert slicer.first_crossing(t, v, VDD / 2, "fall", 0.3e-9, 2e-9) == pytest.approx(1.25e-9, abs=1e-13)


def test_first_crossing_raises_without_an_edge():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no rise crossing"):
        slicer.first_crossing(t, np.zeros_like(t), VDD / 2, "rise", 0, 1e-9)


def test_first_crossing_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        slicer.first_crossing([0.0], [0.0], 0.5, "rise", 0, 1)
    with pytest.raises(ValueError):
        slicer.first_crossing([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5, "rise", 0, 1)
    with pytest.raises(ValueError):
        slicer.first_crossing([0.0, 1.0], [0.0, np.nan], 0.5, "rise", 0, 1)


def test_flip_delay_known_instant():
    delays = np.arange(-50, 51, 10) * 1e-12
    centre, bracket = slicer.flip_delay(delays, delays < 23e-12)
    assert centre == pytest.approx(25e-12)
    assert bracket == pytest.approx((20e-12, 30e-12))


def test_flip_delay_raises_outside_sweep_or_swapped():
    delays = np.arange(-50, 51, 10) * 1e-12
    with pytest.raises(ValueError, match="outside"):
        slicer.flip_delay(delays, np.ones(delays.size, bool))
    with pytest.raises(ValueError, match="outside"):
        slicer.flip_delay(delays, np.zeros(delays.size, bool))
    with pytest.raises(ValueError, match="outside"):
        slicer.flip_delay(delays, delays > 23e-12)
    with pytest.raises(ValueError):
        slicer.flip_delay(delays[::-1], delays < 23e-12)


def test_delay_deck_holds_the_pattern_at_each_edge():
    deck = spice.deck_text("slicer_delay", {"vcm": 0.75})
    t, v = pwl_of(deck)
    levels = slicer.DELAY_PATTERN
    edges = np.array([slicer._edge(k) for k in range(len(levels))])
    assert np.allclose(np.interp(edges + 0.3e-9, t, v), levels)
    assert np.allclose(np.interp(edges - 0.4e-9, t, v), levels)
    assert stop_of(deck) == pytest.approx(slicer._edge(len(levels)))
    assert param_of(deck, "vcm") == pytest.approx(0.75)


def delay_run(tcq, offset=0.0, supply=None):
    """Stand-in for ngspice: a slicer whose q follows the clock by tcq[(mV, sign)], and a
    supply current of supply(vcm)."""
    def fake_run(corner, name, deck, output="out.txt", files=None):
        diff_t, diff_v = pwl_of(deck)
        vcm = param_of(deck, "vcm")
        stop = stop_of(deck)
        t = np.arange(0, stop, 1e-12)
        edges = np.arange(slicer.FIRST_EDGE, stop - 1e-12, slicer.PERIOD)
        q = np.zeros_like(t)
        for k, edge in enumerate(edges):
            level = np.interp(edge, diff_t, diff_v)
            delay = tcq.get((round(abs(level) * 1e3), np.sign(level)), 100e-12)
            q[t >= edge + delay] = VDD if level > offset else 0.0
        current = np.full_like(t, -(supply or (lambda _: 1e-4))(vcm))
        return {"time": t, "v(clk)": clock_wave(t, edges, 0.0), "v(q)": q,
                "v(qb)": VDD - q, "i(vdd)": current}
    return fake_run


@pytest.mark.parametrize("rise, fall", [(150e-12, 170e-12), (170e-12, 150e-12)])
def test_run_delay_takes_the_slower_edge_and_the_power(tmp_path, monkeypatch, rise, fall):
    tcq = {(20, 1): rise, (20, -1): fall, (200, 1): fall - 40e-12, (200, -1): rise - 40e-12}
    monkeypatch.setattr(slicer.spice, "run", delay_run(tcq))
    found, resolved, power = slicer.run_delay(corner(tmp_path), 0.85, "delay")
    assert found[20] == pytest.approx(170e-12, abs=2e-12)
    assert found[200] == pytest.approx(130e-12, abs=2e-12)
    assert resolved
    assert power == pytest.approx(120e-6, rel=1e-6)


def test_run_delay_flags_an_unresolved_5mv_input(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer.spice, "run", delay_run({}, offset=8e-3))
    _, resolved, _ = slicer.run_delay(corner(tmp_path), 0.85, "delay")
    assert not resolved


def test_run_delay_fails_when_q_never_switches(tmp_path, monkeypatch):
    fake = delay_run({})

    def stuck(*args, **kwargs):
        data = fake(*args, **kwargs)
        data["v(q)"] = np.zeros_like(data["time"])
        data["v(qb)"] = np.full_like(data["time"], VDD)
        return data

    monkeypatch.setattr(slicer.spice, "run", stuck)
    with pytest.raises(ValueError, match="no rise crossing"):
        slicer.run_delay(corner(tmp_path), 0.85, "delay")


def test_hand_files_give_the_first_aperture_round():
    files = slicer.hand_files()
    assert set(files) == {slicer.APERTURE_DATA}
    t, v = pwl_of(files[slicer.APERTURE_DATA])
    assert np.all(np.diff(t) > 0)
    assert np.max(np.abs(v)) == pytest.approx(slicer.APERTURE_STEP)
    deck = spice.deck_text("slicer_aperture")
    assert stop_of(deck) == pytest.approx(slicer._edge(4 * slicer.APERTURE_POINTS))
    assert t[-1] < stop_of(deck)


@pytest.mark.parametrize("instant, shift", [(23e-12, 7e-12), (-12e-12, 0.0), (41e-12, 15e-12)])
def test_aperture_on_an_ideal_slicer(tmp_path, monkeypatch, instant, shift):
    def fake_run(corner, name, deck, output="out.txt", files=None):
        diff_t, diff_v = pwl_of(files[slicer.APERTURE_DATA])
        stop = stop_of(deck)
        t = np.arange(0, stop, 1e-12)
        edges = np.arange(slicer.FIRST_EDGE, stop, slicer.PERIOD)
        q = ideal_slicer(t, diff_t, diff_v, edges, shift + instant, 0.0)
        return {"time": t, "v(clk)": clock_wave(t, edges, shift), "v(q)": q, "v(qb)": VDD - q}

    monkeypatch.setattr(slicer.spice, "run", fake_run)
    assert slicer.aperture(corner(tmp_path)) == pytest.approx(instant, abs=1e-12)
