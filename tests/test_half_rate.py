# ---------------------------------------------------------------------------
# test_half_rate.py  the model at 1 Gb/s against known answers
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import compare, jtol, waveform
from model.data import HALF_RATE, DataSource
from model.link import Controls, Link, data_bits, prbs7_errors
from model.params import MUX_DELAY_ESTIMATE, ParamsError
from okapi import prbs
from tests.test_model_support import STEP_DT, STEP_LENGTH, synthetic_params

ROOT = Path(__file__).resolve().parent.parent
SWAP_PATCH = ROOT / "tests" / "faults" / "model_half_edges_swapped.patch"
UI = 1e-9
HALF = Controls(en=True, div_rst=False, band=6, fa_sel=False, vc_hold=False, half_rate=True)
OPEN = dict(pump_vote_up=0.0, pump_vote_dn=0.0)


def ramp_step(swing=0.8, rise=0.75e-9, delay=0.6e-9):
    """A channel-free step: a straight ramp over `rise`, no ringing and no tail."""
    t = np.arange(int(STEP_LENGTH / STEP_DT)) * STEP_DT
    return swing * np.clip((t - delay) / rise, 0, 1)


def half_wave(params, bits, start_phase):
    """A periodic pattern at 1 Gb/s, with ph0 sampling start_phase from its eye centre."""
    values = waveform.periodic(params, bits, [0, 1] * (len(bits) // 2), UI)
    centre, _ = waveform.eye_centre(values, waveform.PER_UI, UI, bits)
    origin = params.phase_delays[0] - (centre + start_phase) * UI
    origin -= len(bits) * UI * math.ceil((origin + 2 * UI) / (len(bits) * UI))
    return waveform.Waveform(values, waveform.PER_UI, UI, origin, centre)


def held_ring(params, wave, steps=3):
    link = Link(params, wave)
    link.preset(6, 0.6)
    return [link.step(HALF) for _ in range(steps)]


# ---------------------------------------------------------------------------
# Data and eye
# ---------------------------------------------------------------------------

def test_half_rate_data_has_a_unit_interval_of_1_ns():
    assert DataSource(rate=HALF_RATE).ui == pytest.approx(1e-9, rel=1e-12)
    assert DataSource(rate=HALF_RATE, ppm=1000).ui == pytest.approx(1e-9 / 1.001, rel=1e-12)
    assert DataSource(rate=HALF_RATE).half_rate and not DataSource().half_rate
    with pytest.raises(ValueError):
        DataSource(rate=3e9)
    with pytest.raises(ValueError):
        DataSource(rate="1e9")


def test_channel_free_pulse_gives_the_nrz_eye_of_1_ns():
    # a 0.75 ns ramp settles inside 1 ns, so the 1 Gb/s eye is the whole swing and one UI wide,
    # while at 2 Gb/s a lone bit reaches 2/3 of the swing and the eye keeps a third of it
    step = ramp_step()
    params = synthetic_params(victim_step=list(step), level_low=-0.4, level_high=0.4, **OPEN)
    victim, aggressor = prbs.prbs7(200, 0x5A), [0] * 200
    half = compare.lane_figures(params, victim, aggressor, 0.0, half_rate=True)
    full = compare.lane_figures(params, victim, aggressor, 0.0)
    assert half["eye_height_mv"] == pytest.approx(800, rel=0.01)
    assert half["eye_width_ui"] == pytest.approx(1.0, abs=0.03)
    assert full["eye_height_mv"] == pytest.approx(800 / 3, rel=0.03)
    assert half["sampling_margin_ui"] > 0.4


# ---------------------------------------------------------------------------
# Bus and data bits
# ---------------------------------------------------------------------------

def test_data_bits_are_the_even_bus_bits():
    assert data_bits(0b0101_0101_0101_0101, True) == (0xFF, 8)
    assert data_bits(0b1010_1010_1010_1010, True) == (0x00, 8)
    assert data_bits(0b0000_0000_0000_0011, True) == (0x01, 8)
    assert data_bits(0b1000_0000_0000_0000, False) == (0x8000, 16)


def test_one_wrong_bit_counts_three_times_and_a_zero_group_every_bit():
    # the wrong bit is counted in its own group and twice more in the next one
    bits = prbs.prbs7(127 * 2, 0x5A)
    groups = [sum(b << k for k, b in enumerate(bits[start:start + 8])) for start in (7, 15)]
    history = sum(b << k for k, b in enumerate(bits[:7]))

    def count(first):
        errors, after = prbs7_errors(history, first, 8)
        return errors + prbs7_errors(after, groups[1], 8)[0]
    assert count(groups[0]) == 0
    assert count(groups[0] ^ 0b1000) == 3
    assert prbs7_errors(history, 0, 8) == (8, 0)


def test_half_rate_bus_carries_data_on_its_even_bits():
    # a held ring at the eye centre: the even bits of every word continue the PRBS7, and the
    # odd bits are edge samples, which a checker of every bit would count wrong
    params = synthetic_params(up_step=0.0, dn_step=0.0, **OPEN)
    words = held_ring(params, half_wave(params, prbs.prbs7(254, 0x5A), 0.0), 40)
    history, errors, every = None, 0, []
    for word in words[2:]:
        value, count = data_bits(word.bits, True)
        if history is not None:
            errors += prbs7_errors(history, value, count)[0]
        history = value >> 1
        every.append(word.bits)
    assert errors == 0
    stream = [(w >> k) & 1 for w in every for k in range(16)]
    wrong = sum(stream[n] != stream[n - 7] ^ stream[n - 6] for n in range(7, len(stream)))
    assert wrong > 20


# ---------------------------------------------------------------------------
# Votes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("start, term", [(0.4, "up_step"), (-0.4, "dn_step")])
def test_clock_pattern_votes_move_the_ring_by_a_full_step(start, term):
    # 1010 at 1 Gb/s: both active slices vote every ring cycle and each drives two legs, so the
    # ring takes the whole step of four slices; a late sample votes up, an early one dn
    params = synthetic_params(up_step=0.0071, dn_step=-0.0043, random_offset=0.0014, **OPEN)
    words = held_ring(params, half_wave(params, [1, 0] * 64, start))
    step = getattr(params, term)
    moved = words[2].phase_ui - words[1].phase_ui
    assert moved == pytest.approx(-8 * step / (1 + step), rel=1e-6)


def test_half_rate_pump_charge_per_vote_doubles():
    params = synthetic_params(up_step=0.0, dn_step=0.0)
    link = Link(params, half_wave(params, [1, 0] * 64, 0.4))
    link.preset(6, 0.6)
    words = [link.step(HALF) for _ in range(3)]
    # two slices of two legs each, every ring cycle: four pump cells for 2 ns, 4 cycles a word
    rise = words[2].vctrl - words[1].vctrl
    assert rise == pytest.approx(4 * 4 * params.pump_vote_up / params.c1 * 2e-9, rel=0.02)


def test_votes_pull_toward_the_eye_centre_from_both_sides_at_half_rate():
    params = synthetic_params()
    bits = prbs.prbs7(254, 0x5A)
    for start in (0.4, -0.4):
        words = held_ring(params, half_wave(params, bits, start), 30)
        assert abs(words[-1].phase_ui) < 0.1


def test_mux_delay_defaults_to_its_estimate_and_is_checked():
    assert synthetic_params().half_rate_mux() == MUX_DELAY_ESTIMATE
    assert synthetic_params(mux_delay=30e-12).half_rate_mux() == pytest.approx(30e-12)
    assert synthetic_params(mux_delay=-20e-12).half_rate_mux() == pytest.approx(-20e-12)
    for value in (-30e-12, float("nan"), 2e-9, "80p"):
        with pytest.raises(ParamsError):
            synthetic_params(mux_delay=value)


def test_mux_delay_moves_the_vote_switch_later():
    def switch(params, half):
        link = Link(params, DataSource())
        cycles, eighth, before, _ = link._switches[half]
        return cycles + (eighth * 0.125 + before)
    params = synthetic_params(mux_delay=100e-12)
    assert switch(params, True) - switch(params, False) == pytest.approx(100e-12 / 2e-9, rel=1e-9)


# ---------------------------------------------------------------------------
# Jitter tolerance
# ---------------------------------------------------------------------------

def test_half_rate_error_count_is_zero_for_small_jitter_and_counts_eight_bits_a_cycle():
    params = synthetic_params()
    assert jtol.count_errors(params, 5e6, 0.1, settle=200, check=200, half_rate=True) == 0
    assert jtol.count_errors(params, 5e6, 8.0, settle=200, check=400, half_rate=True) > 0
    result = jtol.tolerance(params, 5e6, low=0.05, high=0.1, steps=0, settle=100, check=100,
                            half_rate=True)
    assert result.check_bits == 800 and result.settle_bits == 800


# ---------------------------------------------------------------------------
# Planted fault: the edge samples d1 and d3 swapped
# ---------------------------------------------------------------------------

PROBE = """
import sys
sys.path.insert(0, {root!r})
from tests.test_half_rate import half_wave, held_ring
from tests.test_model_support import synthetic_params
params = synthetic_params(up_step=0.0071, dn_step=-0.0043, pump_vote_up=0.0, pump_vote_dn=0.0)
words = held_ring(params, half_wave(params, [1, 1, 0, 0] * 32, 0.3))
print(words[2].phase_ui - words[1].phase_ui)
"""


def moved_by(root):
    result = subprocess.run([sys.executable, "-c", PROBE.format(root=str(root))], cwd=root,
                            capture_output=True, text=True, check=True)
    return float(result.stdout.strip().splitlines()[-1])


def test_swapped_edge_samples_are_caught(tmp_path):
    # a late sample of 1100 at 1 Gb/s must vote up and slow the data's phase; with d1 and d3
    # swapped, slice 0 takes its edge from before d0 and votes the other way
    for name in ("model", "okapi", "tests"):
        shutil.copytree(ROOT / name, tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__", "faults", "logic", "cases"))
    assert moved_by(ROOT) < -0.02
    subprocess.run(["patch", "-p1", "-s", "-i", str(SWAP_PATCH)], cwd=tmp_path, check=True)
    assert moved_by(tmp_path) > 0.0
