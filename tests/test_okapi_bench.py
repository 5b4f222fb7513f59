# ---------------------------------------------------------------------------
# test_okapi_bench.py  order and failures of the blocks bench's runs
# ---------------------------------------------------------------------------
import re

import pytest

from benches import okapi_bench


class Block:
    def __init__(self, figures=None, error=None):
        self.figures, self.error = figures or {}, error

    def measure(self, corner):
        if self.error:
            raise self.error
        return dict(self.figures)


class Ring:
    runs = 0


class Vco:
    VC_MID = 0.6

    def __init__(self):
        self.calls = []

    def choose_band(self, ring):
        self.calls.append("choose_band")
        return {7: 4.9e8}, None, 7

    def lane_operating_point(self, corner, bench):
        self.calls.append("operating_point")
        return 7, 0.568, {"f": 5.0e8, "delay": 40e-12}

    def vote_runs(self, ring, band, vctrl, f_mid):
        self.calls.append(("votes", band, vctrl, f_mid))
        return 5.0e8, 5.0e8 * 1.0073, 5.0e8 * (1 - 0.0047)

    def characterise(self, corner, bench):
        self.calls.append("characterise")
        return {"vco_band": 7.0, "vco_vctrl_500": 0.571, "vco_prop_step_pct": 0.73,
                "vco_dn_step_pct": -0.47, "vco_runs": 20.0, "clkbuf_delay_ps": 270.0}

    def start_run(self, ring, band, vctrl):
        self.calls.append(("start", band, vctrl))
        return 71e-9


class PhaseLoop:
    def __init__(self):
        self.calls = []

    def measure(self, corner, band, vctrl, bbpd_latency, step_guess=None):
        self.calls.append((band, vctrl, bbpd_latency, step_guess))
        return {"latency_ui": 18.0}

    @staticmethod
    def figures(loop):
        return {"pl_latency_ui": loop["latency_ui"]}


class Pulse:
    @staticmethod
    def measure(corner):
        return {"victim": [0.1]}

    @staticmethod
    def measure_pad(corner):
        return {"victim": [0.2]}


class Balance:
    def __init__(self):
        self.calls = []

    def measure(self, corner, band, vctrl, steps, aperture, clkbuf_delay):
        self.calls.append((band, vctrl, steps, aperture, clkbuf_delay))
        return {"model_delays_s": [3e-10] * 8}

    @staticmethod
    def figures(result, clkbuf_delay):
        return {"eb_delay1_ps": 1e12 * result["model_delays_s"][1]}


class Table:
    def __init__(self):
        self.bands = []

    def prefetch(self, band):
        self.bands.append(band)


@pytest.fixture
def benches(monkeypatch):
    found = {"frontend": Block({"term_ohm_p": 50.0}), "slicer": Block({"slicer_aperture_ps": 32.0}),
             "digital": Block({"bbpd_wrong_votes": 0.0, "bbpd_latency_ui": 6.57}),
             "loop": Block({"lf_r_kohm": 4.95}),
             "vco": Vco(), "phase_loop": PhaseLoop(), "pulse": Pulse(), "balance": Balance()}
    monkeypatch.setattr(okapi_bench, "bench", lambda name: found[name])
    return found


def test_the_phase_loop_starts_from_the_operating_point_with_the_vote_runs_steps(benches, capsys):
    table = Table()
    figures, loop, steps, pad, failures = okapi_bench.measure_blocks("tt", Ring(), table)
    assert failures == []
    (band, vctrl, bbpd_latency, guess), = benches["phase_loop"].calls
    assert (band, vctrl) == (7, 0.568) and guess == pytest.approx((0.0073, -0.0047))
    assert ("votes", 7, 0.6, 4.9e8) in benches["vco"].calls
    assert bbpd_latency == 6.57
    assert table.bands == [7]
    # the start from idle runs at the characterised vctrl, the loop at the operating point's
    assert ("start", 7, 0.571) in benches["vco"].calls
    assert figures["vco_start_ns"] == pytest.approx(71.0)
    assert figures["vco_vctrl_500"] == 0.571
    assert figures["term_ohm_p"] == 50.0 and figures["lf_r_kohm"] == 4.95
    assert loop == {"latency_ui": 18.0, "band": 7, "vctrl": 0.568}
    assert steps == {"victim": [0.1]} and pad == {"victim": [0.2]}
    # the edge balance runs at the operating point on the pulse bench's data and the aperture
    (call,) = benches["balance"].calls
    assert call[:3] == (7, 0.568, {"victim": [0.1]}) and call[3] == pytest.approx(32e-12)
    assert call[4] == pytest.approx(40e-12)
    assert figures["eb_delay1_ps"] == pytest.approx(300.0)
    printed = capsys.readouterr().out
    for label in ("frontend", "vco_point", "vco_votes", "vco", "vco_start", "phase_loop",
                  "vco_table", "pulse_pad"):
        assert re.search(rf"^cpu_{label}_s = \S+$", printed, re.M)
        assert re.search(rf"^wall_{label}_s = \S+$", printed, re.M)


