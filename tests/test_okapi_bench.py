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


class Vco:
    def __init__(self):
        self.calls = []

    def characterise(self, corner, bench):
        self.calls.append("characterise")
        return {"vco_band": 7.0, "vco_vctrl_500": 0.571, "vco_prop_step_pct": 0.73,
                "vco_dn_step_pct": -0.47, "vco_runs": 20.0}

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
             "vco": Vco(), "phase_loop": PhaseLoop(), "pulse": Pulse()}
    monkeypatch.setattr(okapi_bench, "bench", lambda name: found[name])
    return found


def test_the_phase_loop_follows_the_vco_with_its_step_guess(benches, capsys):
    table = Table()
    figures, loop, steps, pad, failures = okapi_bench.measure_blocks("tt", None, table)
    assert failures == []
    (band, vctrl, bbpd_latency, guess), = benches["phase_loop"].calls
    assert (band, vctrl) == (7, 0.571) and guess == pytest.approx((0.0073, -0.0047))
    assert bbpd_latency == 6.57
    assert table.bands == [7]
    assert ("start", 7, 0.571) in benches["vco"].calls
    assert figures["vco_start_ns"] == pytest.approx(71.0)
    assert figures["term_ohm_p"] == 50.0 and figures["lf_r_kohm"] == 4.95
    assert loop == {"latency_ui": 18.0} and steps == {"victim": [0.1]} and pad == {"victim": [0.2]}
    printed = capsys.readouterr().out
    for label in ("frontend", "vco", "vco_start", "phase_loop", "vco_table", "pulse_pad"):
        assert re.search(rf"^cpu_{label}_s = \S+$", printed, re.M)
        assert re.search(rf"^wall_{label}_s = \S+$", printed, re.M)


def test_a_failed_block_is_listed_and_the_others_still_measured(benches, capsys):
    benches["loop"] = Block(error=RuntimeError("no pump current"))
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", None, Table())
    assert failures == ["loop"]
    assert "lf_r_kohm" not in figures and figures["slicer_aperture_ps"] == 32.0
    assert loop is not None
    assert "no pump current" in capsys.readouterr().err


def test_a_failed_digital_bench_leaves_no_phase_loop(benches, capsys):
    benches["digital"] = Block(error=RuntimeError("no vote clock edge"))
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", None, Table())
    assert sorted(failures) == ["digital", "vco"]
    assert loop is None and benches["phase_loop"].calls == []
    printed = capsys.readouterr().err
    assert "no vote clock edge" in printed and "block bench digital gave no result" in printed


def test_a_failed_vco_chain_leaves_no_phase_loop(benches):
    def broken(corner, bench):
        raise RuntimeError("500 MHz is above the fastest band")

    benches["vco"].characterise = broken
    figures, loop, _, _, failures = okapi_bench.measure_blocks("tt", None, Table())
    assert failures == ["vco"] and loop is None and benches["phase_loop"].calls == []
