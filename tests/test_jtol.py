# ---------------------------------------------------------------------------
# test_jtol.py  jitter tolerance on the model against known answers
# ---------------------------------------------------------------------------
import csv
import json

import pytest

from benches import jtol_sweep
from model import jtol, waveform
from model.data import DataSource
from okapi import prbs
from tests.test_model_support import synthetic_params

SHORT = dict(settle=64, check=512)


def dead_loop(**changes):
    return synthetic_params(up_step=0.0, dn_step=0.0, pump_vote_up=0.0, pump_vote_dn=0.0,
                            **changes)


def words_of(bits):
    return [sum(bit << k for k, bit in enumerate(bits[i:i + 16])) for i in range(0, len(bits), 16)]


def checked(words):
    history = words[0] >> 9
    total = 0
    for word in words[1:]:
        found, history = jtol.word_errors(word, history)
        total += found
    return total


# ---------------------------------------------------------------------------
# Error count
# ---------------------------------------------------------------------------

def test_clean_prbs7_has_no_errors():
    assert checked(words_of(prbs.prbs7(16 * 40, 0x5A))) == 0


@pytest.mark.parametrize("position", [16 * 5, 16 * 5 + 15, 16 * 9 + 7])
def test_one_wrong_bit_counts_three_times(position):
    bits = prbs.prbs7(16 * 40, 0x5A)
    bits[position] ^= 1
    assert checked(words_of(bits)) == 3


def test_stuck_words_are_errors():
    assert checked([0x1234] + [0] * 4) == 64
    assert checked([0x1234] + [0xFFFF] * 4) > 48


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.37, 3.7])
def test_bisection_lands_just_below_a_known_threshold(threshold):
    calls = []

    def passes(value):
        calls.append(value)
        return value <= threshold

    passed, failed, trials = jtol.bisect(passes, 0.05, 51.2, 10)
    ratio = 1024 ** (1 / 1024)
    assert threshold / ratio <= passed <= threshold
    assert threshold < failed <= threshold * ratio
    assert trials == len(calls) == 12


def test_bisection_reports_its_bounds():
    assert jtol.bisect(lambda value: False, 0.05, 51.2, 10) == (0.0, 0.05, 1)
    assert jtol.bisect(lambda value: True, 0.05, 51.2, 10) == (51.2, None, 2)


@pytest.mark.parametrize("low, high, steps", [(0.0, 1.0, 4), (2.0, 1.0, 4), (0.1, 1.0, -1),
                                              (0.1, float("nan"), 4), (0.1, 1.0, 2.5)])
def test_bisection_refuses_garbled_bounds(low, high, steps):
    with pytest.raises(ValueError):
        jtol.bisect(lambda value: True, low, high, steps)


# ---------------------------------------------------------------------------
# Trials on the model
# ---------------------------------------------------------------------------

def test_ideal_cdr_without_jitter_makes_no_error():
    params = jtol.with_jitter(synthetic_params(), 0.0)
    assert jtol.count_errors(params, 10e6, 0.0, **SHORT) == 0


def test_three_uipp_beyond_the_loop_bandwidth_fails():
    params = jtol.with_jitter(synthetic_params(), 0.0)
    assert jtol.count_errors(params, 50e6, 3.0, **SHORT) > 100


def test_loop_tracks_what_a_free_ring_cannot():
    live = jtol.with_jitter(synthetic_params(), 0.0)
    dead = jtol.with_jitter(dead_loop(), 0.0)
    assert jtol.count_errors(live, 1e6, 3.0, settle=256, check=1024) == 0
    assert jtol.count_errors(dead, 1e6, 3.0, settle=256, check=1024) > 100


def test_free_ring_tolerates_the_eye_width():
    # without votes the ring holds the eye centre, so the data may move half the width each way
    params = dead_loop()
    values = waveform.periodic(params, prbs.prbs7(127, 0x5A), prbs.prbs7(127, 0x13), 500e-12)
    _, eye = waveform.eye_centre(values, waveform.PER_UI, 500e-12, prbs.prbs7(127, 0x5A))
    result = jtol.tolerance(params, 47e6, rj_rms=0.0, **SHORT)
    assert result.uipp == pytest.approx(eye.width, rel=0.03)
    assert result.failed_uipp > result.uipp


