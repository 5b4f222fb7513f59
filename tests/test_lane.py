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
# 1 Gb/s
# ---------------------------------------------------------------------------

def test_half_rate_data_bits_are_the_even_bits_of_each_byte():
    stream = np.array([1, 0, 1, 0, 0, 0, 1, 1,
                       0, 1, 0, 1, 1, 1, 0, 1])
    assert list(lane.data_bits(stream, True)) == [1, 1, 0, 1, 0, 0, 1, 0]
    assert list(lane.data_bits(stream, False)) == list(stream)

    # the odd bits, or a byte read backwards, give other bits
    assert list(lane.data_bits(stream[1:].tolist() + [0], True)) != [1, 1, 0, 1, 0, 0, 1, 0]
    reversed_bytes = stream.reshape(-1, 8)[:, ::-1].reshape(-1)
    assert list(lane.data_bits(reversed_bytes, True)) == [1, 0, 0, 0, 1, 1, 1, 1]


def test_half_rate_data_bits_refuse_a_partial_byte():
    for garbled in (np.ones(12, dtype=int), np.ones((2, 8), dtype=int)):
        with pytest.raises(MeasureError):
            lane.data_bits(garbled, True)
    with pytest.raises(MeasureError):
        lane.data_bits(np.ones(7, dtype=int), False)


def test_half_rate_received_bits_of_a_demux_wave():
    # data bits 0 to 3 of each byte are d0 and d2 of two ring cycles; the edges are their inverse
    data = np.array([[1, 0, 0, 1], [1, 1, 0, 0], [0, 1, 1, 1]])
    words = np.zeros((3, 8), dtype=int)
    words[:, 0::2] = data
    words[:, 1::2] = 1 - data
    received, edges = lane.received_bits(demux_waves(words), VDD)
    assert edges.size == 3
    assert list(lane.data_bits(received, True)) == list(data.reshape(-1))


def test_half_rate_data_delay_places_the_phase_in_the_1_ns_ui():
    late = lane.StartState(band=6, vctrl=0.6, clock_delay=3e-9, aperture=30e-12,
                           eye_centre=0.5, sample_phase=0.2, half_rate=True)
    full = lane.StartState(band=6, vctrl=0.6, clock_delay=3e-9, aperture=30e-12,
                           eye_centre=0.5, sample_phase=0.2)
    sample = 3e-9 + 30e-12
    assert late.ui == 1e-9 and full.ui == 500e-12
    assert sample - lane.data_delay(late) == pytest.approx(0.7e-9)
    assert sample - lane.data_delay(full) == pytest.approx(0.35e-9)

    # an early clock puts the launch whole 1 ns bits later, never before 1 ns
    early = lane.StartState(band=6, vctrl=0.6, clock_delay=1.2e-9, aperture=30e-12,
                            eye_centre=1.3, sample_phase=-0.1, half_rate=True)
    delay = lane.data_delay(early)
    assert 1e-9 <= delay < 2e-9
    assert (1.23e-9 - delay) / 1e-9 - 1.2 == pytest.approx(round((1.23e-9 - delay) / 1e-9 - 1.2))


HALF_DELAY = 1.37e-9
HALF_LATE = 0.1          # sampling phase from the eye centre, UI
HALF_LATENCY = 0.3e-9    # slicer input behind the launch
HALF_SHIFT = 6           # received data bits behind the sent ones


