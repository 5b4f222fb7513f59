# ---------------------------------------------------------------------------
# test_plot_model.py  tests of the model plots' margin scan and trace
# ---------------------------------------------------------------------------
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