def test_a_failed_block_is_listed_and_the_others_still_measured(benches, capsys):
    benches["loop"] = Block(error=RuntimeError("no pump current"))
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", Ring(), Table())
    assert failures == ["loop"]
    assert "lf_r_kohm" not in figures and figures["slicer_aperture_ps"] == 32.0
    assert loop is not None
    assert "no pump current" in capsys.readouterr().err


def test_a_failed_digital_bench_leaves_no_phase_loop(benches, capsys):
    benches["digital"] = Block(error=RuntimeError("no vote clock edge"))
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", Ring(), Table())
    assert sorted(failures) == ["digital", "vco"]
    assert loop is None and benches["phase_loop"].calls == []
    printed = capsys.readouterr().err
    assert "no vote clock edge" in printed and "block bench digital gave no result" in printed


def test_a_failed_band_search_leaves_no_phase_loop(benches):
    def broken(ring):
        raise RuntimeError("500 MHz is above the fastest band")

    benches["vco"].choose_band = broken
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", Ring(), Table())
    assert failures == ["vco"] and loop is None and benches["phase_loop"].calls == []


def test_a_failed_characterisation_fails_the_vco_chain_and_gives_no_loop(benches):
    def broken(corner, bench):
        raise RuntimeError("confirming runs missed 500.00 MHz by more than 0.05 %")

    benches["vco"].characterise = broken
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", Ring(), Table())
    assert failures == ["vco"] and loop is None and "vco_band" not in figures


def test_a_characterisation_on_another_band_than_the_operating_point_fails(benches, capsys):
    benches["vco"].characterise = lambda corner, bench: {"vco_band": 8.0, "vco_vctrl_500": 0.5,
                                                         "vco_runs": 3.0}
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", Ring(), Table())
    assert failures == ["vco"] and loop is None
    assert "chose band 8, the operating point band 7" in capsys.readouterr().err


class Cdr:
    def __init__(self):
        self.locked_on = []

    @staticmethod
    def static_phase_loop(figures):
        from benches.blocks import cdr

        return cdr.static_phase_loop(figures)

    def lock_state(self, corner, params, half_rate=False):
        self.locked_on.append((params, half_rate))
        return {"band": 7, "vctrl": 0.57, "phase_ui": 0.11 if half_rate else 0.03}


LANE_FIGURES = {"vco_band": 7.0, "vco_vctrl_500": 0.568, "vco_prop_step_pct": 0.73,
                "vco_dn_step_pct": -0.47, "bbpd_latency_ui": 6.57, "vco_f_confirm_mhz": 500.1}


@pytest.fixture
def lane_benches(monkeypatch):
    import threading
    from types import SimpleNamespace

    cdr, saved, events = Cdr(), {}, {"loop_started": threading.Event()}
    vco = SimpleNamespace(Bench=lambda corner: Ring(), VcoTable=lambda corner, bench: Table())
    found = {"cdr": cdr, "vco": vco, "phase_loop": PhaseLoop()}
    monkeypatch.setattr(okapi_bench, "bench", lambda name: found[name])
    monkeypatch.setattr(okapi_bench, "lane_blocks",
                        lambda corner, ring, table: (dict(LANE_FIGURES), {"victim": [0.1]},
                                                     (0.48, 0.71)))

    def params(corner, figures, table, steps, loop, name="model_params.json"):
        saved[name] = dict(loop)
        return SimpleNamespace(name=name, loop=dict(loop))

    def phase_loop(corner, band, vctrl, bbpd_latency, guess):
        events["loop_started"].set()
        events["loop_args"] = (band, vctrl, bbpd_latency, guess)
        return {"latency_ui": 7.7, "up_step": 0.0065, "band": band, "vctrl": vctrl}

    monkeypatch.setattr(okapi_bench, "model_params", params)
    monkeypatch.setattr(okapi_bench, "run_phase_loop", phase_loop)
    def start_state(corner, ring, lock, params, centre, drop, half_rate=False, settled=None):
        events.setdefault("settled", []).append(settled)
        return ("state", lock["phase_ui"], centre, drop, half_rate), (lock["band"], "ring run")

    monkeypatch.setattr(okapi_bench, "start_state", start_state)
    monkeypatch.setattr(okapi_bench.lane, "supply_drop",
                        lambda corner, band, vctrl: 1e-4 * band + vctrl / 1000)
    return SimpleNamespace(cdr=cdr, saved=saved, events=events)


