# ---------------------------------------------------------------------------
# test_ami.py  IBIS-AMI receive model against known answers and the model
# ---------------------------------------------------------------------------
import ctypes
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import okapi_bench
from benches.blocks import phase_loop, pulse
from model import ami, compare
from okapi import lane, measure, prbs, tx
from tests.test_model_support import STEP_DT, UI, synthetic_params

CASES = Path(__file__).resolve().parent / "cases" / "ami"
DT = UI / ami.PER_UI
KNOWN = ami.FrontEnd(1.1, 0.25e9, 0.55e9, 1.9e9, 8e-12, 0.0)


@pytest.fixture(scope="module", autouse=True)
def library():
    return ami.build()


def channel_steps(swing=0.77, delay=0.5e-9, tau=150e-12, crosstalk=0.02):
    """A first-order channel at the pads, and a crosstalk bump that settles to zero."""
    t = np.arange(2000) * STEP_DT
    rise = np.where(t > delay, 1 - np.exp(-np.clip(t - delay, 0, None) / tau), 0.0)
    late = np.where(t > delay + 0.3e-9, 1 - np.exp(-np.clip(t - delay - 0.3e-9, 0, None) / tau), 0.0)
    return ami.PadSteps(tuple(swing * rise), tuple(crosstalk * (rise - late)), STEP_DT)


def matched_params(front=KNOWN, pad=None, **changes):
    """Params whose slicer-input steps are exactly `front` applied to the pad steps."""
    pad = pad or channel_steps()
    bare = dataclasses.replace(front, offset=0.0)
    victim = bare.respond(np.array(pad.victim), pad.dt)
    aggressor = bare.respond(np.array(pad.aggressor), pad.dt)
    values = dict(victim_step=list(victim), aggressor_step=list(aggressor),
                  level_zero=front.offset, level_low=front.offset - victim[-1] / 2,
                  level_high=front.offset + victim[-1] / 2)
    values.update(changes)
    return synthetic_params(**values), pad


def analytic_ramp_response(front, t, start, span):
    """Response to an input rising linearly from 0 to 1 over [start, start + span]."""
    a, b, z = (2 * math.pi * f for f in (front.pole1, front.pole2, front.zero))
    k_a = (1 - a / z) * b / (b - a)
    k_b = (1 - b / z) * a / (a - b)

    def integral(x):
        x = np.clip(x, 0, None)
        return front.dc_gain * (x - k_a * (1 - np.exp(-a * x)) / a - k_b * (1 - np.exp(-b * x)) / b)

    shifted = t - front.delay
    return front.offset + (integral(shifted - start) - integral(shifted - start - span)) / span


# ---------------------------------------------------------------------------
# Direct calls, without pyibis-ami
# ---------------------------------------------------------------------------

def direct_init(text, impulse=None, bit_time=UI):
    """AMI_Init through ctypes: return value, message and AMI_parameters_out."""
    dll = ctypes.CDLL(str(ami.build()))
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long,
                             ctypes.c_double, ctypes.c_double, ctypes.c_char_p,
                             ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                             ctypes.POINTER(ctypes.c_char_p)]
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    row = np.zeros(64) if impulse is None else np.asarray(impulse, dtype=float)
    matrix = (ctypes.c_double * row.size)(*row)
    out, msg, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    result = dll.AMI_Init(matrix, row.size, 0, bit_time / ami.PER_UI, bit_time, text.encode(),
                          ctypes.byref(out), ctypes.byref(handle), ctypes.byref(msg))
    message, parameters = msg.value.decode(), out.value.decode()
    if handle.value:
        dll.AMI_Close(handle)
    return result, message, parameters


# ---------------------------------------------------------------------------
# Parameter string
# ---------------------------------------------------------------------------

