# ---------------------------------------------------------------------------
# test_balance.py  edge-vote balance point
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import balance
from okapi import measure as waveform
from okapi import spice

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "nominal_params.json"
PS = 1e-12


def record(point, count=40, span=16 * PS, seed=3):
    """Leads spread over `span` around `point` in a shuffled order, up below and dn above."""
    rng = np.random.default_rng(seed)
    leads = point + rng.uniform(-span / 2, span / 2, count)
    return leads, np.where(leads < point, 1, -1)


# ---------------------------------------------------------------------------
# balance point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("point", [-7 * PS, 3 * PS, 305 * PS])
def test_balance_point_lies_between_the_last_up_and_the_first_dn(point):
    leads, votes = record(point)
    found, gap, wrong = balance.balance_point(leads, votes)
    last_up, first_dn = leads[votes == 1].max(), leads[votes == -1].min()
    assert found == pytest.approx((last_up + first_dn) / 2, abs=1e-18)
    assert gap == pytest.approx(first_dn - last_up, abs=1e-18)
    assert abs(found - point) <= gap / 2 and gap < 2 * PS
    assert wrong == 0


def test_balance_point_follows_a_shift_of_the_votes():
    leads, votes = record(300 * PS)
    early, _, _ = balance.balance_point(leads, votes)
    late, _, _ = balance.balance_point(leads + 10 * PS, votes)
    assert late - early == pytest.approx(10 * PS, abs=1e-18)


def test_balance_point_takes_the_fewest_wrong_votes():
    leads = np.arange(-10, 11) * PS
    votes = np.where(leads < 0.5 * PS, 1, -1)
    votes[leads == -8 * PS] = -1
    found, gap, wrong = balance.balance_point(leads, votes)
    assert found == pytest.approx(0.5 * PS, abs=1e-18) and gap == pytest.approx(PS)
    assert wrong == 1


def test_swapped_votes_fail():
    leads, votes = record(3 * PS)
    with pytest.raises(waveform.MeasureError, match="do not turn from up to dn"):
        balance.balance_point(leads, -votes)


@pytest.mark.parametrize("sign", [1, -1])
def test_votes_of_one_sign_fail(sign):
    leads = np.linspace(-5, 5, 20) * PS
    votes = np.full(leads.size, sign)
    votes[0 if sign < 0 else -1] = -sign
    with pytest.raises(waveform.MeasureError, match="outside the sweep"):
        balance.balance_point(leads, votes)


@pytest.mark.parametrize("leads, votes", [
    ([1e-12, np.nan, 3e-12, 4e-12, 5e-12, 6e-12], [1, 1, 1, -1, -1, -1]),
    ([1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12], [1, 1, 0, -1, -1, -1]),
    ([1e-12, 2e-12, 3e-12, 4e-12, 5e-12], [1, 1, 1, -1, -1, -1]),
    ([], []),
])
def test_garbled_records_fail(leads, votes):
    with pytest.raises(waveform.MeasureError):
        balance.balance_point(leads, votes)


@pytest.mark.parametrize("gaps", [(1 * PS, 3 * PS, 1 * PS, 1 * PS), (3 * PS, 1 * PS, 1 * PS, 1 * PS)])
def test_figures_take_the_widest_gap_and_the_model_difference(gaps):
    result = {"balance_s": [305 * PS, 306 * PS, 307 * PS, 308 * PS],
              "model_delays_s": [300 * PS] * 8, "clock_delays_s": [270 * PS] * 8, "aperture": 31 * PS,
              "own_s": [302 * PS] * 4, "period": 2e-9, "slope": 3e9, "slope_seen": 2.9e9,
              "gap_s": list(gaps), "wrong": [0, 1, 0, 0], "rounds": 1}
    out = balance.figures(result, 270 * PS)
    assert out["eb_gap_ps"] == pytest.approx(3.0)
    assert out["eb_balance1_vs_model_ps"] == pytest.approx(5.0)
    assert out["eb_balance3_vs_own_ps"] == pytest.approx(6.0)
    assert out["eb_balance0_ui"] == pytest.approx(305 / 500)
    assert out["eb_wrong_votes"] == 1


def test_figures_need_a_clkbuf_delay():
    with pytest.raises(spice.SimError):
        balance.figures({"aperture": 31 * PS}, float("nan"))


def test_model_delays_put_the_balance_points_on_the_edge_phases():
    clock = [260 * PS + k * PS for k in range(8)]
    delays = balance.model_delays([301 * PS, 302 * PS, 303 * PS, 304 * PS], clock, 30 * PS)
    assert delays[0] == pytest.approx(290 * PS) and delays[6] == pytest.approx(296 * PS)
    assert delays[1::2] == pytest.approx([301 * PS, 302 * PS, 303 * PS, 304 * PS])


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------

def ramp_steps(rise, swing=0.8):
    dt = 5 * PS
    t = np.arange(2000) * dt
    return {"victim": swing * np.clip((t - 50 * PS) / rise, 0, 1), "dt": dt,
            "level_low": -swing / 2, "level_high": swing / 2}


