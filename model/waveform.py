# ---------------------------------------------------------------------------
# waveform.py  slicer input as a sum of front-end step responses
# ---------------------------------------------------------------------------
import math

import numpy as np

from okapi import measure

PER_UI = 64
LATENCIES = range(12)


def step(params, which, times):
    """Step response at arbitrary times: 0 before the launch, its last value after its end."""
    samples = np.asarray(params.victim_step if which == "victim" else params.aggressor_step)
    grid = np.arange(samples.size) * params.step_dt
    return np.interp(times, grid, samples, left=0.0, right=samples[-1])


def pulse(params, which, ui, per_ui):
    """Response to one bit high against all low, on a grid of ui / per_ui, until it ends."""
    samples = params.victim_step if which == "victim" else params.aggressor_step
    length = len(samples) * params.step_dt + ui
    times = np.arange(int(math.ceil(length / ui * per_ui)) + 1) * (ui / per_ui)
    return step(params, which, times) - step(params, which, times - ui)


def mid_level(params):
    """Slicer input midway between all low and all high, aggressor averaged alike."""
    return 0.5 * (params.level_low + params.level_high) + 0.5 * params.aggressor_step[-1]


class Waveform:
    """The slicer input on a grid of ui / per_ui from `origin`, wrapped every `size` points.

    Bit k of the victim is launched at origin + k ui. `centre` is the eye centre at 0 V in UI
    after a bit's launch.
    """

    def __init__(self, values, per_ui, ui, origin, centre, victim_bits=None, victim_pulse=None):
        self.values = [float(v) for v in values] + [float(values[0])]
        self.size = len(values)
        self.per_ui = int(per_ui)
        self.ui = float(ui)
        self.origin = float(origin)
        self.centre = float(centre)
        self.victim_bits = victim_bits
        self.victim_pulse = victim_pulse
        self.sj_amplitude = 0.0
        self.sj_omega = 0.0
        self.ssc_depth = 0.0
        self.ssc_hz = 0.0
        self.ssc_phase = 0.0
        self.windows = []

    def spread(self, depth, hz, phase=0.0):
        """A triangular down-spread from 0 to -depth (a fraction) at hz, `phase` of its period
        gone at t = 0."""
        self.ssc_depth, self.ssc_hz, self.ssc_phase = float(depth), float(hz), float(phase)

    def spread_ui(self, t):
        """Bits that the down-spread has held back from t = 0 to t, in UI (negative)."""
        if not self.ssc_depth:
            return 0.0
        scale = -self.ssc_depth / (self.ssc_hz * self.ui)
        return scale * (_spread_area(t * self.ssc_hz + self.ssc_phase)
                        - _spread_area(self.ssc_phase))

    def corrected(self, t, phase, value):
        """Value at a sample inside a corrupted span: each inverted bit's pulse is taken out twice."""
        for start, stop, first, last in self.windows:
            if start <= t <= stop:
                pulse_ui = (len(self.victim_pulse) - 1) / self.per_ui
                low = max(first, math.floor(phase - pulse_ui) + 1)
                high = min(last, math.floor(phase))
                for k in range(low, high + 1):
                    a = self.victim_bits[k % len(self.victim_bits)]
                    x = (phase - k) * self.per_ui
                    j = int(x)
                    fraction = x - j
                    p = self.victim_pulse[j] + fraction * (self.victim_pulse[j + 1] - self.victim_pulse[j])
                    value -= a * p
        return value


def _spread_area(cycles):
    """Integral of the unit triangle (0 at whole cycles, 1 at half cycles) over `cycles` periods."""
    whole = math.floor(cycles)
    x = cycles - whole
    part = x * x if x < 0.5 else 0.5 - (1.0 - x) * (1.0 - x)
    return 0.5 * whole + part


def periodic(params, victim_bits, aggressor_bits, ui, per_ui=PER_UI):
    """Slicer input over one period of the two bit sequences, from the launch of bit 0."""
    victim_bits = np.asarray(victim_bits, dtype=int)
    aggressor_bits = np.asarray(aggressor_bits, dtype=int)
    if victim_bits.shape != aggressor_bits.shape or victim_bits.ndim != 1:
        raise ValueError("victim and aggressor periods differ")
    parts = [wrapped_response(pulse(params, which, ui, per_ui), bits, per_ui)
             for which, bits in (("victim", victim_bits), ("aggressor", aggressor_bits))]
    return mid_level(params) + parts[0] + parts[1]


def wrapped_response(response, bits, per_ui):
    """Half the swing of periodic NRZ of `bits` through a pulse response sampled per_ui a UI,
    the response wrapped onto one period of the bits."""
    bits = np.asarray(bits, dtype=int)
    size = bits.size * per_ui
    wrapped = np.zeros(size)
    for start in range(0, response.size, size):
        chunk = response[start:start + size]
        wrapped[:chunk.size] += chunk
    impulses = np.zeros(size)
    impulses[::per_ui] = 2 * bits - 1
    return 0.5 * np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(wrapped)))


def burst(params, victim_bits, aggressor_bits, delay, ui, length, per_ui=PER_UI):
    """Slicer input from t = 0 for `length` seconds, both transmitters at rest before `delay`."""
    times = np.arange(int(math.ceil(length / ui * per_ui)) + 1) * (ui / per_ui)
    values = np.full(times.size, params.level_zero)
    for which, bits in (("victim", victim_bits), ("aggressor", aggressor_bits)):
        level = 0.0
        for k, bit in enumerate(bits):
            target = 1.0 if bit else -1.0
            if target != level:
                values += 0.5 * (target - level) * step(params, which, times - delay - k * ui)
                level = target
    return times, values


_centres = {}


def eye_centre(values, per_ui, ui, bits):
    """Eye centre at 0 V in UI after a bit's launch, from one period of a periodic waveform."""
    values = np.asarray(values, dtype=float)
    key = (values.tobytes(), per_ui, ui, tuple(bits))
    if key not in _centres:
        if len(_centres) >= 8:
            _centres.clear()
        _centres[key] = _eye_centre(values, per_ui, ui, bits)
    return _centres[key]


def _eye_centre(values, per_ui, ui, bits):
    tiled = np.tile(values, 3)
    times = np.arange(tiled.size) * (ui / per_ui)
    eye, latency = measure.find_eye(times, tiled, bits, len(bits) * ui, ui, LATENCIES)
    edges = eye.edges()
    if edges is None:
        raise measure.MeasureError("the model's eye is closed at 0 V")
    return latency + 0.5 * (edges[0] + edges[1]), eye
