# ---------------------------------------------------------------------------
# test_lane.py  tests of the lane's received-bit reading
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches.blocks import vco
from okapi import lane, spice
from okapi.measure import MeasureError

VDD = 1.2
PERIOD = 4e-9


def demux_waves(words, points=40):
    """div2 and rx_data0..7 as the demux drives them: words change on the falling edge of div2."""
    t = np.arange(len(words) * points + 1) * PERIOD / points
    div2 = np.where((t % PERIOD) < PERIOD / 2, 0.0, VDD)
    data = {"time": t, "v(div2)": div2}
    index = np.minimum((t // PERIOD).astype(int), len(words) - 1)
    for k in range(8):
        data[f"v(rx_data{k})"] = np.array([words[i][k] for i in index], dtype=float) * VDD
    return data


def test_received_bits_in_time_order():
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, (6, 8))
    received, edges = lane.received_bits(demux_waves(words), VDD)
    assert edges.size == 6
    assert list(received) == list(words.reshape(-1))


def test_received_bits_see_a_swapped_word():
    words = np.zeros((4, 8), dtype=int)
    words[:, 0] = 1
    received, _ = lane.received_bits(demux_waves(words), VDD)
    assert list(received[:8]) == [1, 0, 0, 0, 0, 0, 0, 0]
    swapped = words[:, ::-1]
    received, _ = lane.received_bits(demux_waves(swapped), VDD)
    assert list(received[:8]) == [0, 0, 0, 0, 0, 0, 0, 1]


def test_received_bits_refuse_a_midrail_level():
    data = demux_waves(np.ones((4, 8), dtype=int))
    data["v(rx_data3)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(MeasureError):
        lane.received_bits(data, VDD)


def test_data_delay_places_the_sampling_phase():
    centred = lane.StartState(band=6, vctrl=0.6, clock_delay=3e-9, aperture=30e-12, eye_centre=0.5)
    late = lane.StartState(band=6, vctrl=0.6, clock_delay=3e-9, aperture=30e-12, eye_centre=0.5,
                           sample_phase=0.2)
    # sampling 0.2 UI late of the centre means the data was launched 0.2 UI earlier
    assert lane.data_delay(centred) - lane.data_delay(late) == pytest.approx(0.2 * lane.UI)
    sample = 3e-9 + 30e-12
    assert sample - lane.data_delay(centred) == pytest.approx(0.5 * lane.UI)


def test_simulated_bits_cover_the_check():
    # demux words as the lane at tt delivered them: first div2 rise at 2.68 ns, data launched at
    # 1.407 ns, received bits 16 behind the sent ones
    delay, first_rise = 1.407e-9, 2.682e-9
    sent, _ = lane.bits()

    def received_until(tstop):
        count = int((tstop - first_rise) // PERIOD) + 1
        stream = np.concatenate([np.zeros(16, dtype=int), sent])[:8 * count]
        return stream

    tstop = delay + lane.simulated_bits() * lane.UI
    errors, checked, shift = lane.measure.compare_bits(
        sent, received_until(tstop), lane.SETTLE_BITS, lane.CHECK_BITS, 24)
    assert (errors, checked, shift) == (0, lane.CHECK_BITS, 16)
    with pytest.raises(MeasureError):
        lane.measure.compare_bits(sent, received_until(tstop - 8 * lane.UI),
                                  lane.SETTLE_BITS, lane.CHECK_BITS, 24)


# ---------------------------------------------------------------------------
# Start in equilibrium
# ---------------------------------------------------------------------------

def clock_wave(periods, points=50, start=0.13e-9):
    """A 0 to VDD sine whose successive periods are `periods`, rising through VDD / 2 at `start`."""
    edges = start + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.linspace(0.0, edges[-1] + 0.5e-9, len(periods) * points + 200)
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(periods) - 1)
    phase = (t - edges[k]) / np.asarray(periods)[k]
    phase = np.where(t < edges[0], (t - edges[0]) / periods[0], phase)
    return t, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def test_first_periods_read_a_known_offset():
    t, v = clock_wave([lane.PERIOD / (1 + 1000e-6)] * 12)
    assert lane.first_periods_ppm(t, v, VDD) == pytest.approx(1000, abs=5)
    t, v = clock_wave([lane.PERIOD * (1 + 4000e-6)] * 12)
    assert lane.first_periods_ppm(t, v, VDD) == pytest.approx(-3984, abs=5)


def test_first_periods_see_a_doubled_period_and_only_the_first_eight():
    t, v = clock_wave([2 * lane.PERIOD] * 10)
    assert lane.first_periods_ppm(t, v, VDD) == pytest.approx(-500000, abs=50)
    slow_then_fast = [lane.PERIOD * 1.002] * 8 + [lane.PERIOD * 0.99] * 8
    t, v = clock_wave(slow_then_fast)
    assert lane.first_periods_ppm(t, v, VDD) == pytest.approx(1e6 / 1.002 - 1e6, abs=5)


def test_first_periods_refuse_a_short_or_garbled_clock():
    t, v = clock_wave([lane.PERIOD] * 7)
    with pytest.raises(MeasureError):
        lane.first_periods_ppm(t, v, VDD)
    t, v = clock_wave([lane.PERIOD] * 12)
    v[40] = np.nan
    with pytest.raises(MeasureError):
        lane.first_periods_ppm(t, v, VDD)
    with pytest.raises(MeasureError):
        lane.first_periods_ppm(t, np.full_like(t, VDD), VDD)


def test_c1_move_keeps_its_sign_and_size():
    t = np.linspace(0, 96e-9, 1000)
    rising = 0.6 + 4.5e-3 * t / t[-1] + 0.2e-3 * np.sin(2 * np.pi * t / lane.PERIOD) ** 2
    assert lane.c1_move_mv(t, rising) == pytest.approx(4.5, abs=1e-6)
    assert lane.c1_move_mv(t, rising[::-1].copy()) == pytest.approx(-4.5, abs=1e-6)
    assert lane.c1_move_mv(t, np.full_like(t, 0.55)) == 0


def test_c1_move_refuses_a_garbled_wave():
    t = np.linspace(0, 96e-9, 1000)
    v = np.full_like(t, 0.6)
    v[-1] = np.nan
    with pytest.raises(MeasureError):
        lane.c1_move_mv(t, v)
    with pytest.raises(MeasureError):
        lane.c1_move_mv(t, v[:10])
    with pytest.raises(MeasureError):
        lane.c1_move_mv(t[:1], v[:1])


def test_lane_saves_c1():
    assert "v(xlane.xlf.nc1)" in lane.SIGNALS


def test_supply_drop_reads_the_first_point():
    assert lane.check_drop(1.2, [1.19928, 1.1995]) == pytest.approx(0.72e-3)
    assert lane.check_drop(1.14, np.array([1.13952])) == pytest.approx(0.48e-3)
    for garbled in ([], [np.nan, 1.2], [1.2008], [1.17]):
        with pytest.raises(spice.SimError):
            lane.check_drop(1.2, garbled)


# ---------------------------------------------------------------------------
# Settle run of the ring under random votes
# ---------------------------------------------------------------------------

def parse_votes(text):
    """Each vote source's (times, levels) from a vote include."""
    sources = {}
    for line in text.splitlines():
        if line.startswith("v"):
            name = line.split()[0][1:]
            numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
            sources[name] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


def test_settle_votes_cancel_in_every_period():
    text = vco.vote_text(40e-9, 1.14)
    sources = parse_votes(text)
    assert sorted(sources) == [f"{d}{k}" for d in ("dn", "up") for k in range(4)]
    middles = (np.arange(20) + 0.75) * lane.PERIOD
    up = sum(np.interp(middles, *sources[f"up{k}"]) for k in range(4)) / 1.14
    dn = sum(np.interp(middles, *sources[f"dn{k}"]) for k in range(4)) / 1.14
    assert np.allclose(up, 1) and np.allclose(dn, 1)
    levels = np.concatenate([sources[name][1] for name in sources])
    assert set(np.round(levels, 6)) == {0.0, 1.14}
    assert vco.vote_text(40e-9, 1.14) == text
    assert vco.vote_text(40e-9, 1.14, seed=1) != text
    with pytest.raises(ValueError):
        vco.vote_text(-1e-9, 1.2)


def ring_wave(periods, points=40):
    t, v = clock_wave(list(periods), points)
    return {"time": t, "v(o0)": v}


def test_settled_part_keeps_the_last_periods():
    d = ring_wave([lane.PERIOD * (1 + 0.02 * np.exp(-k / 2)) for k in range(20)])
    late = vco.settled_part(d, VDD)
    edges = lane.measure.crossings(late["time"], late["v(o0)"], VDD / 2, "rise")
    assert edges.size == vco.SETTLE_PERIODS + 3
    assert late["time"][-1] == d["time"][-1]


def test_settled_part_refuses_a_ring_still_moving():
    # 600 ppm between the halves of the last eight periods, either way
    drift = [lane.PERIOD] * 12 + [lane.PERIOD * 1.0006] * 4
    with pytest.raises(spice.SimError):
        vco.settled_part(ring_wave(drift), VDD)
    with pytest.raises(spice.SimError):
        vco.settled_part(ring_wave(drift[:8] + drift[12:] + drift[8:12]), VDD)
    with pytest.raises(spice.SimError):
        vco.settled_part(ring_wave([lane.PERIOD] * 9), VDD)
    d = ring_wave([lane.PERIOD] * 16)
    d["v(o0)"][100] = np.nan
    with pytest.raises(MeasureError):
        vco.settled_part(d, VDD)