@pytest.mark.parametrize("rise", [100 * PS, 200 * PS])
def test_front_end_slope_of_a_linear_edge(rise):
    slope, swing = balance.front_end_slope(ramp_steps(rise))
    assert slope == pytest.approx(0.8 / rise, rel=0.01)
    assert swing == pytest.approx(0.8)


@pytest.mark.parametrize("change", [
    lambda s: s.pop("victim"),
    lambda s: s.update(victim=np.full(2000, np.nan)),
    lambda s: s.update(level_high=-1.0),
    lambda s: s.update(victim=[0.1, 0.2]),
])
def test_garbled_step_responses_fail(change):
    steps = ramp_steps(100 * PS)
    change(steps)
    with pytest.raises(waveform.MeasureError):
        balance.front_end_slope(steps)


def placed(period=2e-9, first=0.3e-9):
    odd = [first + k * period / 4 + period * np.arange(-3, 1) for k in range(4)]
    return {"odd": odd, "period": period, "edge": 250 * PS, "source_delay": 80 * PS}


def test_sweep_plan_walks_each_slice_across_its_window():
    centres = [300 * PS, 302 * PS, 304 * PS, 306 * PS]
    bits, times, levels, crossings = balance.sweep_plan(placed(), centres, 0, runs=1,
                                                        periods=16, window=8 * PS)
    index, sent = balance.pattern(bits)
    assert np.array_equal(sent, levels) and np.all(np.diff(times) > 250 * PS)
    assert np.allclose(crossings - times, 80 * PS)
    slices = (index - 1) % 4
    leads = (crossings - 0.3e-9 - slices * 0.5e-9) % 2e-9
    for i in range(4):
        lead = leads[slices == i]
        assert lead.min() >= centres[i] - 8 * PS - 1e-15
        assert lead.max() <= centres[i] + 8 * PS + 1e-15
        assert lead.size >= 8 and lead.max() - lead.min() > 8 * PS
        assert np.all(np.diff(lead) >= -1e-15)


