# ---------------------------------------------------------------------------
# ami.py  parameters, runs and comparison of the AMI model
# ---------------------------------------------------------------------------
import dataclasses
import math
import re
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg, optimize, signal

from model import compare, waveform
from model.data import FULL_RATE, HALF_RATE
from model.params import PHASES
from okapi import lane, measure

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "ami" / "okapi_rx.cpp"
AMI_FILE = ROOT / "ami" / "okapi_rx.ami"
IBS_FILE = ROOT / "ami" / "okapi_rx.ibs"
LIBRARY = ROOT / "build" / "ami" / "okapi_rx.so"
ROOT_NAME = "okapi_rx"

PER_UI = waveform.PER_UI
BLOCK_BITS = 64
IMPULSE_UI = 16
FIT_SPAN = 12e-9
FIT_LIMIT = 0.01
FAILURE = f"{ROOT_NAME}: error:"

# Model_Specific parameters of Usage In and their counts, None for (vctrl, f) pairs
INPUTS = {
    "ctle_dc_gain":   1,
    "ctle_zero":      1,
    "ctle_pole1":     1,
    "ctle_pole2":     1,
    "ctle_delay":     1,
    "ctle_offset":    1,
    "data_rate":      1,
    "mux_delay":      1,
    "phase_delays":   PHASES,
    "slicer_offsets": PHASES,
    "clkbuf_delay":   1,
    "latency_ui":     1,
    "vote_up":        1,
    "vote_dn":        1,
    "vote_change":    1,
    "random_offset":  1,
    "pump_vote_up":   1,
    "pump_vote_dn":   1,
    "c1":             1,
    "vdd":            1,
    "vco_curve":      None,
    "ring_start":     1,
}
OUTPUTS = ("vctrl", "ring_frequency")


class AmiError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class FrontEnd:
    """Pad to slicer input: K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), then a delay, plus an offset."""

    dc_gain: float
    zero: float
    pole1: float
    pole2: float
    delay: float
    offset: float = 0.0

    def _transition(self, span):
        a, b = 2 * math.pi * self.pole1, 2 * math.pi * self.pole2
        m = np.zeros((4, 4))
        m[0, 0], m[1, 0], m[1, 1], m[0, 2], m[2, 3] = -a, b, -b, a, 1.0
        e = linalg.expm(m * span)
        return e[:2, :2], e[:2, 2], e[:2, 3]

    def respond(self, values, step):
        """Output on the input's grid, the input taken as linear between samples, as the C++ model."""
        u = np.asarray(values, dtype=float)
        if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
            raise AmiError("the front end's input must be a finite 1-D array")
        phi, level, slope = self._transition(step)

        # x[n+1] = phi x[n] + level u[n] + slope (u[n+1] - u[n]) / step. With w = x - carry u,
        # w[n+1] = phi w[n] + drive u[n], one IIR filter a state, started at rest at u[0].
        carry = slope / step
        drive = (phi @ carry + level - carry).reshape(2, 1)
        states = np.empty((2, u.size))
        for i in range(2):
            pick = np.zeros((1, 2))
            pick[0, i] = 1.0
            numerator, denominator = signal.ss2tf(phi, drive, pick, np.zeros((1, 1)))
            initial = signal.lfilter_zi(numerator[0], denominator) * u[0]
            w, _ = signal.lfilter(numerator[0], denominator, u, zi=initial)
            states[i] = w + carry[i] * u

        # delay, solved exactly from the sample before the delayed instant
        samples = self.delay / step
        whole = int(math.floor(samples))
        fraction = samples - whole
        rest = whole + 1
        x = np.concatenate((np.full((2, rest), u[0]), states), axis=1)
        held = np.concatenate((np.full(rest, u[0]), u))
        n = np.arange(u.size) + rest
        if fraction < 1e-9:
            x_out = x[:, n - whole]
        else:
            phi_part, level_part, slope_part = self._transition((1 - fraction) * step)
            start, end = n - whole - 1, n - whole
            rate = (held[end] - held[start]) / step
            x_out = phi_part @ x[:, start] + np.outer(level_part, held[start]) + np.outer(slope_part, rate)
        b_over_z = self.pole2 / self.zero
        return self.dc_gain * (b_over_z * x_out[0] + (1 - b_over_z) * x_out[1]) + self.offset