def test_writer_reads_back_every_value():
    params = synthetic_params(phase_delays=[300e-12 + k * 1e-12 for k in range(8)],
                              slicer_offsets=[0.001 * k for k in range(8)])
    front = dataclasses.replace(KNOWN, offset=0.012)
    text = ami.parameter_string(ami.parameters(params, front, ring_start=2e-9))
    values = ami.read_parameters(text)
    assert values["ctle_dc_gain"] == front.dc_gain
    assert values["ctle_zero"] == front.zero
    assert values["ctle_delay"] == front.delay
    assert values["ctle_offset"] == 0.012
    assert values["phase_delays"] == params.phase_delays
    assert values["slicer_offsets"][7] == 0.007
    assert (values["vote_up"], values["vote_dn"], values["vote_change"]) == params.vote_terms()
    assert values["vote_dn"] < 0
    assert values["ring_start"] == 2e-9
    volts, freqs = params.curve(6)
    assert values["vco_curve"][0::2] == volts
    assert values["vco_curve"][1::2] == freqs
    assert (values["data_rate"], values["mux_delay"]) == (2e9, 0.0)


def test_writer_gives_the_half_rate_and_the_measured_multiplexer():
    params = synthetic_params(mux_delay=55e-12)
    values = ami.read_parameters(ami.parameter_string(ami.parameters(params, KNOWN,
                                                                     half_rate=True)))
    assert (values["data_rate"], values["mux_delay"]) == (1e9, 55e-12)


def test_case_file_reads_the_same_in_python_and_cplusplus():
    text = (CASES / "parameters.txt").read_text()
    values = ami.read_parameters(text)
    assert values["phase_delays"] == pytest.approx([300e-12 + k * 1e-12 for k in range(8)], rel=1e-12)
    assert values["slicer_offsets"][3] == -0.004
    assert values["vco_curve"] == [0.4, 4.8e8, 0.8, 5.2e8]

    # the ring starts where its curve gives 500 MHz / (1 + random_offset)
    result, message, parameters = direct_init(text)
    assert result == 1, message
    out = ami.read_outputs(parameters)
    target = 500e6 / 1.01
    assert out["ring_frequency"] == pytest.approx(target, rel=1e-9)
    assert out["vctrl"] == pytest.approx(0.4 + (target - 4.8e8) / 1e8, abs=1e-9)


GARBLED = [
    ("unbalanced", lambda text: text.rstrip()[:-1], "unbalanced"),
    ("missing", lambda text: re.sub(r"\(ctle_zero [^)]*\)", "", text), "ctle_zero"),
    ("not a number", lambda text: text.replace("(ctle_pole1 2e9)", "(ctle_pole1 2GHz)"), "ctle_pole1"),
    ("short list", lambda text: text.replace("-0.008)", ")"), "slicer_offsets"),
    ("half a pair", lambda text: text.replace("(0.8 5.2e8)", "(0.8)"), "vco_curve"),
    ("text after the root", lambda text: text + " (extra 1)", "after"),
    ("no change term", lambda text: text.replace("(vote_change 0.0004)", ""), "vote_change"),
    ("old step names", lambda text: text.replace("(vote_up 0.007)", "(up_step 0.007)"), "vote_up"),
    ("no data rate", lambda text: text.replace("(data_rate 2e9)", ""), "data_rate"),
    ("garbled mux delay", lambda text: text.replace("(mux_delay 80e-12)", "(mux_delay 80ps)"),
     "mux_delay"),
]