def half_lane_waves(victim, wobble=0.02, step=5e-12):
    """A lane at 1 Gb/s as the bench saves it: an ideal NRZ eye at the slicer input, ph0 to
    ph7 at 500 MHz whose ph0 and ph4 sample HALF_LATE after the eye centre, wobble UI later
    and earlier, rx_data bytes of d0 to d3 of two ring cycles, 5 mA of supply and C1
    rising by 1.2 mV."""
    ui = lane.HALF_UI
    tstop = HALF_DELAY + lane.simulated_bits() * ui
    t = np.arange(0.0, tstop + step, step)

    # slicer input: +-200 mV, 100 ps edges centred on the bit boundaries
    levels = np.where(np.asarray(victim) > 0, 0.2, -0.2)
    position = (t - HALF_DELAY - HALF_LATENCY) / ui
    index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
    before = levels[np.clip(index - 1, 0, len(levels) - 1)]
    into = position - np.floor(position)
    ramp = np.clip(into / 0.1 + 0.5, 0, 1)
    vs = np.where(into < 0.05, before + (levels[index] - before) * ramp, levels[index])
    vs = np.where(position < 0, levels[0], vs)
    data = {"time": t, "v(xlane.vs_p)": vs / 2, "v(xlane.vs_n)": -vs / 2}

    # ring phases, ph0 late and ph4 early of HALF_LATE after the eye centre by the wobble
    first = HALF_DELAY + HALF_LATENCY + (0.5 + HALF_LATE) * ui
    shift = {0: wobble * ui, 4: -wobble * ui}
    for k in range(8):
        rise = first + k * lane.PERIOD / 8 + shift.get(k, 0.0)
        data[f"v(xlane.ph{k})"] = VDD / 2 * (1 + np.sin(2 * np.pi * (t - rise) / lane.PERIOD))

    # demux bytes on div2, 4 ns a byte, the edge bits the inverse of the data
    div2_period = 2 * lane.PERIOD
    data["v(div2)"] = np.where((t % div2_period) < div2_period / 2, 0.0, VDD)
    count = int(t[-1] // div2_period) + 1
    stream = np.concatenate([np.zeros(HALF_SHIFT, dtype=int), victim])[:4 * count]
    stream = np.concatenate([stream, np.zeros(4 * count - stream.size, dtype=int)])
    words = np.zeros((count, 8), dtype=int)
    words[:, 0::2] = stream.reshape(count, 4)
    words[:, 1::2] = 1 - stream.reshape(count, 4)
    word = np.minimum((t // div2_period).astype(int), count - 1)
    for k in range(8):
        data[f"v(rx_data{k})"] = words[word, k] * VDD
    data["i(vsup)"] = np.full_like(t, -5e-3)
    data["v(xlane.xlf.nc1)"] = 0.6 + 1.2e-3 * t / t[-1]
    return data


@pytest.fixture(scope="module")
def half_figures():
    from types import SimpleNamespace

    victim, _ = lane.bits()
    state = lane.StartState(band=6, vctrl=0.6, half_rate=True, sample_phase=0.05)
    data = half_lane_waves(victim)
    return lane.figures(data, SimpleNamespace(vdd=VDD), state, HALF_DELAY, victim), data, state


def test_half_rate_figures_read_the_data_bits(half_figures):
    figures, _, _ = half_figures
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == lane.CHECK_BITS


def test_half_rate_eye_and_sampling_track_are_in_the_1_ns_ui(half_figures):
    figures, _, _ = half_figures
    assert figures["eye_height_mv"] == pytest.approx(400, abs=1)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    # samples 0.1 UI late of the centre, 0.02 UI each way on alternate ones
    assert figures["lock_point_ui"] == pytest.approx(HALF_LATE, abs=0.005)
    assert figures["dither_uipp"] == pytest.approx(0.04, abs=0.005)
    assert figures["sampling_margin_ui"] == pytest.approx(0.5 - HALF_LATE - 0.02, abs=0.01)
    assert figures["walk_ui"] == pytest.approx(HALF_LATE - 0.05, abs=0.005)
    assert figures["first_periods_ppm"] == pytest.approx(0, abs=100)
    assert figures["freq_error_bits0_31_ppm"] == pytest.approx(0, abs=100)
    assert figures["c1_move_mv"] == pytest.approx(1.2, abs=1e-6)
    # 1.2 V and 5 mA over 127 bits of 1 ns
    assert figures["energy_pj_per_bit"] == pytest.approx(6.0, rel=1e-3)


def test_half_rate_figures_fail_at_the_full_rate_ui(half_figures):
    from dataclasses import replace
    from types import SimpleNamespace

    _, data, state = half_figures
    victim, _ = lane.bits()
    try:
        figures = lane.figures(data, SimpleNamespace(vdd=VDD), replace(state, half_rate=False),
                               HALF_DELAY, victim)
    except MeasureError:
        return
    assert figures["bit_errors"] > 10 or figures["sampling_margin_ui"] < 0.2


def test_half_rate_figures_refuse_a_missing_or_garbled_wave(half_figures):
    from types import SimpleNamespace

    _, data, state = half_figures
    victim, _ = lane.bits()
    missing = {name: wave for name, wave in data.items() if name != "v(xlane.ph4)"}
    with pytest.raises(KeyError):
        lane.figures(missing, SimpleNamespace(vdd=VDD), state, HALF_DELAY, victim)
    garbled = dict(data)
    garbled["v(xlane.ph4)"] = data["v(xlane.ph4)"].copy()
    garbled["v(xlane.ph4)"][5000] = np.nan
    with pytest.raises(MeasureError):
        lane.figures(garbled, SimpleNamespace(vdd=VDD), state, HALF_DELAY, victim)
    midrail = dict(data, **{"v(rx_data2)": np.full_like(data["time"], VDD / 2)})
    with pytest.raises(MeasureError):
        lane.figures(midrail, SimpleNamespace(vdd=VDD), state, HALF_DELAY, victim)


def test_half_rate_deck_drives_half_rate_and_the_1_ns_bits():
    victim, aggressor = lane.bits()
    state = lane.StartState(band=6, vctrl=0.6, half_rate=True, clock_delay=3e-9)
    body = lane.lane_body(state, 1.4e-9, victim, aggressor)
    assert "Vctl_half_rate ctl_half_rate 0 {1*vdd}" in body
    # the second victim edge lies 1 ns bits after the first
    full = lane.lane_body(lane.StartState(band=6, vctrl=0.6), 1.4e-9, victim, aggressor)
    assert "Vctl_half_rate ctl_half_rate 0 {0*vdd}" in full
    assert lane.run_folder(True) == "lane_half" and lane.run_folder(False) == "lane"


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


# ---------------------------------------------------------------------------
# Eye plot from a run's folder
# ---------------------------------------------------------------------------

def test_eye_plot_reads_the_half_rate_start_from_its_own_figures(tmp_path):
    from benches import plot_eye

    folder = tmp_path / "spec" / "lane" / "tt"
    (folder / "lane_half").mkdir(parents=True)
    (folder / "lane_half" / "out.txt").write_text("time v(x)\n0 0\n1e-9 1\n")
    start = {"start_band": 6, "start_vctrl_v": 0.6087, "start_clock_delay_ps": 279.2,
             "start_aperture_ps": 32.4, "start_eye_centre_ui": 1.8, "start_phase_ui": -0.012,
             "eye_height_mv": 700.5, "eye_width_ui": 0.90, "bit_errors": 0}
    lines = [f"{name} = {value}" for name, value in start.items()]
    lines += [f"half_{name} = {value}" for name, value in
              dict(start, start_eye_centre_ui=1.14, start_phase_ui=0.0001,
                   eye_height_mv=706.2).items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")

    data, figures, state = plot_eye.from_run(tmp_path, "tt", half_rate=True)
    assert state.half_rate and state.eye_centre == 1.14 and state.sample_phase == 0.0001
    assert figures["eye_height_mv"] == 706.2
    assert list(data["v(x)"]) == [0, 1]

    # a run without the 1 Gb/s transient's figures can't give its eye
    (folder / "command.log").write_text("\n".join(lines[:len(start)]) + "\n")
    with pytest.raises(SystemExit, match="half_start_band"):
        plot_eye.from_run(tmp_path, "tt", half_rate=True)