@dataclass(frozen=True)
class PadSteps:
    """Victim and aggressor steps at the pads, from the transmitters' 50 % crossing, on a grid of dt."""

    victim: tuple
    aggressor: tuple
    dt: float

    @classmethod
    def from_responses(cls, responses):
        if not isinstance(responses, dict):
            raise AmiError("no pad responses")
        for name in ("victim", "aggressor", "dt"):
            if name not in responses:
                raise AmiError(f"pad responses lack {name}")
        victim = np.asarray(responses["victim"], dtype=float)
        aggressor = np.asarray(responses["aggressor"], dtype=float)
        dt = float(responses["dt"])
        if victim.ndim != 1 or victim.size < 8 or aggressor.ndim != 1 or aggressor.size < 8:
            raise AmiError("pad steps are too short")
        if not (np.all(np.isfinite(victim)) and np.all(np.isfinite(aggressor))) or not dt > 0:
            raise AmiError("pad steps hold NaN, infinity or no time step")
        if not victim[-1] > 0:
            raise AmiError("the victim's pad step does not rise")
        return cls(tuple(victim), tuple(aggressor), dt)


def fit_front_end(params, pad, span=FIT_SPAN):
    """The front end that turns the pad's victim step into the model's, by least squares over span.

    Returns the front end (offset level_zero) and its residuals in volts rms, victim and aggressor.
    """
    if not isinstance(pad, PadSteps):
        raise AmiError("pad must be PadSteps")
    if abs(pad.dt - params.step_dt) > 1e-15:
        raise AmiError(f"pad steps on {pad.dt:g} s, the model's on {params.step_dt:g} s")
    size = min(len(pad.victim), len(params.victim_step), int(round(span / pad.dt)))
    if size < 16:
        raise AmiError("pad or model steps are too short to fit")
    pad_victim = np.asarray(pad.victim[:size])
    model_victim = np.asarray(params.victim_step[:size])

    def response(theta):
        gain, zero, pole1, pole2, delay = theta
        front = FrontEnd(gain, 10 ** zero, 10 ** pole1, 10 ** pole2, 1e-12 * delay)
        return front.respond(pad_victim, pad.dt)

    bounds = ([0.05, 7, 7, 7, 0.0], [20.0, 11, 11, 11, 200.0])
    start = [min(max(model_victim[-1] / pad_victim[-1], 0.1), 10.0), math.log10(0.3e9),
             math.log10(0.6e9), math.log10(2e9), 10.0]
    result = optimize.least_squares(lambda theta: response(theta) - model_victim, start,
                                    bounds=bounds, x_scale=[0.1, 0.1, 0.1, 0.1, 5.0])
    gain, zero, pole1, pole2, delay = result.x
    if pole2 < pole1:
        pole1, pole2 = pole2, pole1
    front = FrontEnd(float(gain), float(10 ** zero), float(10 ** pole1), float(10 ** pole2),
                     float(1e-12 * delay), float(params.level_zero))

    victim_rms = float(np.sqrt(np.mean(result.fun ** 2)))
    swing = float(abs(model_victim[-1]))
    if not victim_rms <= FIT_LIMIT * swing:
        raise AmiError(f"the front end's fit leaves {1e3 * victim_rms:.2f} mV rms of a "
                       f"{1e3 * swing:.0f} mV step")
    size = min(len(pad.aggressor), len(params.aggressor_step), int(round(span / pad.dt)))
    aggressor = dataclasses.replace(front, offset=0.0).respond(np.asarray(pad.aggressor[:size]), pad.dt)
    difference = aggressor - np.asarray(params.aggressor_step[:size])
    aggressor_rms = float(np.sqrt(np.mean(difference ** 2)))
    return front, victim_rms, aggressor_rms