@pytest.mark.parametrize("label, edit, word", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_or_missing_parameters_fail_in_both_readers(label, edit, word):
    text = edit((CASES / "parameters.txt").read_text())
    with pytest.raises(ami.AmiError, match=word):
        ami.read_parameters(text)
    result, message, _ = direct_init(text)
    assert result == 0
    assert message.startswith(ami.FAILURE) and word in message


@pytest.mark.parametrize("old, new, word", [
    ("(ctle_dc_gain 2.0)", "(ctle_dc_gain -2.0)", "ctle_dc_gain"),
    ("(0.8 5.2e8)", "(0.8 4.85e8)", "vco_curve"),
    ("(latency_ui 6.5)", "(latency_ui 0.1)", "latency"),
    ("(data_rate 2e9)", "(data_rate 3e9)", "data_rate must be 2e9 or 1e9"),
    ("(data_rate 2e9)", "(data_rate 1.5e9)", "data_rate must be 2e9 or 1e9"),
    ("(mux_delay 80e-12)", "(mux_delay 2e-9)", "mux_delay"),
    ("(mux_delay 80e-12)", "(mux_delay -30e-12)", "mux_delay"),
])
def test_init_refuses_values_out_of_range(old, new, word):
    text = (CASES / "parameters.txt").read_text().replace(old, new)
    assert text != (CASES / "parameters.txt").read_text()
    result, message, _ = direct_init(text)
    assert result == 0 and word in message


@pytest.mark.parametrize("rate, bit_time, works", [
    ("1e9", 1e-9, True),
    ("1e9", 1.005e-9, True),
    ("1e9", 1.02e-9, False),
    ("1e9", UI, False),
    ("2e9", 1e-9, False),
    ("2e9", 0.49e-9, False),
])
def test_init_takes_a_bit_time_within_1_pct_of_the_data_rate(rate, bit_time, works):
    text = (CASES / "parameters.txt").read_text().replace("(data_rate 2e9)", f"(data_rate {rate})")
    result, message, parameters = direct_init(text, bit_time=bit_time)
    if not works:
        assert result == 0 and "bit_time" in message and "data_rate" in message
        return
    assert result == 1, message
    assert "half rate" in message

    # the ring runs at 500 MHz at either rate, on the curve that the full rate uses
    target = 1 / (2 * bit_time * 1.01)
    assert ami.read_outputs(parameters)["ring_frequency"] == pytest.approx(target, rel=1e-9)


def test_ami_file_declares_every_parameter():
    config = ami.configurator()
    assert set(config.input_ami_params) - {"root_name"} == set(ami.INPUTS)
    assert config.info_ami_params["GetWave_Exists"].pvalue is True
    assert config.info_ami_params["Init_Returns_Impulse"].pvalue is True


def test_ami_file_offers_two_rates_and_a_bounded_multiplexer_delay():
    config = ami.configurator()
    declared = config.model_specific_dict
    assert declared["data_rate"].pformat == "List"
    assert declared["data_rate"].pvalue == [2e9, 1e9]
    assert declared["mux_delay"].pformat == "Range"
    assert (declared["mux_delay"].pmin, declared["mux_delay"].pmax) == (-25e-12, 1e-9)
    assert config.input_ami_params["data_rate"] == 2e9
    assert config.input_ami_params["mux_delay"] == 0.0

    params, _ = matched_params()
    for name, value, word in (("data_rate", 3e9, "data_rate"), ("mux_delay", 2e-9, "mux_delay")):
        values = dict(ami.parameters(params, KNOWN), **{name: value})
        with pytest.raises(ami.AmiError, match=word):
            with ami.open_model(values, UI, DT):
                pass

    # a host that sends the half rate with the full rate's bit time
    with pytest.raises(ami.AmiError, match="bit_time"):
        with ami.open_model(ami.parameters(params, KNOWN, half_rate=True), UI, DT):
            pass


def test_garbled_ami_file_fails():
    with pytest.raises(ami.AmiError, match="garbled.ami"):
        ami.configurator(CASES / "garbled.ami")


def test_ami_file_missing_a_parameter_fails(tmp_path):
    text = ami.AMI_FILE.read_text()
    cut = re.sub(r"\(ctle_zero .*?\n.*?\n", "", text, count=1)
    assert cut != text
    path = tmp_path / "okapi_rx.ami"
    path.write_text(cut)
    with pytest.raises(ami.AmiError, match="declares no parameter ctle_zero"):
        ami.configurator(path)
    params, _ = matched_params()
    with pytest.raises(ami.AmiError, match="ctle_zero"):
        with ami.open_model(ami.parameters(params, KNOWN), UI, DT, ami_file=path):
            pass


def test_open_model_reports_the_init_error():
    params, _ = matched_params()
    values = ami.parameters(params, KNOWN)
    values["vco_curve"] = [0.4, 1e8, 0.8, 2e8]
    with pytest.raises(ami.AmiError, match="vco_curve does not reach"):
        with ami.open_model(values, UI, DT):
            pass


def test_ibs_file_loads_the_channel_as_the_pad_bench():
    from pyibisami.ibis.file import IBISModel

    model = IBISModel(str(ami.IBS_FILE))
    assert model.model.spec_warnings == []
    assert Path(model.ami_file).name == ami.AMI_FILE.name
    assert Path(model.dll_file).name == ami.LIBRARY.name
    text = ami.IBS_FILE.read_text()
    c_comp = re.search(r"^C_comp\s+(\d+)fF", text, re.M)
    assert float(c_comp.group(1)) * 1e-15 == pytest.approx(tx.PAD_F)
    table = re.search(r"^\[GND Clamp\]\n(.*?)\n\n", text, re.M | re.S).group(1)
    rows = [[float(x.rstrip("mA")) for x in line.split()] for line in table.splitlines()
            if not line.startswith("|")]
    volts = np.array([row[0] for row in rows])
    for column in (1, 2, 3):
        amps = 1e-3 * np.array([row[column] for row in rows])
        assert np.allclose(np.diff(amps) / np.diff(volts), 1 / tx.TERM_OHMS)


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

def ramp_input(size, index):
    u = np.zeros(size)
    u[index:] = 1.0
    return u


def test_front_end_step_is_its_transfer_function():
    front = dataclasses.replace(KNOWN, offset=0.05)
    u = ramp_input(2000, 200)
    t = np.arange(u.size) * DT
    expected = analytic_ramp_response(front, t, 199 * DT, DT)
    assert np.max(np.abs(front.respond(u, DT) - expected)) < 1e-9

    params, _ = matched_params(front)
    with ami.open_model(ami.parameters(params, front), UI, DT) as model:
        out, _ = ami.get_wave(model, u, 64)
    assert np.max(np.abs(out - expected)) < 1e-9
    assert out[-1] == pytest.approx(0.05 + 1.1, abs=1e-6)


def test_init_returns_the_front_ends_impulse_response():
    impulse = np.zeros(16 * ami.PER_UI)
    impulse[1] = 1.0 / DT
    params, _ = matched_params()
    with ami.open_model(ami.parameters(params, KNOWN), UI, DT, impulse) as model:
        returned = np.array(model.initOut)
    assert np.max(np.abs(returned - KNOWN.respond(impulse, DT))) < 1e-6 * returned.max()
    assert np.sum(returned) * DT == pytest.approx(KNOWN.dc_gain, rel=2e-3)


def test_fit_recovers_a_known_front_end():
    params, pad = matched_params()
    front, victim_rms, _ = ami.fit_front_end(params, pad)
    assert front.dc_gain == pytest.approx(KNOWN.dc_gain, rel=1e-3)
    assert front.zero == pytest.approx(KNOWN.zero, rel=1e-2)
    assert front.pole1 == pytest.approx(KNOWN.pole1, rel=1e-2)
    assert front.pole2 == pytest.approx(KNOWN.pole2, rel=1e-2)
    assert front.delay == pytest.approx(KNOWN.delay, abs=0.5e-12)
    assert victim_rms < 1e-5


def test_fit_refuses_garbled_inputs():
    params, pad = matched_params()
    with pytest.raises(ami.AmiError, match="NaN"):
        ami.PadSteps.from_responses({"victim": [0.1] * 7 + [math.nan] * 9, "aggressor": [0.0] * 16,
                                     "dt": STEP_DT})
    with pytest.raises(ami.AmiError, match="lack aggressor"):
        ami.PadSteps.from_responses({"victim": pad.victim, "dt": STEP_DT})
    with pytest.raises(ami.AmiError, match="grid|pad steps on"):
        ami.fit_front_end(params, dataclasses.replace(pad, dt=2 * STEP_DT))
    inverted = synthetic_params(victim_step=list(-np.array(params.victim_step)))
    with pytest.raises(ami.AmiError, match="fit leaves"):
        ami.fit_front_end(inverted, pad)


# ---------------------------------------------------------------------------
# GetWave: blocks, eye and phase loop
# ---------------------------------------------------------------------------

def test_getwave_gives_the_same_in_one_call_and_in_blocks():
    params, pad = matched_params()
    victim, aggressor = lane.bits()
    _, wave = ami.host_wave(params, pad, victim, aggressor, 1.2e-9, 190 * UI)
    runs = {}
    for block_bits in (256, 64, 37):
        with ami.open_model(ami.parameters(params, KNOWN), UI, DT) as model:
            runs[block_bits] = ami.get_wave(model, wave, block_bits)
    out, clocks = runs[256]
    assert clocks.size > 150
    for block_bits in (64, 37):
        assert np.max(np.abs(runs[block_bits][0] - out)) < 1e-12
        assert np.array_equal(runs[block_bits][1], clocks)


def ideal_channel():
    """A flat front end of gain 2 on 800 mVppd NRZ with 30 ps edges, no crosstalk."""
    t = np.arange(2000) * STEP_DT
    pad = ami.PadSteps(tuple(0.8 * np.clip((t - 0.5e-9) / 30e-12 + 0.5, 0, 1)), (0.0,) * 2000, STEP_DT)
    flat = ami.FrontEnd(2.0, 1e9, 1e9, 50e9, 0.0, 0.0)
    params, _ = matched_params(flat, pad)
    victim = np.array(prbs.prbs7(200, seed=0x5A))
    return params, flat, pad, victim, np.zeros(200, dtype=int)


def test_ideal_channel_gives_an_open_eye_of_known_height():
    figures = ami.lane_figures(*ideal_channel(), 0.0)
    assert figures["eye_height_mv"] == pytest.approx(1600, rel=5e-3)
    assert figures["eye_width_ui"] > 0.9
    assert figures["sampling_margin_ui"] > 0.35


def test_ideal_channel_at_half_rate_gives_the_eye_of_1_ns_nrz():
    channel = ideal_channel()
    figures = ami.lane_figures(*channel, 0.0, half_rate=True)
    assert figures["eye_height_mv"] == pytest.approx(1600, rel=5e-3)
    assert figures["eye_width_ui"] > 0.95
    assert figures["sampling_margin_ui"] > 0.4

    # one clock time a nanosecond
    times, _, _, clocks, _ = ami.lane_wave(*channel, 0.0, half_rate=True)
    assert times[1] - times[0] == pytest.approx(1e-9 / ami.PER_UI)
    spacing = np.diff(clocks)
    assert clocks.size > 180
    assert np.mean(spacing) == pytest.approx(1e-9, rel=2e-3)
    assert np.all((spacing > 0.95e-9) & (spacing < 1.05e-9))


@pytest.mark.parametrize("mux_delay", [0.0, 80e-12, 0.6e-9])
def test_ami_samples_where_the_bit_by_bit_model_does_at_half_rate(mux_delay):
    # A multiplexer delay that is off by 80 ps moves some instants by 30 ps or more.
    params, pad = matched_params(mux_delay=mux_delay, vote_up=0.0062, vote_dn=-0.0081,
                                 vote_change=0.004)
    victim, aggressor = lane.bits()
    _, _, record, delay = compare.lane_run(params, victim, aggressor, 0.0, half_rate=True)
    _, _, _, clocks, ami_delay = ami.lane_wave(params, KNOWN, pad, victim, aggressor, 0.0,
                                               half_rate=True)
    instants = np.asarray(record["instants"])
    assert ami_delay == delay
    assert clocks.size == instants.size
    assert np.max(np.abs(clocks + 0.5e-9 - instants)) < 0.1e-12


def test_multiplexer_delay_leaves_the_full_rate_alone():
    victim, aggressor = lane.bits()
    runs = []
    for mux_delay in (0.0, 0.6e-9):
        params, pad = matched_params(mux_delay=mux_delay)
        runs.append(ami.lane_wave(params, KNOWN, pad, victim, aggressor, 0.3)[2:4])
    assert np.array_equal(runs[0][0], runs[1][0])
    assert np.array_equal(runs[0][1], runs[1][1])


@pytest.mark.parametrize("half_rate", [False, True], ids=["full", "half"])
@pytest.mark.parametrize("start", [-0.3, 0.0, 0.3])
def test_ami_follows_the_bit_by_bit_model(start, half_rate):
    params, pad = matched_params()
    victim, aggressor = lane.bits()
    model = compare.lane_figures(params, victim, aggressor, start, half_rate=half_rate)
    figures = ami.lane_figures(params, KNOWN, pad, victim, aggressor, start, half_rate=half_rate)
    assert figures["eye_height_mv"] == pytest.approx(model["eye_height_mv"], rel=1e-3)
    assert figures["sampling_margin_ui"] == pytest.approx(model["sampling_margin_ui"], abs=2e-3)
    assert figures["phase_error_bit32_ui"] == pytest.approx(model["phase_error_bit32_ui"], abs=2e-3)
    assert figures["dither_uipp"] == pytest.approx(model["dither_uipp"], abs=2e-3)
    # the loop pulls a late or early start toward the eye centre
    if start:
        assert 0 < figures["phase_error_bit32_ui"] / start < 0.9


def test_lane_figures_refuse_garbled_bits():
    params, pad = matched_params()
    victim, aggressor = lane.bits()
    with pytest.raises(ValueError):
        ami.lane_figures(params, KNOWN, pad, victim, aggressor[:-1], 0.0)
    with pytest.raises(measure.MeasureError):
        ami.lane_figures(params, KNOWN, pad, np.zeros(200, dtype=int), aggressor, 0.0)


# ---------------------------------------------------------------------------
# Errors and the blocks bench
# ---------------------------------------------------------------------------

def test_errors_take_the_model_as_reference():
    low = {"eye_height_mv": 90.0, "sampling_margin_ui": 0.3}
    high = {"eye_height_mv": 100.0, "sampling_margin_ui": 0.4}
    assert ami.errors(low, high) == pytest.approx({"ami_eye_error_pct": 10.0,
                                                  "ami_margin_error_pct": 25.0})
    assert ami.errors(high, low) == pytest.approx({"ami_eye_error_pct": 100 / 9,
                                                  "ami_margin_error_pct": 100 / 3})
    with pytest.raises(measure.MeasureError):
        ami.errors(high, {"eye_height_mv": 100.0, "sampling_margin_ui": -0.1})


def test_agreement_of_a_matched_front_end():
    params, pad = matched_params()
    figures = ami.agreement(params, pad)
    assert figures["ami_eye_error_pct"] < 0.1
    assert figures["ami_margin_error_pct"] < 1.0
    assert figures["ami_ctle_dc_gain_db"] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert figures["ami_eye_height_mv"] > 500


def test_half_rate_agreement_prints_its_own_names():
    params, pad = matched_params()
    figures = ami.agreement(params, pad, half_rate=True)
    assert set(figures) == {"half_ami_eye_error_pct", "half_ami_margin_error_pct",
                            "half_ami_eye_height_mv", "half_ami_sampling_margin_ui",
                            "half_ami_model_eye_height_mv", "half_ami_model_sampling_margin_ui"}
    assert figures["half_ami_eye_error_pct"] < 0.1
    assert figures["half_ami_margin_error_pct"] < 1.0
    full = ami.agreement(params, pad)
    assert figures["half_ami_eye_height_mv"] > full["ami_eye_height_mv"]


def test_blocks_print_the_ami_figures_and_list_a_failed_comparison(monkeypatch, capsys):
    params, pad = matched_params(vote_up=0.0072, vote_dn=-0.0069, vote_change=0.0003)
    responses = {"victim": pad.victim, "aggressor": pad.aggressor, "dt": pad.dt}

    class Vco:
        Bench = staticmethod(lambda corner: None)
        VcoTable = staticmethod(lambda corner, bench: None)

    class Cdr:
        @staticmethod
        def measure(corner, params):
            return {"cold_lock_us": 30.0}

    # a vote sequence that the parameters' own terms replay exactly
    rows = [[1, -1, -1, 1], [-1, 1, -1, 1], [1, 1, 1, 1], [1, 1, 1, 1], [-1] * 4, [-1] * 4]
    spans = {"random": [0.0, 4e-9], "up": [4e-9, 8e-9], "dn": [8e-9, 12e-9]}
    acts = [2e-9 * k for k in range(6)]
    up, dn, change = params.vote_terms()
    measured = {"random": (up + dn) / 2 + 0.75 * change, "up": up + 0.25 * change,
                "dn": dn + 0.5 * change}
    loop = {"vote_sequence": {"rows": rows, "acts": acts, "spans": spans, "measured": measured}}

    benches = {"vco": Vco, "cdr": Cdr, "phase_loop": phase_loop}
    monkeypatch.setattr(okapi_bench, "measure_blocks",
                        lambda corner, ring, table: ({}, loop, None, responses, []))
    monkeypatch.setattr(okapi_bench, "model_params", lambda *args: params)
    monkeypatch.setattr(okapi_bench, "bench", lambda name: benches[name])
    assert okapi_bench.run_blocks("tt") == []
    printed = capsys.readouterr().out
    for name in ("ami_eye_error_pct", "ami_margin_error_pct", "ami_eye_height_mv",
                 "ami_sampling_margin_ui", "half_ami_eye_error_pct", "half_ami_margin_error_pct",
                 "cold_lock_us"):
        assert re.search(rf"^{name} = \S+$", printed, re.M)
    for name in ("random", "up", "dn"):
        assert re.search(rf"^phase_loop_replay_{name}_pct = -?\d+(\.\d+)?(e-\d+)?$", printed, re.M)

    responses["victim"] = [math.nan] * 16
    # both rates compare on the same pad steps, so both fail and neither prints a figure
    assert sorted(okapi_bench.run_blocks("tt")) == ["ami", "half_ami"]
    printed = capsys.readouterr().out
    assert "ami_eye_error_pct" not in printed and "cold_lock_us" in printed


def test_pad_steps_of_the_channel(tmp_path):
    """The channel's DC loss: 1.6 V open circuit behind 2 x 50 Ohm and 2 x 4 Ohm into 2 x 50 Ohm."""
    pad = ami.PadSteps.from_responses(pulse.measure_pad("tt", tmp_path))
    assert pad.victim[-1] == pytest.approx(1.6 * 100 / 208, rel=5e-3)
    half = np.nonzero(np.array(pad.victim) >= 0.5 * pad.victim[-1])[0][0] * pad.dt
    assert 0.5e-9 < half < 0.8e-9
    assert 1e-3 < max(pad.aggressor) < 0.1


@pytest.mark.parametrize("start", [-0.3, 0.3])
def test_ami_takes_the_same_vote_terms_as_the_bit_by_bit_model(start):
    # unequal terms and a change term large enough to move the lane
    params, pad = matched_params(vote_up=0.0062, vote_dn=-0.0081, vote_change=0.004)
    victim, aggressor = lane.bits()
    model = compare.lane_figures(params, victim, aggressor, start)
    figures = ami.lane_figures(params, KNOWN, pad, victim, aggressor, start)
    for name in ("eye_height_mv", "sampling_margin_ui", "phase_error_bit32_ui", "dither_uipp"):
        assert figures[name] == pytest.approx(model[name], rel=1e-3, abs=2e-3)

    # the same terms with no change term move both models' phase at bit 32 alike
    still, _ = matched_params(vote_up=0.0062, vote_dn=-0.0081, vote_change=0.0)
    moved = model["phase_error_bit32_ui"] - compare.lane_figures(
        still, victim, aggressor, start)["phase_error_bit32_ui"]
    assert abs(moved) > 0.01
    assert figures["phase_error_bit32_ui"] - ami.lane_figures(
        still, KNOWN, pad, victim, aggressor, start)["phase_error_bit32_ui"] == pytest.approx(
        moved, abs=2e-3)


# ---------------------------------------------------------------------------
# The transistor lane
# ---------------------------------------------------------------------------

def test_lane_errors_take_the_lane_as_reference():
    low = {"eye_height_mv": 90.0, "sampling_margin_ui": 0.3}
    high = {"eye_height_mv": 100.0, "sampling_margin_ui": 0.4}
    assert ami.lane_errors(low, high) == pytest.approx({"ami_lane_eye_error_pct": 10.0,
                                                       "ami_lane_margin_error_pct": 25.0})
    assert ami.lane_errors(high, low) == pytest.approx({"ami_lane_eye_error_pct": 100 / 9,
                                                       "ami_lane_margin_error_pct": 100 / 3})
    double = {"eye_height_mv": 200.0, "sampling_margin_ui": 0.8}
    assert ami.lane_errors(double, high) == pytest.approx({"ami_lane_eye_error_pct": 100.0,
                                                          "ami_lane_margin_error_pct": 100.0})


@pytest.mark.parametrize("transistor, error", [
    ({"sampling_margin_ui": 0.4}, ami.AmiError),
    ({"eye_height_mv": 100.0}, ami.AmiError),
    ({"eye_height_mv": math.nan, "sampling_margin_ui": 0.4}, measure.MeasureError),
    ({"eye_height_mv": 100.0, "sampling_margin_ui": -0.05}, measure.MeasureError),
])
def test_lane_errors_refuse_missing_or_garbled_lane_figures(transistor, error):
    with pytest.raises(error):
        ami.lane_errors({"eye_height_mv": 90.0, "sampling_margin_ui": 0.3}, transistor)


def test_lane_agreement_runs_from_the_lanes_seeds_band_and_phase(monkeypatch):
    params, pad = matched_params()
    calls = []

    def spy(params, front_end, pad, victim, aggressor, start_phase_ui, settle, check, band):
        calls.append((victim, aggressor, start_phase_ui, settle, check, band))
        return {"eye_height_mv": 500.0, "sampling_margin_ui": 0.25}

    monkeypatch.setattr(ami, "lane_figures", spy)
    transistor = {"eye_height_mv": 400.0, "sampling_margin_ui": 0.5}
    figures = ami.lane_agreement(params, pad, transistor, 0.21, 5, seeds=(0x21, 0x44))
    (victim, aggressor, start, settle, check, band), = calls
    expected = lane.bits(0x21, 0x44)
    assert np.array_equal(victim, expected[0]) and np.array_equal(aggressor, expected[1])
    assert (start, settle, check, band) == (0.21, lane.SETTLE_BITS, lane.CHECK_BITS, 5)
    assert figures == pytest.approx({"ami_lane_eye_height_mv": 500.0,
                                     "ami_lane_sampling_margin_ui": 0.25,
                                     "ami_lane_eye_error_pct": 25.0,
                                     "ami_lane_margin_error_pct": 50.0,
                                     "ami_lane_fit_rms_mv": 0.0}, abs=1e-3)


def test_lane_agreement_with_the_models_own_figures():
    params, pad = matched_params()
    victim, aggressor = lane.bits()
    model = compare.lane_figures(params, victim, aggressor, 0.1, band=params.band)
    figures = ami.lane_agreement(params, pad, model, 0.1, params.band)
    assert figures["ami_lane_eye_height_mv"] == pytest.approx(model["eye_height_mv"], rel=1e-3)
    assert figures["ami_lane_eye_error_pct"] < 0.1
    assert figures["ami_lane_margin_error_pct"] < 1.0


def test_pad_steps_refuse_a_missing_measurement():
    with pytest.raises(ami.AmiError, match="no pad responses"):
        ami.PadSteps.from_responses(None)


def test_lane_bench_prints_the_ami_figures_and_fails_without_them(monkeypatch, capsys):
    import threading
    from types import SimpleNamespace

    params, pad = matched_params()
    responses = {"victim": pad.victim, "aggressor": pad.aggressor, "dt": pad.dt}
    state = SimpleNamespace(sample_phase=0.05, band=params.band)
    transistor = {"eye_height_mv": 700.0, "sampling_margin_ui": 0.38, "bit_errors": 0.0}
    measured = threading.Event()

    def measure_pad(corner):
        measured.set()
        if isinstance(responses, Exception):
            raise responses
        return responses

    def prepare_lane(corner, then, half):
        # the pad steps must be measured beside the lane's block runs, not after them
        assert measured.wait(timeout=5)
        return params, state, ("data", transistor), state, ("data", transistor)

    monkeypatch.setattr(okapi_bench, "bench", lambda name: SimpleNamespace(measure_pad=measure_pad))
    monkeypatch.setattr(okapi_bench, "prepare_lane", prepare_lane)
    monkeypatch.setattr(okapi_bench, "model_agreement",
                        lambda params, state, figures, seeds: {"model_eye_error_pct": 1.0})
    assert okapi_bench.run_lane("tt") == []
    printed = capsys.readouterr().out
    for name in ("ami_lane_eye_error_pct", "ami_lane_margin_error_pct", "ami_lane_eye_height_mv",
                 "ami_lane_sampling_margin_ui", "model_eye_error_pct", "eye_height_mv"):
        assert re.search(rf"^{name} = \S+$", printed, re.M)
    eye = float(re.search(r"^ami_lane_eye_height_mv = (\S+)$", printed, re.M).group(1))
    error = float(re.search(r"^ami_lane_eye_error_pct = (\S+)$", printed, re.M).group(1))
    assert error == pytest.approx(100 * abs(eye - 700.0) / 700.0, rel=1e-4)

    for broken in (RuntimeError("ngspice ended"), dict(responses, victim=[math.nan] * 16)):
        responses = broken
        measured.clear()
        assert okapi_bench.run_lane("tt") == ["ami_lane"]
        printed = capsys.readouterr().out
        assert "ami_lane_eye_error_pct" not in printed
        assert re.search(r"^eye_height_mv = 700$", printed, re.M)
