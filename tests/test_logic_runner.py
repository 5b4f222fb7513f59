# ---------------------------------------------------------------------------
# test_logic_runner.py  logic bench runner, results files and checker sums
# ---------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import logic
from benches.blocks import cdr
from okapi import prbs

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "nominal_params.json"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import harness  # noqa: E402


def write_case(folder, case, figures, passed=True, checks=None):
    if checks is None:
        checks = [{"name": "limit", "value": 1, "min": None, "max": 2, "ok": passed}]
    record = {"case": case, "passed": passed, "figures": figures, "checks": checks, "runs": []}
    path = Path(folder) / f"{case}.json"
    path.write_text(json.dumps(record))
    return path


def cdr_folder(folder, **changes):
    figures = {
        "cold_lock": {"cold_lock_us": 41.25, "cold_lock_dither_uipp": 0.25},
        "wake": {"wake_lock_us": 22.5},
        "drift_wake": {"drift_wake_us": 23.75},
        "ppm_jitter": {"fa_returns": 0, "fa_run_us": 2000.5, "ppm_checker_errors": 0},
        "ssc_cold_lock": {"ssc_cold_lock_us": 42.5},
        "ssc_wake": {"ssc_wake_lock_us": 23.25},
        "ssc_track": {"ssc_fa_returns": 1, "ssc_run_us": 1000.25, "ssc_checker_errors": 7,
                      "ssc_count_diff_low": -8},
        "half_cold_lock": {"half_cold_lock_us": 43.5, "half_dither_uipp": 0.05,
                           "half_rj_rms_ps": 0.0, "half_noise_mv_rms": 0.0,
                           "half_mux_delay_ps": 80.0, "half_mux_delay_estimated": 1},
        "half_wake": {"half_wake_lock_us": 21.75},
        "rate_change": {"rate_change_us": 22.25},
        "half_ppm_jitter": {"half_fa_returns": 2, "half_fa_run_us": 2000.75,
                            "half_ppm_checker_errors": 3, "half_phase_error_peak_ui": 0.125},
    }
    for case, values in changes.items():
        figures[case] = values
    for case, values in figures.items():
        write_case(folder, case, values)
    return folder


# ---------------------------------------------------------------------------
# Results files
# ---------------------------------------------------------------------------

def test_cdr_figures_come_from_their_cases(tmp_path):
    values = cdr.collect(cdr_folder(tmp_path))
    assert values == {"cold_lock_us": 41.25, "cold_lock_dither_uipp": 0.25, "wake_lock_us": 22.5, "drift_wake_us": 23.75,
                      "fa_returns": 0, "fa_run_us": 2000.5, "ppm_checker_errors": 0,
                      "ssc_cold_lock_us": 42.5, "ssc_wake_lock_us": 23.25, "ssc_fa_returns": 1,
                      "ssc_run_us": 1000.25, "ssc_checker_errors": 7,
                      "ssc_count_diff_low": -8, "half_cold_lock_us": 43.5,
                      "half_wake_lock_us": 21.75, "rate_change_us": 22.25, "half_fa_returns": 2,
                      "half_fa_run_us": 2000.75, "half_ppm_checker_errors": 3,
                      "half_dither_uipp": 0.05, "half_phase_error_peak_ui": 0.125,
                      "half_rj_rms_ps": 0.0, "half_noise_mv_rms": 0.0,
                      "half_mux_delay_ps": 80.0, "half_mux_delay_estimated": 1}


def test_cdr_figures_come_from_each_case_folder(tmp_path):
    folders = {}
    for case in cdr.CDR_CASES:
        folders[case] = tmp_path / case
        folders[case].mkdir()
    cdr_folder(tmp_path)
    for case in cdr.CDR_CASES:
        (tmp_path / f"{case}.json").rename(folders[case] / f"{case}.json")
    assert cdr.collect(folders)["drift_wake_us"] == 23.75

    # a case's results in another case's folder are not found
    (folders["wake"] / "wake.json").rename(folders["cold_lock"] / "wake.json")
    with pytest.raises(cdr.CdrError, match="no results file"):
        cdr.collect(folders)


def test_a_failed_case_still_hands_over_its_figure(tmp_path):
    cdr_folder(tmp_path)
    write_case(tmp_path, "wake", {"wake_lock_us": 31.0}, passed=False)
    assert cdr.collect(tmp_path)["wake_lock_us"] == 31.0