# ---------------------------------------------------------------------------
# Parameter string
# ---------------------------------------------------------------------------

def parameters(params, front_end, band=None, ring_start=0.0, half_rate=False):
    """Model_Specific values of Usage In for one corner's Params and its fitted front end."""
    band = params.band if band is None else int(band)
    volts, freqs = params.curve(band, "corner")
    vote_up, vote_dn, vote_change = params.vote_terms()
    return {
        "ctle_dc_gain":   front_end.dc_gain,
        "ctle_zero":      front_end.zero,
        "ctle_pole1":     front_end.pole1,
        "ctle_pole2":     front_end.pole2,
        "ctle_delay":     front_end.delay,
        "ctle_offset":    front_end.offset,
        "data_rate":      HALF_RATE if half_rate else FULL_RATE,
        "mux_delay":      params.half_rate_mux(),
        "phase_delays":   [float(x) for x in params.phase_delays],
        "slicer_offsets": [float(x) for x in params.slicer_offsets],
        "clkbuf_delay":   params.clkbuf_delay,
        "latency_ui":     params.latency_ui,
        "vote_up":        vote_up,
        "vote_dn":        vote_dn,
        "vote_change":    vote_change,
        "random_offset":  params.random_offset,
        "pump_vote_up":   params.pump_vote_up,
        "pump_vote_dn":   params.pump_vote_dn,
        "c1":             params.c1,
        "vdd":            params.vdd,
        "vco_curve":      [float(x) for pair in zip(volts, freqs) for x in pair],
        "ring_start":     float(ring_start),
    }


def parameter_string(values):
    """AMI_parameters_in as a host sends it; the values are read back and checked first."""
    from pyibisami.ami.model import ami_params_string

    text = ami_params_string({"root_name": ROOT_NAME, **values})
    read_parameters(text)
    return text


_TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"]*")|([^\s()"]+))')


def _tree(text):
    if not isinstance(text, str):
        raise AmiError("the parameter string must be text")
    stack, root, position = [], None, 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        found = _TOKEN.match(text, position)
        if not found:
            raise AmiError(f"parameter string: unreadable text at {position}")
        position = found.end()
        opening, closing, quoted, atom = found.groups()
        if root is not None and not stack:
            raise AmiError("parameter string: text after the closing parenthesis")
        if opening:
            node = []
            if stack:
                stack[-1].append(node)
            else:
                root = node
            stack.append(node)
        elif closing:
            if not stack:
                raise AmiError("parameter string: unbalanced parentheses")
            if not stack[-1] or not isinstance(stack[-1][0], str):
                raise AmiError("parameter string: a list without a name")
            stack.pop()
        else:
            if not stack:
                raise AmiError("parameter string: a value outside the parentheses")
            stack[-1].append(quoted[1:-1] if quoted else atom)
    if root is None or stack:
        raise AmiError("parameter string: unbalanced parentheses")
    return root


def _flatten(node):
    out = []
    for item in node[1:]:
        if isinstance(item, list):
            if item[0] == "Labels":
                continue
            out.extend([item[0]] + _flatten(item))
        else:
            out.append(item)
    return out


def read_parameters(text):
    """Values of an AMI_parameters_in string, checked against INPUTS; raises AmiError."""
    root = _tree(text)
    if root[0] != ROOT_NAME:
        raise AmiError(f"parameter string: root {root[0]!r}, expected {ROOT_NAME!r}")
    leaves = {}
    for item in root[1:]:
        if not isinstance(item, list):
            raise AmiError(f"parameter string: stray value {item!r} under the root")
        name = item[0]
        if name in leaves:
            raise AmiError(f"parameter {name} is given twice")
        leaves[name] = _flatten(item)

    values = {}
    for name, count in INPUTS.items():
        if name not in leaves:
            raise AmiError(f"missing parameter {name}")
        numbers = []
        for text_value in leaves[name]:
            try:
                number = float(text_value)
            except ValueError:
                raise AmiError(f"parameter {name}: {text_value!r} is not a number") from None
            if not math.isfinite(number):
                raise AmiError(f"parameter {name}: {text_value!r} is not finite")
            numbers.append(number)
        if count is None:
            if len(numbers) < 4 or len(numbers) % 2:
                raise AmiError(f"parameter {name} must hold two or more (vctrl, f) pairs")
            values[name] = numbers
        elif len(numbers) != count:
            raise AmiError(f"parameter {name} must hold {count} numbers, not {len(numbers)}")
        else:
            values[name] = numbers[0] if count == 1 else numbers
    unknown = sorted(set(leaves) - set(INPUTS))
    if unknown:
        raise AmiError("unknown parameters " + ", ".join(unknown))
    return values


def configurator(path=AMI_FILE):
    """pyibis-ami's configurator of an .ami file that declares every parameter of INPUTS and OUTPUTS."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AmiError(f"no AMI file {path}") from None
    try:
        config = AMIParamConfigurator(text)
    except (RuntimeError, ValueError) as err:
        raise AmiError(f"{path.name}: {err}") from None
    if config.ami_parsing_errors:
        raise AmiError(f"{path.name}: " + "; ".join(config.ami_parsing_errors))
    if config.root_name != ROOT_NAME:
        raise AmiError(f"{path.name}: root {config.root_name!r}, expected {ROOT_NAME!r}")
    declared = config.model_specific_dict
    for name in list(INPUTS) + list(OUTPUTS):
        if name not in declared:
            raise AmiError(f"{path.name} declares no parameter {name}")
        usage = "In" if name in INPUTS else "Out"
        if declared[name].pusage != usage:
            raise AmiError(f"{path.name}: {name} has Usage {declared[name].pusage}, expected {usage}")
    extra = sorted(set(declared) - set(INPUTS) - set(OUTPUTS))
    if extra:
        raise AmiError(f"{path.name} declares unknown parameters " + ", ".join(extra))
    return config


def read_outputs(text):
    """vctrl and ring_frequency from AMI_parameters_out."""
    root = _tree(text)
    out = {}
    for item in root[1:]:
        if isinstance(item, list) and item[0] in OUTPUTS and len(item) == 2:
            out[item[0]] = float(item[1])
    missing = [name for name in OUTPUTS if name not in out]
    if missing:
        raise AmiError("AMI_parameters_out lacks " + ", ".join(missing))
    return out


# ---------------------------------------------------------------------------
# Runs through pyibis-ami
# ---------------------------------------------------------------------------

def build():
    """build/ami/okapi_rx.so, made by make when missing or older than its source."""
    if LIBRARY.exists() and LIBRARY.stat().st_mtime >= SOURCE.stat().st_mtime:
        return LIBRARY
    target = str(LIBRARY.relative_to(ROOT))
    result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not LIBRARY.exists():
        raise AmiError(f"make {target} failed: " + (result.stdout + result.stderr).strip()[-2000:])
    return LIBRARY


@contextmanager
def open_model(values, ui, dt, impulse=None, ami_file=AMI_FILE):
    """An initialised pyibis-ami AMIModel of okapi_rx.so with these Model_Specific values."""
    from pyibisami.ami.model import AMIModel
    from traits.api import TraitError

    library = build()
    config = configurator(ami_file)
    for name, value in values.items():
        # a Table parameter takes its rows, which pyibis-ami sends flattened
        if INPUTS.get(name) is None:
            value = [list(pair) for pair in zip(value[0::2], value[1::2])]
        elif INPUTS[name] > 1:
            value = [[x] for x in value]
        try:
            config.set_param_val(["Model_Specific", name], value)
        except (ValueError, TraitError) as err:
            raise AmiError(f"{Path(ami_file).name}: {err}") from None
    if impulse is None:
        impulse = np.zeros(IMPULSE_UI * int(round(ui / dt)))
        impulse[1] = 1.0 / dt
    init = config.get_init(ui, dt, np.asarray(impulse, dtype=float),
                           ami_params=config.input_ami_params)
    model = AMIModel(str(library))
    model.initialize(init)
    message = (model.msg or b"").decode(errors="replace")
    if message.startswith(FAILURE) or not message.startswith(ROOT_NAME):
        raise AmiError(message or "AMI_Init returned no message")
    yield model


def get_wave(model, wave, block_bits=BLOCK_BITS):
    """AMI_GetWave one block a call: the output and the clock times, each call's up to its -1."""
    wave = np.asarray(wave, dtype=float)
    per_bit = int(round(model.bit_time / model.sample_interval))
    size = block_bits * per_bit
    outputs, clocks = [], []
    for start in range(0, wave.size, size):
        out, times, _ = model.getWave(wave[start:start + size], bits_per_call=block_bits)
        message = (model.msg or b"").decode(errors="replace")
        if message.startswith(FAILURE):
            raise AmiError(message)
        times = np.asarray(times, dtype=float)
        end = np.nonzero(times == -1.0)[0]
        outputs.append(out)
        clocks.append(times[:end[0]] if end.size else times)
    return np.concatenate(outputs), np.concatenate(clocks)


# ---------------------------------------------------------------------------
# Comparison with the bit-by-bit model
# ---------------------------------------------------------------------------

def host_wave(params, pad, victim, aggressor, delay, length, half_rate=False):
    """The pad voltage that a host hands AMI_GetWave: the lane's bits through the pad steps."""
    host = dataclasses.replace(params, step_dt=pad.dt, victim_step=list(pad.victim),
                               aggressor_step=list(pad.aggressor), level_zero=0.0)
    return waveform.burst(host, victim, aggressor, delay, compare.data_ui(params, half_rate),
                          length)


def lane_wave(params, front_end, pad, victim, aggressor, start_phase_ui, band=None,
              block_bits=BLOCK_BITS, half_rate=False):
    """The lane's bits at the pads from the lane's start, through AMI_GetWave.

    Returns the time axis, the host's pad wave, the model's output, its clock times and the
    data's launch delay.
    """
    ui = compare.data_ui(params, half_rate)
    victim = np.asarray(victim, dtype=int)
    aggressor = np.asarray(aggressor, dtype=int)
    if victim.shape != aggressor.shape or victim.ndim != 1:
        raise ValueError("victim and aggressor bits differ in shape")
    centre = compare.eye_centre(params, victim, aggressor, half_rate)
    delay = compare.data_delay(params, centre, start_phase_ui, half_rate)
    stop = delay + (victim.size - compare.SENT_TAIL_BITS) * ui
    times, wave = host_wave(params, pad, victim, aggressor, delay, stop + 2 * ui, half_rate)

    dt = ui / PER_UI
    impulse = np.diff(np.interp(np.arange(IMPULSE_UI * PER_UI + 1) * dt,
                                np.arange(len(pad.victim)) * pad.dt, pad.victim)) / dt
    values = parameters(params, front_end, band, half_rate=half_rate)
    with open_model(values, ui, dt, impulse) as model:
        out, clocks = get_wave(model, wave, block_bits)
    return times, wave, out, clocks, delay


def lane_figures(params, front_end, pad, victim, aggressor, start_phase_ui, settle=32, check=127,
                 band=None, block_bits=BLOCK_BITS, half_rate=False):
    """compare.lane_figures' eye and margin on the AMI model, fed the lane's bits at the pads."""
    ui = compare.data_ui(params, half_rate)
    times, _, out, clocks, delay = lane_wave(params, front_end, pad, victim, aggressor,
                                             start_phase_ui, band, block_bits, half_rate)
    checked = np.asarray(victim, dtype=int)[settle:settle + check]
    eye, latency = measure.find_eye(times, out, checked, delay + settle * ui, ui, waveform.LATENCIES)
    eye_first = delay + (settle + latency) * ui
    track = measure.sampling_track(eye, clocks + 0.5 * ui, eye_first, ui, check)
    return {"eye_height_mv": 1e3 * eye.height,
            "eye_width_ui": eye.width,
            "sampling_margin_ui": track["margin"],
            "phase_error_bit32_ui": track["first_error"],
            "dither_uipp": track["wander"]}


def errors(ami, model):
    """AMI against the bit-by-bit model in percent of the model's figure."""
    return {"ami_eye_error_pct": measure.agreement_pct(ami["eye_height_mv"], model["eye_height_mv"]),
            "ami_margin_error_pct": measure.agreement_pct(ami["sampling_margin_ui"],
                                                          model["sampling_margin_ui"])}


def agreement(params, pad, seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED), start_phase_ui=0.0,
              settle=lane.SETTLE_BITS, check=lane.CHECK_BITS, band=None, half_rate=False):
    """AMI and bit-by-bit model on the lane's bits from the same start; printed figures.

    At half rate the eye and margin figures carry the prefix half_, so that a bench can print
    both rates, and the front end's fit, which is the same at either rate, is left out.
    """
    victim, aggressor = lane.bits(*seeds)
    front_end, victim_rms, aggressor_rms = fit_front_end(params, pad)
    model = compare.lane_figures(params, victim, aggressor, start_phase_ui, settle, check, band,
                                 half_rate=half_rate)
    ami = lane_figures(params, front_end, pad, victim, aggressor, start_phase_ui, settle, check,
                       band, half_rate=half_rate)
    figures = {"ami_eye_height_mv": ami["eye_height_mv"],
               "ami_sampling_margin_ui": ami["sampling_margin_ui"],
               "ami_model_eye_height_mv": model["eye_height_mv"],
               "ami_model_sampling_margin_ui": model["sampling_margin_ui"]}
    figures.update(errors(ami, model))
    if half_rate:
        return {"half_" + name: value for name, value in figures.items()}
    out = {"ami_ctle_dc_gain_db": 20 * math.log10(front_end.dc_gain),
           "ami_ctle_zero_ghz": front_end.zero / 1e9,
           "ami_ctle_pole1_ghz": front_end.pole1 / 1e9,
           "ami_ctle_pole2_ghz": front_end.pole2 / 1e9,
           "ami_ctle_delay_ps": 1e12 * front_end.delay,
           "ami_fit_rms_mv": 1e3 * victim_rms,
           "ami_fit_aggressor_rms_mv": 1e3 * aggressor_rms}
    out.update(figures)
    return out


# ---------------------------------------------------------------------------
# Comparison with the transistor lane
# ---------------------------------------------------------------------------

def lane_errors(ami, transistor):
    """AMI against the transistor lane in percent of the lane's figure."""
    for name in ("eye_height_mv", "sampling_margin_ui"):
        if name not in transistor:
            raise AmiError(f"the lane's figures lack {name}")
    return {"ami_lane_eye_error_pct": measure.agreement_pct(ami["eye_height_mv"],
                                                            transistor["eye_height_mv"]),
            "ami_lane_margin_error_pct": measure.agreement_pct(ami["sampling_margin_ui"],
                                                               transistor["sampling_margin_ui"])}


def lane_agreement(params, pad, transistor, start_phase_ui, band,
                   seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED), settle=lane.SETTLE_BITS,
                   check=lane.CHECK_BITS):
    """The AMI model on the lane's bits at the pads, from the lane's band and start phase,
    against the transistor lane's own figures; printed figures."""
    victim, aggressor = lane.bits(*seeds)
    front_end, victim_rms, _ = fit_front_end(params, pad)
    ami = lane_figures(params, front_end, pad, victim, aggressor, start_phase_ui, settle, check,
                       band)
    out = {"ami_lane_eye_height_mv": ami["eye_height_mv"],
           "ami_lane_sampling_margin_ui": ami["sampling_margin_ui"],
           "ami_lane_fit_rms_mv": 1e3 * victim_rms}
    out.update(lane_errors(ami, transistor))
    return out
