# ---------------------------------------------------------------------------
# test_tx.py  PRBS7 and bench transmitter text
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from okapi import prbs, spice, tx

UI = 500e-12
EDGE = 30e-12
DELAY = 1.2e-9


def reference_prbs7(count):
    """Plain recurrence b[n] = b[n-7] ^ b[n-6] from seven ones."""
    bits = [1] * 7
    while len(bits) < count + 7:
        bits.append(bits[-7] ^ bits[-6])
    return bits[7:]


def pwl_of(text, name):
    """Times and values of the PWL source `name` in bench text."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.M | re.S)
    if match is None:
        raise ValueError(f"no PWL source {name}")
    numbers = [float(v) for v in re.sub(r"^\+", " ", match.group(1), flags=re.M).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def element_names(text):
    return [line.split()[0] for line in text.splitlines()
            if line and line[0].upper() in "RCLVEKX"]


# ---------------------------------------------------------------------------
# PRBS7
# ---------------------------------------------------------------------------
def test_prbs7_known_sequence():
    assert prbs.prbs7(20) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert prbs.prbs7(300) == reference_prbs7(300)


def test_prbs7_period_and_ones():
    assert prbs.self_check()
    bits = prbs.prbs7(127, seed=0x2B)
    assert sum(bits) == 64
    assert prbs.prbs7(254, seed=0x2B)[127:] == bits
    assert bits != prbs.prbs7(127)
    for n in range(7, 127):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_self_check_catches_a_wrong_generator(monkeypatch):
    monkeypatch.setattr(prbs, "prbs7", lambda count, seed=0x7F: [1] * count)
    with pytest.raises(AssertionError):
        prbs.self_check()
    monkeypatch.setattr(prbs, "prbs7", lambda count, seed=0x7F: ([1] * 63 + [0] * 64) * 2)
    with pytest.raises(AssertionError):
        prbs.self_check()


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True, "7f", None])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.0, "10", None])
def test_prbs7_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs.prbs7(count)


# ---------------------------------------------------------------------------
# NRZ edges and levels
# ---------------------------------------------------------------------------
def test_edges_sit_on_bit_boundaries():
    bits = [1, 0, 0, 1, 1, 0]
    points = tx.nrz_points(bits, DELAY, UI, EDGE)
    times = np.array([p[0] for p in points])
    levels = np.array([p[1] for p in points])
    assert points[0] == (0.0, 0.0)

    centres = DELAY + (np.arange(len(bits)) + 0.5) * UI
    assert list(np.interp(centres, times, levels)) == [1, -1, -1, 1, 1, -1]

    # 50 % crossings of every full edge at delay + k * ui, 0-100 % in EDGE
    for k in (1, 3, 5):
        boundary = DELAY + k * UI
        assert abs(np.interp(boundary, times, levels)) < 1e-9
        assert abs(np.interp(boundary - EDGE / 2, times, levels)) == pytest.approx(1.0)
        assert abs(np.interp(boundary + EDGE / 2, times, levels)) == pytest.approx(1.0)
        assert abs(np.interp(boundary + EDGE / 4, times, levels)) == pytest.approx(0.5)

    # first edge runs from the mid level
    assert np.interp(DELAY - EDGE / 2, times, levels) == 0.0
    assert np.interp(DELAY + EDGE / 2, times, levels) == 1.0


def test_bench_levels_and_polarity():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    text = tx.bench_text(bits, [0, 1, 1, 0], DELAY, vdd_node=None)
    tp, vp = pwl_of(text, "Vbtx_vp")
    tn, vn = pwl_of(text, "Vbtx_vn")
    centres = DELAY + (np.arange(len(bits)) + 0.5) * UI
    p = np.interp(centres, tp, vp)
    n = np.interp(centres, tn, vn)
    signs = np.where(np.array(bits) == 1, 1.0, -1.0)

    # 0.4 V per side open circuit, 0.8 V differential, half of that at a matched load
    assert p == pytest.approx(0.4 * signs, abs=1e-6)
    assert n == pytest.approx(-0.4 * signs, abs=1e-6)
    assert np.ptp(p - n) / 2 == pytest.approx(0.8, abs=1e-6)
    assert vp[0] == 0.0 and vn[0] == 0.0
    assert re.search(r"^Rbtx_vp\s+\S+\s+\S+\s+50\s*$", text, re.M)
    assert re.search(r"^Cbtx_padvp\s+\S+\s+0\s+2e-13\s*$", text, re.M)


def test_bench_wiring():
    text = tx.bench_text([1, 0], None, DELAY, rx_p="padp", rx_n="padn")
    names = element_names(text)
    assert len(names) == len(set(names))
    assert all(name[1:].lower().startswith("btx_") for name in names)
    chan = [line for line in text.splitlines() if line.startswith("Xbtx_chan")][0].split()
    assert chan[-1] == "channel"
    assert chan[3:5] == ["padp", "padn"]
    assert "Ebtx_cm    btx_cm  0  vdd 0  0.5" in text
    assert f".include {tx.CHANNEL}" in text
    assert ".include" not in tx.bench_text([1, 0], None, DELAY, channel=None)
    _, quiet = pwl_of(text, "Vbtx_ap")
    assert np.all(quiet == 0.0)
    as_array = tx.bench_text(np.array([1, 0]), np.array([0, 1]), DELAY, vdd_node=None)
    assert pwl_of(as_array, "Vbtx_vp")[1].max() == pytest.approx(0.4)


def test_aggressor_timing():
    text = tx.bench_text([1, 0], [1, 0], DELAY, aggressor_delay_s=DELAY + UI / 2)
    tv, vv = pwl_of(text, "Vbtx_vp")
    ta, va = pwl_of(text, "Vbtx_ap")
    assert np.interp(DELAY + UI, tv, vv) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(DELAY + 1.5 * UI, ta, va) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("kwargs", [
    dict(victim_bits="0101"),
    dict(victim_bits=[0, 2, 1]),
    dict(victim_bits=[]),
    dict(victim_bits=None),
    dict(victim_bits=[True, False]),
    dict(victim_bits=[0.5, 1]),
    dict(aggressor_bits=[1, -1]),
    dict(aggressor_bits=[]),
    dict(delay_s=0.0),
    dict(delay_s=10e-12),
    dict(delay_s=float("nan")),
    dict(delay_s="1n"),
    dict(ui=0.0),
    dict(edge=600e-12),
    dict(edge=-30e-12),
    dict(rx_p="rxn"),
    dict(rx_p="rx p"),
    dict(rx_n=""),
    dict(rx_n="0"),
    dict(vdd_node="v dd"),
])
def test_garbled_input_raises(kwargs):
    args = dict(victim_bits=[1, 0, 1], aggressor_bits=[0, 1], delay_s=DELAY)
    args.update(kwargs)
    with pytest.raises(ValueError):
        tx.bench_text(**args)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def test_bench_through_channel():
    bits = [1] * 16 + [0] * 16 + [1, 0] * 4
    text = tx.bench_text(bits, prbs.prbs7(len(bits), seed=0x2B), DELAY)
    body = text + """