def test_the_lane_starts_from_the_static_loop_while_the_phase_loop_runs_beside_it(lane_benches):
    def transient(state):
        # the phase loop must be under way while the lane's transient runs
        assert lane_benches.events["loop_started"].wait(timeout=5)
        return ("lane", state)

    params, state, after, half_state, half_after = okapi_bench.prepare_lane("tt", transient)
    assert state == ("state", 0.03, 0.48, pytest.approx(0.7e-3 + 0.568e-3), False)
    assert after == ("lane", state)
    assert half_state is None and half_after is None

    # the cold lock ran on the static stand-in: the bbpd's latency, the static steps, no offset
    (start, half_rate), = lane_benches.cdr.locked_on
    assert not half_rate
    assert start.name == "start_params.json"
    assert start.loop["latency_ui"] == 6.57 and start.loop["random_offset"] == 0.0
    assert start.loop["up_step"] == pytest.approx(0.0073)
    assert start.loop["dn_step"] == pytest.approx(-0.0047)
    assert start.loop["f0"] == pytest.approx(500.1e6)

    # the parameters returned carry the phase-loop bench's figures at the operating point
    assert params.name == "model_params.json" and params.loop["latency_ui"] == 7.7
    assert lane_benches.events["loop_args"] == (7, 0.568, 6.57, pytest.approx((0.0073, -0.0047)))
    assert set(lane_benches.saved) == {"start_params.json", "model_params.json"}


def test_the_half_rate_start_takes_its_own_lock_and_the_full_rate_settle_run(lane_benches):
    params, state, after, half_state, half_after = okapi_bench.prepare_lane(
        "tt", lambda state: ("lane", state), lambda state: ("lane_half", state))
    assert state == ("state", 0.03, 0.48, pytest.approx(0.7e-3 + 0.568e-3), False)
    assert half_state == ("state", 0.11, 0.71, pytest.approx(0.7e-3 + 0.568e-3), True)
    assert half_after == ("lane_half", half_state) and after == ("lane", state)
    assert sorted(rate for _, rate in lane_benches.cdr.locked_on) == [False, True]
    assert {p.name for p, _ in lane_benches.cdr.locked_on} == {"start_params.json"}

    # the 2 Gb/s start settles its own ring and hands its run to the 1 Gb/s start
    assert sorted(lane_benches.events["settled"], key=str) == [(7, "ring run"), None]


def test_a_failed_full_rate_start_fails_the_half_rate_start_too(lane_benches, monkeypatch):
    def broken(corner, ring, lock, params, centre, drop, half_rate=False, settled=None):
        if not half_rate:
            raise RuntimeError("settle runs did not settle")
        assert settled is not None
        return "half state", settled

    monkeypatch.setattr(okapi_bench, "start_state", broken)
    with pytest.raises(RuntimeError, match="did not settle"):
        okapi_bench.prepare_lane("tt", lambda state: state, lambda state: state)


def test_a_failed_phase_loop_fails_the_lane_bench(lane_benches, monkeypatch):
    def broken(*args):
        raise RuntimeError("the up step is still moving by 31 %")

    monkeypatch.setattr(okapi_bench, "run_phase_loop", broken)
    with pytest.raises(RuntimeError, match="still moving"):
        okapi_bench.prepare_lane("tt", lambda state: ("lane", state))
    assert "model_params.json" not in lane_benches.saved


def test_the_half_rate_lock_state_reads_its_own_case(monkeypatch, tmp_path):
    import json

    from benches.blocks import cdr

    ran = []

    def run_logic(params, cases, out):
        ran.append((cases, out.name))
        figures = {"lock_band": 6, "lock_vctrl_v": 0.606, "lock_settled_phase_ui": 0.011,
                   "lock_settled_vctrl_v": 0.603, "lock_phase_ui": 0.18, "lock_phase_last_ui": 0.01}
        if out.name == "lock_state":
            figures["lock_settled_phase_ui"] = -0.012
        out.mkdir(parents=True, exist_ok=True)
        for case in cases:
            (out / f"{case}.json").write_text(json.dumps(
                {"case": case, "passed": True, "figures": figures,
                 "checks": [{"name": "locked", "ok": True}]}))

    monkeypatch.setattr(cdr, "run_logic", run_logic)
    half = cdr.lock_state("tt", None, tmp_path, half_rate=True)
    full = cdr.lock_state("tt", None, tmp_path)
    assert ran == [(("half_cold_lock",), "lock_state_half"), (("cold_lock",), "lock_state")]
    assert half["phase_ui"] == 0.011 and full["phase_ui"] == -0.012
    assert half["band"] == 6 and half["vctrl"] == 0.606

    # a case that left no settled phase fails the start
    record = json.loads((tmp_path / "lock_state_half" / "half_cold_lock.json").read_text())
    del record["figures"]["lock_settled_phase_ui"]
    monkeypatch.setattr(cdr, "run_logic", lambda params, cases, out: (
        out / "half_cold_lock.json").write_text(json.dumps(record)))
    with pytest.raises(cdr.CdrError, match="lock_settled_phase_ui"):
        cdr.lock_state("tt", None, tmp_path, half_rate=True)