def test_random_jitter_is_applied_and_seeded():
    params = synthetic_params()
    loud = jtol.with_jitter(params, 100e-12)
    assert jtol.count_errors(loud, 10e6, 0.0, **SHORT) > 0
    assert jtol.count_errors(loud, 10e6, 0.0, **SHORT, seed=3) == \
        jtol.count_errors(loud, 10e6, 0.0, **SHORT, seed=3)
    assert jtol.tolerance(params, 10e6, rj_rms=100e-12, **SHORT).uipp == 0.0


def test_trials_refuse_garbled_settings():
    params = synthetic_params()
    with pytest.raises(ValueError):
        jtol.count_errors(params, 10e6, 0.1, settle=1, check=16)
    with pytest.raises(ValueError):
        jtol.count_errors(params, 10e6, 0.1, settle=16, check=0)
    with pytest.raises(ValueError):
        jtol.count_errors(params, 10e6, -0.1, **SHORT)
    with pytest.raises(ValueError):
        jtol.with_jitter(params, -1e-12)
    with pytest.raises(ValueError):
        jtol.tolerance(params, 0.0, **SHORT)


def test_mission_link_starts_at_the_eye_centre():
    params = dead_loop()
    link = jtol.mission_link(params, DataSource(start_ui=0.0))
    controls = jtol.mission_controls(params)
    phases = [link.step(controls).phase_ui for _ in range(20)]
    assert max(abs(phase) for phase in phases) < 1e-3
    assert controls.fa_sel is False and controls.vc_hold is False and controls.band == params.band


# ---------------------------------------------------------------------------
# Bench figures, table and sweep script
# ---------------------------------------------------------------------------

def test_bench_figures_state_the_assumptions(monkeypatch):
    def fake(params, sj_hz):
        assert sj_hz == 10e6
        return jtol.Tolerance(sj_hz=sj_hz, uipp=0.42, failed_uipp=0.43, trials=12,
                              check_bits=262144, settle_bits=32768, rj_rms=5e-12)
    monkeypatch.setattr(jtol, "tolerance", fake)
    figures = jtol.bench_figures(synthetic_params())
    assert figures == {"jtol_10mhz_uipp": 0.42, "jtol_rj_rms_ps": pytest.approx(5.0),
                       "jtol_noise_mv_rms": 0.0, "jtol_settle_bits": 32768.0,
                       "jtol_bits_per_trial": 262144.0, "jtol_trials": 12.0}


def test_table_names_its_generator_and_rows(tmp_path):
    results = [jtol.Tolerance(1e5, 51.2, None, 2, 262144, 32768, 5e-12),
               jtol.Tolerance(1e7, 0.5, 0.51, 12, 262144, 32768, 5e-12)]
    path = jtol_sweep.write_table(results, tmp_path / "jtol_tt.csv", "a test")
    lines = path.read_text().splitlines()
    assert "benches/jtol_sweep.py" in lines[0] and "5 ps rms" in lines[2]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert [row["sj_hz"] for row in rows] == ["1e+05", "1e+07"]
    assert rows[0]["first_fail_uipp"] == "" and float(rows[1]["first_fail_uipp"]) == 0.51
    assert float(rows[1]["jtol_uipp"]) == 0.5


def test_sweep_fails_on_a_missing_or_garbled_params_file(tmp_path):
    out = tmp_path / "doc"
    assert jtol_sweep.main(["--params", str(tmp_path / "absent.json"), "--out", str(out)]) == 1
    garbled = tmp_path / "garbled.json"
    text = json.dumps(synthetic_params().to_dict())
    garbled.write_text(text[:len(text) // 2])
    assert jtol_sweep.main(["--params", str(garbled), "--out", str(out)]) == 1
    other = synthetic_params(corner="ss_hot").save(tmp_path / "ss_hot.json")
    assert jtol_sweep.main(["--params", str(other), "--corner", "tt", "--out", str(out)]) == 1
    assert not out.exists()