Vdd    vdd  0    1.2
Vcm    vcm  0    0.8
Rtp    rxp  vcm  50
Rtn    rxn  vcm  50
Cpp    rxp  0    200f
Cpn    rxn  0    200f
"""
    c = spice.corner_from_env(workdir="/tmp/okapi_runs/channel/test/bench", corner="tt")
    stop = DELAY + len(bits) * UI
    wave = spice.run(c, "bench", c.deck("bench transmitter", body, f"tran 2p {stop!r}",
                                        ["v(rxp)", "v(rxn)", "v(btx_vpd)", "v(btx_vnd)"]))
    t = wave["time"]
    rx = wave["v(rxp)"] - wave["v(rxn)"]
    near = wave["v(btx_vpd)"] - wave["v(btx_vnd)"]

    def at(seconds):
        return float(np.interp(seconds, t, rx))

    # Late in each long run the pads sit near the DC level, 0.4 V less the
    # channel's DC resistance, and the common mode stays at vcm.
    assert at(DELAY + 15.5 * UI) == pytest.approx(0.37, abs=0.02)
    assert at(DELAY + 31.5 * UI) == pytest.approx(-0.37, abs=0.02)
    assert float(np.interp(DELAY + 15.5 * UI, t, near)) == pytest.approx(0.42, abs=0.02)
    assert np.interp(DELAY + 15.5 * UI, t, (wave["v(rxp)"] + wave["v(rxn)"]) / 2) == \
        pytest.approx(0.8, abs=0.01)
    assert at(DELAY / 2) == pytest.approx(0.0, abs=1e-3)
