# ---------------------------------------------------------------------------
# test_plot_model.py  tests of the model plots, traces and margin scan
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from benches import plot_model

PER_UI = 4


def held(bits):
    return np.repeat(2.0 * np.asarray(bits) - 1.0, PER_UI)


def test_opening_scan_of_held_levels():
    bits = [0, 1, 0, 1, 0, 1, 0, 1]
    phases, scan = plot_model.opening_scan(held(bits), PER_UI, bits)
    assert phases.size == 3 * PER_UI
    assert np.allclose(scan[:PER_UI], 2.0)
    # one UI late every sample belongs to the other level
    assert np.allclose(scan[PER_UI:2 * PER_UI], -2.0)


def test_opening_scan_takes_the_worst_one_and_zero():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    values = held(bits)
    values[1 * PER_UI + 1] = 0.5     # a weak one at phase 1
    values[3 * PER_UI + 2] = -0.3    # a weak zero at phase 2
    values[4 * PER_UI + 2] = 0.8     # a weak one at phase 2 too
    _, scan = plot_model.opening_scan(values, PER_UI, bits)
    assert scan[1] == pytest.approx(1.5)
    assert scan[2] == pytest.approx(0.8 + 0.3)
    assert scan[3] == pytest.approx(2.0)


def test_opening_scan_refuses_a_short_waveform():
    bits = [0, 1, 0, 1]
    with pytest.raises(ValueError):
        plot_model.opening_scan(held(bits)[:-1], PER_UI, bits)


def test_trace_stops_after_the_first_ready(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("time_us,state,band,fa_sel,vctrl,phase_ui,count_diff\n"
                     "0.0,0,0,1,0.6,,0\n1.0,2,8,1,0.6,0.1,0\n2.0,6,8,0,0.6,0.0,0\n"
                     "3.0,6,8,0,0.6,0.0,0\n4.0,1,0,1,0.6,,0\n")
    rows = plot_model.read_trace(trace)
    assert [row["time_us"] for row in rows] == ["0.0", "1.0", "2.0", "3.0"]


def test_trace_without_ready_fails(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("time_us,state,band,fa_sel,vctrl,phase_ui,count_diff\n0.0,2,8,1,0.6,,0\n")
    with pytest.raises(ValueError):
        plot_model.read_trace(trace)


def spread_trace(path, ready_us, end_us, step_us=0.5):
    """A trace that reaches READY at ready_us and holds it to end_us, then restarts."""
    lines = ["time_us,state,band,fa_sel,vctrl,phase_ui,count_diff"]
    for time_us in np.arange(0.0, end_us + step_us / 2, step_us):
        state = 6 if time_us >= ready_us else 3
        vctrl = 0.6 - 0.01 * abs(((time_us / 30.3) % 1.0) - 0.5)
        lines.append(f"{time_us:.1f},{state},8,{int(state != 6)},{vctrl:.5f},0.01,-3")
    lines.append(f"{end_us + step_us:.1f},1,0,1,0.6,,0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_runs_on_for_a_span_past_ready(tmp_path):
    trace = spread_trace(tmp_path / "trace.csv", ready_us=2.0, end_us=10.0)
    rows = plot_model.read_trace(trace, after_ready_us=3.0)
    assert rows[0]["time_us"] == "0.0"
    assert rows[-1]["time_us"] == "5.0"
    assert len(rows) == 11


def test_trace_that_leaves_ready_too_soon_fails(tmp_path):
    trace = spread_trace(tmp_path / "trace.csv", ready_us=2.0, end_us=4.0)
    with pytest.raises(ValueError, match="ready holds for less"):
        plot_model.read_trace(trace, after_ready_us=3.0)


def test_garbled_trace_fails(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("time_us,state,band,fa_sel,phase_ui\n0.0,6,8,0,0.0\n")
    with pytest.raises(ValueError, match="no column vctrl"):
        plot_model.read_trace(trace)
    trace.write_text("time_us,state,band,fa_sel,vctrl,phase_ui\n0.0,READY,8,0,0.6,0.0\n")
    with pytest.raises(ValueError, match="line 2"):
        plot_model.read_trace(trace)


def test_spread_plot_shows_two_periods_after_ready(tmp_path):
    trace = spread_trace(tmp_path / "trace.csv", ready_us=36.0, end_us=110.0)
    out = tmp_path / "training_ssc.png"
    plot_model.plot_training_ssc(trace, {"ssc_track_lock_us": 36.04}, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    short = spread_trace(tmp_path / "short.csv", ready_us=36.0, end_us=80.0)
    with pytest.raises(ValueError):
        plot_model.plot_training_ssc(short, {"ssc_track_lock_us": 36.04}, tmp_path / "short.png")
    assert not (tmp_path / "short.png").exists()


def results(folder, case, figures, passed=True):
    record = {"case": case, "passed": passed, "figures": figures,
              "checks": [{"name": "limit", "value": 1, "min": None, "max": 2, "ok": passed}],
              "runs": []}
    (folder / f"{case}.json").write_text(json.dumps(record))


def test_case_figures_of_a_passed_case(tmp_path):
    results(tmp_path, "ssc_track", {"ssc_track_lock_us": 36.04, "ssc_fa_returns": 0})
    figures = plot_model.case_figures(tmp_path, "ssc_track", "ssc_track_lock_us")
    assert figures["ssc_track_lock_us"] == 36.04


def test_case_figures_refuse_a_failed_missing_or_garbled_case(tmp_path):
    with pytest.raises(ValueError, match="no results file"):
        plot_model.case_figures(tmp_path, "ssc_track", "ssc_track_lock_us")
    results(tmp_path, "ssc_track", {"ssc_track_lock_us": 36.04}, passed=False)
    with pytest.raises(ValueError, match="failed"):
        plot_model.case_figures(tmp_path, "ssc_track", "ssc_track_lock_us")
    results(tmp_path, "ssc_track", {"ssc_track_lock_us": None})
    with pytest.raises(ValueError, match="ssc_track_lock_us"):
        plot_model.case_figures(tmp_path, "ssc_track", "ssc_track_lock_us")
    (tmp_path / "ssc_track.json").write_text('{"case": "ssc_track", "passed": tr')
    with pytest.raises(ValueError, match="not JSON"):
        plot_model.case_figures(tmp_path, "ssc_track", "ssc_track_lock_us")
