# ---------------------------------------------------------------------------
# measure.py  eye, bit, energy and timing measurements
# ---------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def check_wave(t, v):
    """Time and value as float arrays; raises on a garbled waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


# ---------------------------------------------------------------------------
# Crossings and frequency
# ---------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level; edge is rise, fall or both."""
    t, v = check_wave(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_at(t, v, level, t_at, cycles=4):
    """Mean frequency of the `cycles` full periods nearest t_at."""
    edges = crossings(t, v, level, "rise")
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges, need {cycles + 1}")
    centre = int(np.searchsorted(edges, t_at))
    start = min(max(centre - cycles // 2, 0), edges.size - cycles - 1)
    return cycles / (edges[start + cycles] - edges[start])


def mean_frequency(t, v, level, t_start, t_stop):
    """Mean frequency of the whole periods whose rising edges lie in [t_start, t_stop]."""
    if not t_stop > t_start:
        raise MeasureError("the span must have positive length")
    edges = crossings(t, v, level, "rise")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 2:
        raise MeasureError(f"only {inside.size} rising edges in the span, need 2")
    return (inside.size - 1) / (inside[-1] - inside[0])


def average_power(t, current, vdd, start, stop):
    """Mean power (W) drawn from a supply source over start..stop; current is the source's
    ngspice branch current, which is negative when the source delivers."""
    t, current = check_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"power window {start:g} to {stop:g} lies outside the waveform")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.interp(tw, t, current)
    return float(-vdd * np.trapezoid(iw, tw) / (stop - start))


# ---------------------------------------------------------------------------
# Eye of the slicer input
# ---------------------------------------------------------------------------

def fold(t, v, t_first, ui, count, phase):
    """Samples of v at t_first + (k + phase) * ui for k in 0..count-1."""
    times = t_first + (np.arange(count) + phase) * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("fold runs outside the waveform")
    return np.interp(times, t, v)


def opening(samples, bits):
    """Inner opening: lowest sample of a one minus highest sample of a zero."""
    bits = np.asarray(bits)
    if bits.shape != np.shape(samples):
        raise MeasureError("samples and bits differ in length")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("bits need both ones and zeros")
    return float(np.min(samples[bits == 1]) - np.max(samples[bits == 0]))


class Eye:
    """Eye of v against known bits; bit k occupies [t_first + k ui, t_first + (k+1) ui)."""

    def __init__(self, t, v, bits, t_first, ui, steps=100):
        self.t, self.v = check_wave(t, v)
        self.bits = np.asarray(bits, dtype=int)
        if self.bits.size < 8:
            raise MeasureError("too few bits for an eye")
        if not set(np.unique(self.bits)) <= {0, 1}:
            raise MeasureError("bits must be 0 or 1")
        self.t_first, self.ui = float(t_first), float(ui)
        self.phases = np.arange(-steps, 2 * steps + 1) / steps
        self.heights = np.full(self.phases.size, -np.inf)
        self.low_margin = np.full(self.phases.size, -np.inf)
        for i, phase in enumerate(self.phases):
            try:
                s = fold(self.t, self.v, self.t_first, self.ui, self.bits.size, phase)
            except MeasureError:
                continue
            self.heights[i] = opening(s, self.bits)
            # inner distance from 0 V: the eye is open at 0 V where this is positive
            self.low_margin[i] = min(np.min(s[self.bits == 1]), -np.max(s[self.bits == 0]))
        if not np.any(np.isfinite(self.heights)):
            raise MeasureError("the waveform does not cover the bits")
        self.best = int(np.argmax(self.heights))

    @property
    def height(self):
        return float(self.heights[self.best])

    @property
    def best_phase(self):
        return float(self.phases[self.best])

    def edges(self):
        """Left and right phase (in UI) at which the eye closes at 0 V around the best phase."""
        m = self.low_margin
        centre = int(np.argmax(np.where(np.isfinite(m), m, -np.inf)))
        if m[centre] <= 0:
            return None
        left = centre
        while left > 0 and m[left - 1] > 0:
            left -= 1
        right = centre
        while right < m.size - 1 and m[right + 1] > 0:
            right += 1
        if left == 0 or right == m.size - 1 or not (np.isfinite(m[left - 1]) and np.isfinite(m[right + 1])):
            raise MeasureError("eye edge lies outside the folded range")
        p = self.phases

        def cross(a, b):
            return p[a] + (0 - m[a]) * (p[b] - p[a]) / (m[b] - m[a])
        return float(cross(left - 1, left)), float(cross(right, right + 1))

    @property
    def width(self):
        e = self.edges()
        if e is None:
            return 0.0
        return min(e[1] - e[0], 1.0)

    def margin(self, sample_phase):
        """Distance in UI from a sampling phase to the nearer eye edge at 0 V (negative outside)."""
        e = self.edges()
        if e is None:
            return -1.0
        phase = (sample_phase - e[0]) % 1.0 + e[0]
        return float(min(phase - e[0], e[1] - phase))


def sampling_track(eye, instants, t_first, ui, count):
    """Margin, first phase error, mean phase and peak-to-peak wander of sampling instants over
    `count` bits.

    Phases are in UI from the eye centre at 0 V, positive when the sampling is late. The mean is
    the lock point: a bang-bang loop dithers about it, so no single instant gives it.
    """
    phases = (np.asarray(instants, dtype=float) - t_first) / ui
    index = np.floor(phases).astype(int)
    window = (index >= 0) & (index < count)
    if np.count_nonzero(window) < count // 2:
        raise MeasureError("too few sampling instants in the checked bits")
    edges = eye.edges()
    if edges is None:
        raise MeasureError("the eye is closed at 0 V")
    centre = 0.5 * (edges[0] + edges[1])
    margins = np.array([eye.margin(p) for p in phases[window]])
    wander = np.unwrap((phases[window] - centre) * 2 * np.pi) / (2 * np.pi)
    wander -= np.round(np.median(wander))
    return {"margin": float(margins.min()), "first_error": float(wander[0]),
            "mean": float(np.mean(wander)), "wander": float(wander.max() - wander.min())}


def align(sent, received, max_shift):
    """Shift of received against sent with the fewest disagreements: received[k + shift] ~ sent[k]."""
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    best = None
    for shift in range(-max_shift, max_shift + 1):
        lo, hi = max(0, -shift), min(sent.size, received.size - shift)
        if hi - lo < sent.size // 2 or hi <= lo:
            continue
        errors = int(np.count_nonzero(sent[lo:hi] != received[lo + shift:hi + shift]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise MeasureError("no overlap between the sent and received bits")
    return best[0]


def compare_bits(sent, received, skip, count, max_shift):
    """Errors among `count` bits after `skip` settling bits, at the best latency."""
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size < skip + count:
        raise MeasureError(f"{sent.size} bits sent, {skip + count} needed")
    if not (set(np.unique(sent)) <= {0, 1} and set(np.unique(received)) <= {0, 1}):
        raise MeasureError("bits must be 0 or 1")
    shift = align(sent[skip:skip + count], received[skip:], max_shift)
    start = skip + shift
    if start < 0 or start + count > received.size:
        raise MeasureError("received bits do not cover the checked span")
    errors = int(np.count_nonzero(sent[skip:skip + count] != received[start:start + count]))
    return errors, count, shift


def sample_logic(t, v, times, vdd):
    """Logic levels of v at the given times; a level within 20 % of vdd/2 is an error."""
    values = np.interp(times, *check_wave(t, v))
    if np.any(np.abs(values - vdd / 2) < 0.2 * vdd):
        raise MeasureError("a logic level lies between the rails at a sampling instant")
    return (values > vdd / 2).astype(int)


# ---------------------------------------------------------------------------
# Supply energy
# ---------------------------------------------------------------------------

def energy_per_bit(t, i_supply, vdd, t_start, t_end, bits):
    """Energy drawn from a supply between t_start and t_end, per bit. i_supply flows out of the source."""
    t, i = check_wave(t, i_supply)
    if not (t[0] <= t_start < t_end <= t[-1]):
        raise MeasureError("energy window lies outside the waveform")
    if bits <= 0:
        raise MeasureError("no bits in the energy window")
    grid = np.linspace(t_start, t_end, 20001)
    charge = np.trapezoid(np.interp(grid, t, i), grid)
    return vdd * charge / bits


def find_eye(t, v, bits, t_first, ui, latencies, steps=100):
    """Eye at the bit latency that opens it most, its centre within the middle UI of the fold."""
    best = None
    for latency in latencies:
        try:
            eye = Eye(t, v, bits, t_first + latency * ui, ui, steps)
        except MeasureError:
            continue
        key = (round(eye.height, 4), -abs(eye.best_phase - 0.5))
        if best is None or key > best[0]:
            best = (key, eye, latency)
    if best is None:
        raise MeasureError("the waveform covers no eye of these bits")
    return best[1], best[2]


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def agreement_pct(model, reference):
    """|model - reference| / reference in percent; the reference must be a positive figure."""
    model, reference = float(model), float(reference)
    if not (np.isfinite(model) and np.isfinite(reference)):
        raise MeasureError("a figure to compare is not finite")
    if reference <= 0:
        raise MeasureError(f"the reference figure {reference} is not positive")
    return 100.0 * abs(model - reference) / reference