def test_missing_figure_raises(tmp_path):
    cdr_folder(tmp_path, ppm_jitter={"fa_returns": 0, "fa_run_us": 2000.5})
    with pytest.raises(cdr.CdrError, match="ppm_checker_errors"):
        cdr.collect(tmp_path)


def test_figure_that_is_not_a_number_raises(tmp_path):
    cdr_folder(tmp_path, cold_lock={"cold_lock_us": None})
    with pytest.raises(cdr.CdrError, match="cold_lock_us"):
        cdr.collect(tmp_path)
    cdr_folder(tmp_path, cold_lock={"cold_lock_us": True})
    with pytest.raises(cdr.CdrError, match="cold_lock_us"):
        cdr.collect(tmp_path)


def test_missing_results_file_raises(tmp_path):
    cdr_folder(tmp_path)
    (tmp_path / "drift_wake.json").unlink()
    with pytest.raises(cdr.CdrError, match="no results file"):
        cdr.collect(tmp_path)


SIM_LOG = """\
     0.00ns INFO     cocotb.regression                  running test_cases.cold_lock (1/1)
     0.00ns WARNING  cocotb.regression                  test_cases.cold_lock failed
                                                        Traceback (most recent call last):
                                                          File "link.py", line 68, in __init__
                                                            raise ParamsError(f"vote latency")
                                                        model.params.ParamsError: vote latency 0.3 UI is shorter than a ring cycle
"""