def test_swept_seed_gives_every_slice_transitions():
    seed = balance.swept_seed(16)
    bits = balance.prbs.prbs7(4 * (balance.HISTORY_PERIODS + 16) + 1, seed)
    index, _ = balance.pattern(bits)
    index = index[(index - 1) // 4 >= balance.HISTORY_PERIODS]
    assert min(np.count_nonzero((index - 1) % 4 == i) for i in range(4)) >= 8


def test_sweep_plan_of_the_second_round_falls_between_the_first():
    centres = [300 * PS] * 4
    _, _, _, first = balance.sweep_plan(placed(), centres, 0, runs=1, periods=16, window=8 * PS)
    _, _, _, second = balance.sweep_plan(placed(), centres, 0.5, runs=1, periods=16,
                                         window=8 * PS)
    shift = second - first
    assert np.all((shift > -1e-15) & (shift < 1 * PS))
    assert shift.max() == pytest.approx(0.5 * PS, abs=1e-15)


# ---------------------------------------------------------------------------
# ngspice: one edge phase skewed by 10 ps
# ---------------------------------------------------------------------------

SKEWED = 1
SKEW_LINES = """Xse{k} vs_p vs_n skewed qe{k} qbe{k} vdd 0 slicer
* The slicer's own phase keeps its load through an identical dummy, whose inputs are held 10 mV
* apart so that its kickback stays off the data.
Xdummy dummy_p dummy_n ph{phase} qdummy qbdummy vdd 0 slicer
Vdummy_p dummy_p 0 0.855
Vdummy_n dummy_n 0 0.845
* Buffered copy of the phase into a matched 50 ohm line, 9.5 ps and the pole of the slicer's
* clock pin, which the test reads back. rel=2 because the line's default breakpoints stopped the
* run on a too small time step.
Eskew skew_src 0 ph{phase} 0 2
Rskew skew_src skew_line 50
Tskew skew_line 0 skewed 0 z0=50 td=9.5p rel=2
Rterm skewed 0 50
"""


# The line's output scattered over 1.8 ps from edge to edge at the deck's 20 ps largest step,
# and over 0.1 ps at 10 ps, so both copies take 10 ps.
FINE_STEP = ("tran 5p $&tstop 0 20p", "tran 5p $&tstop 0 10p")


def deck_copy(folder, k=None):
    """The deck at the finer step, with slicer k clocked through the skew line."""
    text = (ROOT / "benches" / "decks" / f"{balance.DECK}.sp").read_text()
    assert text.count(FINE_STEP[0]) == 1
    text = text.replace(*FINE_STEP)
    if k is not None:
        line = f"Xse{k} vs_p vs_n ph{2 * k + 1} qe{k} qbe{k} vdd 0 slicer\n"
        write = "wrdata out.txt "
        assert text.count(line) == 1 and text.count(write) == 1
        text = text.replace(line, SKEW_LINES.format(k=k, phase=2 * k + 1))
        text = text.replace(write, write + "v(skewed) ")
        text = text.replace(".control\n", ".save v(skewed)\n.control\n")
    folder.mkdir()
    (folder / f"{balance.DECK}.sp").write_text(text)
    return folder


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_10ps_skew_of_one_edge_phase_moves_its_balance_point_10ps(tmp_path, monkeypatch):
    params = json.loads(NOMINAL.read_text())["params"]
    steps = {"victim": params["victim_step"], "dt": params["step_dt"],
             "level_low": params["level_low"], "level_high": params["level_high"]}
    slope, swing = balance.front_end_slope(steps)
    c = balance._corner("tt", tmp_path / "run")
    band, vctrl, aperture = 6, 0.602, 32 * PS
    plan = {"periods": 16, "window": 5 * PS}

    # windows centred 5 ps after each phase's clkbuf delay and the aperture, where tt balances
    placed = balance.place(c, band, vctrl, slope, swing)
    centres = [placed["clock_delays"][2 * i + 1] + aperture + 5 * PS for i in range(4)]
    monkeypatch.setattr(spice, "DECKS", deck_copy(tmp_path / "plain"))
    base = balance.measure_points(c, band, vctrl, slope, swing, aperture, centres=centres,
                                  placed=placed, **plan)
    centres = list(base["centres"])
    centres[SKEWED] += 10 * PS
    monkeypatch.setattr(spice, "DECKS", deck_copy(tmp_path / "skewed", SKEWED))
    late = balance.measure_points(c, band, vctrl, slope, swing, aperture, centres=centres,
                                  placed=placed, **plan)

    # the skew at the slicer's clock pin, then the move of its balance point
    d = spice.read_wrdata(c.workdir / "sweep0" / "out.txt")
    phase = waveform.crossings(d["time"], d[f"v(ph{2 * SKEWED + 1})"], 0.6, "rise")
    pin = waveform.crossings(d["time"], d["v(skewed)"], 0.6, "rise")
    skew = pin[2:] - phase[2:pin.size]
    assert np.mean(skew) == pytest.approx(10 * PS, abs=0.3 * PS) and np.ptp(skew) < 0.3 * PS
    moved = late["points"][SKEWED][0] - base["points"][SKEWED][0]
    assert moved == pytest.approx(10 * PS, abs=1 * PS)
    for i in range(4):
        if i != SKEWED:
            assert late["points"][i][0] == pytest.approx(base["points"][i][0], abs=1 * PS)


def _votes_table(rows, slice_of, latencies, periods=12):
    voted = np.zeros((periods, 4), dtype=int)
    for row, i in zip(rows, slice_of):
        voted[row + latencies[i], i] = 1
    return voted


TRANSITION_ROWS = np.array([0, 0, 1, 2, 3, 3, 4, 5, 6, 6])
TRANSITION_SLICES = np.array([0, 2, 1, 3, 0, 1, 2, 3, 0, 2])


@pytest.mark.parametrize("latencies", [[2, 2, 2, 2], [3, 2, 2, 2], [2, 2, 2, 3]])
def test_vote_latencies_allow_one_period_between_slices(latencies):
    voted = _votes_table(TRANSITION_ROWS, TRANSITION_SLICES, latencies)
    found = balance.vote_latencies(TRANSITION_ROWS, TRANSITION_SLICES, voted)
    assert list(found) == latencies


def test_vote_latencies_fail_a_missing_vote():
    voted = _votes_table(TRANSITION_ROWS, TRANSITION_SLICES, [2, 2, 2, 2])
    voted[3 + 2, 0] = 0
    with pytest.raises(spice.SimError, match="slice 0"):
        balance.vote_latencies(TRANSITION_ROWS, TRANSITION_SLICES, voted)


def test_vote_latencies_fail_a_vote_without_a_transition():
    voted = _votes_table(TRANSITION_ROWS, TRANSITION_SLICES, [2, 2, 2, 2])
    voted[11, 3] = 1
    with pytest.raises(spice.SimError, match="slice 3"):
        balance.vote_latencies(TRANSITION_ROWS, TRANSITION_SLICES, voted)


def test_vote_latencies_fail_slices_two_periods_apart():
    voted = _votes_table(TRANSITION_ROWS, TRANSITION_SLICES, [4, 2, 2, 2])
    with pytest.raises(spice.SimError, match="vote clock periods"):
        balance.vote_latencies(TRANSITION_ROWS, TRANSITION_SLICES, voted)


def test_vote_latencies_fail_a_slice_with_no_transition():
    voted = _votes_table(TRANSITION_ROWS, TRANSITION_SLICES, [2, 2, 2, 2])
    with pytest.raises(spice.SimError, match="slice 1 saw no"):
        balance.vote_latencies(TRANSITION_ROWS[TRANSITION_SLICES != 1],
                               TRANSITION_SLICES[TRANSITION_SLICES != 1], voted)