def test_crash_cause_is_the_last_exception_of_the_simulator_log(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(SIM_LOG.replace("0.3 UI", "0.1 UI") + "    ValueError: later one\n")
    assert logic.crash_cause(log) == "the case raised ValueError: later one"
    log.write_text(SIM_LOG)
    assert logic.crash_cause(log) == ("the case raised model.params.ParamsError: vote latency "
                                      "0.3 UI is shorter than a ring cycle")


def test_crash_cause_of_a_log_without_exception_or_without_log(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("     0.00ns INFO     cocotb.regression   running test_cases.wake (1/1)\n")
    assert "names no exception" in logic.crash_cause(log)
    assert "no simulator log" in logic.crash_cause(tmp_path / "missing.log")


def test_missing_results_file_names_the_case_s_exception(tmp_path):
    folders = {case: tmp_path / case for case in cdr.CDR_CASES}
    for case, folder in folders.items():
        folder.mkdir()
    cdr_folder(tmp_path)
    for case in cdr.CDR_CASES:
        (tmp_path / f"{case}.json").rename(folders[case] / f"{case}.json")
    (folders["cold_lock"] / "cold_lock.json").unlink()
    (folders["cold_lock"] / "cold_lock").mkdir()
    (folders["cold_lock"] / "cold_lock" / "sim.log").write_text(SIM_LOG)
    with pytest.raises(cdr.CdrError, match=r"no results file \(the case raised .*ParamsError: "
                                           r"vote latency 0\.3"):
        cdr.collect(folders)
    (folders["cold_lock"] / "cold_lock" / "sim.log").unlink()
    with pytest.raises(cdr.CdrError, match=r"no results file \(no simulator log"):
        cdr.collect(folders)


def test_garbled_results_file_fails(tmp_path):
    path = write_case(tmp_path, "wake", {"wake_lock_us": 22.5})
    path.write_text(path.read_text()[:-7])
    with pytest.raises(ValueError, match="not JSON"):
        logic.read_case(path, "wake")
    path.write_text(json.dumps({"case": "wake", "passed": "yes", "figures": {}, "checks": []}))
    with pytest.raises(ValueError, match="passed"):
        logic.read_case(path, "wake")


def test_results_of_another_case_are_refused(tmp_path):
    path = write_case(tmp_path, "wake", {"wake_lock_us": 22.5})
    with pytest.raises(ValueError, match="not 'cold_lock'"):
        logic.read_case(path, "cold_lock")


def test_pass_with_a_failed_or_no_check_is_refused(tmp_path):
    bad = [{"name": "a", "value": 1, "ok": True}, {"name": "b", "value": 9, "ok": False}]
    path = write_case(tmp_path, "wake", {}, passed=True, checks=bad)
    with pytest.raises(ValueError, match="failed check"):
        logic.read_case(path)
    path = write_case(tmp_path, "wake", {}, passed=True, checks=[])
    with pytest.raises(ValueError, match="no check"):
        logic.read_case(path)


# ---------------------------------------------------------------------------
# Counting and reset line
# ---------------------------------------------------------------------------

def test_failures_count_fails_and_crashes():
    assert logic.count_failures({"a": True, "b": False, "c": None, "d": True}) == 2
    assert logic.count_failures({"a": True}) == 0
    assert logic.count_failures({}) == 0


def test_case_needs_both_its_own_pass_and_cocotb_pass():
    record = {"passed": True}
    assert logic.case_outcome(record, True) is True
    assert logic.case_outcome(record, False) is False
    assert logic.case_outcome({"passed": False}, True) is False


def test_reset_line_is_read():
    assert logic.reset_x_bits("reset test\nreset_x_bits = 0\n") == 0
    assert logic.reset_x_bits("reset_x_bits = 2\nreset_x_bits = 7\n") == 7


def test_missing_or_garbled_reset_line_raises():
    with pytest.raises(ValueError):
        logic.reset_x_bits("reset test ended\n")
    with pytest.raises(ValueError):
        logic.reset_x_bits("reset_x_bits = x\n")


def test_runner_prints_counts_and_crash_counts_as_failure(tmp_path, monkeypatch, capsys):
    params = tmp_path / "params.json"
    params.write_text("{}")
    outcomes = {"cold_lock": True, "wake": None, "cal_fail": False}
    monkeypatch.setattr(logic, "make_runner", lambda build_dir: object())
    monkeypatch.setattr(logic, "run_case", lambda runner, name, out, env: outcomes[name])
    monkeypatch.setattr(logic, "run_reset", lambda out: 0)
    code = logic.main(["--params", str(params), "--out", str(tmp_path),
                       "--cases", "cold_lock,wake,cal_fail,reset"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "failures = 2" in lines
    assert "cases = 4" in lines
    assert "reset_x_bits = 0" in lines
    assert any(line.startswith("cpu_logic_s = ") for line in lines)


def test_reset_that_cannot_run_is_a_failure_without_a_figure(tmp_path, monkeypatch, capsys):
    params = tmp_path / "params.json"
    params.write_text("{}")
    monkeypatch.setattr(logic, "run_reset", lambda out: None)
    assert logic.main(["--params", str(params), "--out", str(tmp_path), "--cases", "reset"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 1" in lines
    assert not any(line.startswith("reset_x_bits") for line in lines)


def test_unknown_case_and_missing_params_stop_the_runner(tmp_path):
    with pytest.raises(SystemExit):
        logic.parse_args(["--cases", "cold_lock,nocase"])
    assert logic.main(["--params", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 2


# ---------------------------------------------------------------------------
# Harness checker sum and results
# ---------------------------------------------------------------------------

def words(bits):
    return [sum(bit << k for k, bit in enumerate(bits[n:n + 16])) for n in range(0, len(bits), 16)]


def test_clean_prbs7_has_no_misprediction():
    history = 0
    stream = words(prbs.prbs7(16 * 40, seed=0x5A))
    total = 0
    for n, word in enumerate(stream):
        wrong, history = harness.prbs7_mispredictions(history, word)
        if n:
            total += wrong
    assert total == 0


def test_one_line_error_counts_three_and_lands_in_order():
    bits = prbs.prbs7(16 * 8, seed=0x5A)
    bits[16 * 3 + 4] ^= 1
    history = 0
    counts = []
    for word in words(bits):
        wrong, history = harness.prbs7_mispredictions(history, word)
        counts.append(wrong)
    assert sum(counts[1:]) == 3
    assert counts[3] == 3

    # across a word boundary: the error itself in word 3, its two echoes in word 4
    bits = prbs.prbs7(16 * 8, seed=0x5A)
    bits[16 * 3 + 14] ^= 1
    history = 0
    counts = []
    for word in words(bits):
        wrong, history = harness.prbs7_mispredictions(history, word)
        counts.append(wrong)
    assert counts[3] == 1 and counts[4] == 2


def test_results_need_every_check():
    results = harness.Results("x")
    assert not results.passed
    results.check("a", 3.0, high=4.0)
    results.check("b", 5, low=5)
    assert results.passed
    results.check("c", None, high=1)
    assert not results.passed
    results = harness.Results("y")
    results.check("d", 4.5, high=4.0)
    assert not results.passed


def test_signed_count_difference():
    assert harness.signed16(0xFFFE) == -2
    assert harness.signed16(2) == 2


# ---------------------------------------------------------------------------
# Dead phase loop on the nominal parameters
# ---------------------------------------------------------------------------

def test_dead_phase_loop_fails_lock_wake_ppm_and_spread(tmp_path):
    """With no vote gain the cases must fail; about 80 s of CPU."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    cases = ("cold_lock", "wake", "ppm_jitter", "ssc_track")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(NOMINAL),
         "--dead-phase-loop", "--cases", ",".join(cases), "--ppm-span-us", "200",
         "--ssc-span-us", "100", "--out", str(tmp_path)],
        cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "failures = 4" in result.stdout.splitlines()
    for case in cases:
        assert logic.read_case(tmp_path / f"{case}.json", case)["passed"] is False
    ppm = logic.read_case(tmp_path / "ppm_jitter.json", "ppm_jitter")
    assert logic.case_figure(ppm, "ppm_checker_errors") > 0
    spread = logic.read_case(tmp_path / "ssc_track.json", "ssc_track")
    assert logic.case_figure(spread, "ssc_checker_errors") > 0
    cold = logic.read_case(tmp_path / "cold_lock.json", "cold_lock")
    assert logic.case_figure(cold, "cold_lock_us") > 150
    wake = logic.read_case(tmp_path / "wake.json", "wake")
    assert logic.case_figure(wake, "wake_lock_us") > 25

    # the spread case's trace keeps a row about every 0.1 us for the training plot
    assert logic.case_figure(spread, "ssc_track_lock_us") > 0
    with open(tmp_path / "ssc_track_trace.csv") as handle:
        times = [float(line.split(",")[0]) for line in list(handle)[1:400]]
    assert 0.05 < np.diff(times).min() and np.diff(times).max() < 0.2


def test_dead_phase_loop_fails_the_half_rate_lock_and_ppm_cases(tmp_path):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    cases = ("half_cold_lock", "half_ppm_jitter")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "--params", str(NOMINAL),
         "--dead-phase-loop", "--cases", ",".join(cases), "--ppm-span-us", "200",
         "--out", str(tmp_path)],
        cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "failures = 2" in result.stdout.splitlines()
    cold = logic.read_case(tmp_path / "half_cold_lock.json", "half_cold_lock")
    assert logic.case_figure(cold, "half_cold_lock_us") > 150
    ppm = logic.read_case(tmp_path / "half_ppm_jitter.json", "half_ppm_jitter")
    assert logic.case_figure(ppm, "half_ppm_checker_errors") > 0


# ---------------------------------------------------------------------------
# Temperature variant of a hand-run corner
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Block figures for the parameter file
# ---------------------------------------------------------------------------

def test_block_figures_are_read_from_a_log(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("cpu_vco_s = 295.7\nvco_band = 8\nvco_prop_step_pct = 0.8249\n"
                   "Traceback (most recent call last):\nvco_band = 9\nnote = text\n")
    assert cdr.read_figures(log) == {"vco_band": 9.0, "vco_prop_step_pct": 0.8249}
    log.write_text("no figure here\n")
    with pytest.raises(cdr.CdrError):
        cdr.read_figures(log)


def test_static_phase_loop_keeps_the_signs_of_the_steps():
    figures = {"vco_prop_step_pct": 0.82, "vco_dn_step_pct": -0.77, "bbpd_latency_ui": 6.5,
               "vco_f_confirm_mhz": 499.99}
    loop = cdr.static_phase_loop(figures)
    assert loop["up_step"] == pytest.approx(0.0082) and loop["dn_step"] == pytest.approx(-0.0077)
    assert loop["latency_ui"] == 6.5 and loop["f0"] == pytest.approx(499.99e6)
    assert loop["random_offset"] == 0.0
    del figures["bbpd_latency_ui"]
    with pytest.raises(cdr.CdrError, match="bbpd_latency_ui"):
        cdr.static_phase_loop(figures)
