# ---------------------------------------------------------------------------
# link.py  ring, samplers, phase detector and loops, bit by bit
# ---------------------------------------------------------------------------
import bisect
import math
import random
from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral

from model.params import BANDS, TEMPERATURES, ParamsError

REF_PERIOD = 8e-9
EIGHTH = 0.125
WORD_BITS = 16
HALF_DATA = (0, 2, 4, 6, 8, 10, 12, 14)   # bus bits that carry data at half rate


@dataclass
class Controls:
    en: bool = True
    div_rst: bool = False
    band: int = 8
    fa_sel: bool = True
    vc_hold: bool = False
    half_rate: bool = False


@dataclass
class Word:
    bits: int                 # last 16 decisions of ph0, ph2, ph4 and ph6 (rx_data), bit 0 earliest
    period: float | None      # this rx_clk cycle, None while rx_clk is stopped
    time: float               # rx_clk rising edge that ends the cycle, or the time reached
    vctrl: float
    phase_ui: float | None    # data sampling phase from the eye centre, late positive
    f_vco: float              # 0 while the ring is stopped
    phase_mean_ui: float | None = None   # mean of phase_ui over the cycle's data samples
    phase_low_ui: float | None = None    # least and greatest of them
    phase_high_ui: float | None = None


def read_controls(controls):
    """The logic's outputs to the lane; half_rate may be left out, for the full rate."""
    if isinstance(controls, Mapping):
        get = controls.__getitem__
        half = controls.get("half_rate", False)
    else:
        def get(name):
            return getattr(controls, name)
        half = getattr(controls, "half_rate", False)
    try:
        values = {name: get(name) for name in ("en", "div_rst", "band", "fa_sel", "vc_hold")}
    except (AttributeError, KeyError) as err:
        raise ValueError(f"controls lack {err}") from None
    band = values["band"]
    if isinstance(band, bool) or not isinstance(band, Integral) or not 0 <= band < BANDS:
        raise ValueError(f"band must be an integer in 0..{BANDS - 1}, not {band!r}")
    if half not in (0, 1):
        raise ValueError(f"half_rate must be 0 or 1, not {half!r}")
    return (bool(values["en"]), bool(values["div_rst"]), int(band), bool(values["fa_sel"]),
            bool(values["vc_hold"]), bool(half))


def data_bits(bits, half_rate):
    """The data decisions of a bus word and their count: all 16 at full rate, and at half rate
    bits 0, 2, ..., 14 packed from bit 0, because ph2 and ph6 then sample edges."""
    if not half_rate:
        return bits, WORD_BITS
    packed = 0
    for k, position in enumerate(HALF_DATA):
        packed |= ((bits >> position) & 1) << k
    return packed, len(HALF_DATA)


def prbs7_errors(history, value, count):
    """PRBS7 mispredictions of `count` bits after the 7 bits before them, and the new history.

    Bit 0 is the earliest. The check is self-synchronising, b[n] = b[n-7] ^ b[n-6], so one wrong
    bit counts three times. PRBS7 never holds seven zeros in a row, so an all-zero group of
    eight or more bits counts every bit, and a stuck-low bus can't pass.
    """
    if value == 0 and count >= 8:
        return count, 0
    x = (value << 7) | history
    wrong = (x ^ (x >> 1) ^ (x >> 7)) & ((1 << count) - 1)
    return bin(wrong).count("1"), (x >> count) & 0x7F


class Link:
    """The analog lane around the logic: one step is one rx_clk cycle of 16 UI."""

    def __init__(self, params, data, temperature="corner", seed=1):
        self.params = params
        self.wave = data.waveform(params) if hasattr(data, "waveform") else data
        self.temperature = temperature
        self.rng = random.Random(seed)
        p = params

        # every VCO curve as plain lists for the loop
        self._curves = {t: [p.curve(b, t) for b in range(BANDS)] for t in TEMPERATURES}

        # votes of ring cycle n act from ring phase n + switch: mean edge sample (1/2),
        # clkbuf delay and the vote latency, at the nominal 500 MHz; at half rate the
        # bbpd's input multiplexer adds its delay
        period = 4 * p.ui
        self._switches = {}
        for half, extra in ((False, 0.0), (True, p.half_rate_mux())):
            switch = 4 * EIGHTH + (p.latency_ui * p.ui + extra + p.clkbuf_delay) / period
            if switch <= 1:
                raise ParamsError(f"vote latency {p.latency_ui} UI is shorter than a ring cycle")
            cycles = int(switch)
            eighth = min(int((switch - cycles) / EIGHTH), 7)
            before = switch - cycles - eighth * EIGHTH
            self._switches[half] = (cycles, eighth, before, EIGHTH - before)
        self._half = False
        (self._switch_cycles, self._switch_eighth, self._switch_before,
         self._switch_after) = self._switches[False]
        self._terms = p.vote_terms()

        # state
        self.time = 0.0
        self.v1 = p.vc_mid
        self.v2 = p.vc_mid
        self.band = p.band
        self.record = None
        self._running = False
        self._start = None
        self._mode = None
        self._divider = None
        self._reset_ring(0.0)
        self._reset_pfd(0.0)

    # -----------------------------------------------------------------------
    # Set-up
    # -----------------------------------------------------------------------

    @property
    def temperature(self):
        return self._temperature

    @temperature.setter
    def temperature(self, value):
        if value not in TEMPERATURES:
            raise ValueError(f"temperature must be one of {', '.join(TEMPERATURES)}, not {value!r}")
        self._temperature = value

    def _reset_ring(self, t):
        self._t = t
        self._eighth = 0
        self._ratio = 0.0
        self._pending = [(0, 0, 0)] * self._switch_cycles
        self._ups = self._dns = self._changes = 0
        self._slice_votes = [0, 0, 0, 0]
        self._d_last = self._e_last = 0
        self._word = 0
        self._phase_last = None
        self._phase_sum = 0.0
        self._phase_count = 0
        self._phase_low = self._phase_high = None

    def _set_rate(self, half):
        """The bbpd's rate input. The logic changes it only while the ring is stopped; if it
        changes under a running ring, the votes still in flight keep their places."""
        if half == self._half:
            return
        self._half = half
        (self._switch_cycles, self._switch_eighth, self._switch_before,
         self._switch_after) = self._switches[half]
        pending = self._pending[-self._switch_cycles:]
        self._pending = [(0, 0, 0)] * (self._switch_cycles - len(pending)) + pending
        self._slice_votes = [0, 0, 0, 0]

    def _reset_pfd(self, t):
        self._up = self._dn = False
        self._reset_end = math.inf
        self._next_ref = self.params.refbuf_delay + REF_PERIOD * math.ceil(
            (t - self.params.refbuf_delay) / REF_PERIOD)
        self._feedback = []
        self._t_filter = t

    def preset(self, band, vctrl, time=0.0):
        """A running ring in the phase loop: ph0 of the ring (before clkbuf) crosses at `time`."""
        self.band = band
        self.v1 = self.v2 = float(vctrl)
        self.time = float(time)
        self._reset_ring(float(time))
        self._reset_pfd(float(time))
        self._running = True
        self._start = float(time)
        self._divider = 0
        self._mode = "phase"

    # -----------------------------------------------------------------------
    # VCO
    # -----------------------------------------------------------------------

    def frequency(self, vctrl):
        """Ring frequency without votes at the present band and temperature."""
        volts, freqs = self._curves[self._temperature][self.band]
        i = bisect.bisect_right(volts, vctrl) - 1
        i = min(max(i, 0), len(volts) - 2)
        f = freqs[i] + (freqs[i + 1] - freqs[i]) * (vctrl - volts[i]) / (volts[i + 1] - volts[i])
        return max(f, 0.05 * freqs[0])

    def vctrl(self):
        if self._mode == "hold":
            return self.params.vc_mid
        return self.v2 if self._mode == "pll" else self.v1

    # -----------------------------------------------------------------------
    # Loop filter and pfd
    # -----------------------------------------------------------------------

    def _filter_to(self, t_end, pumping):
        """Advance pfd and R, C1, C2 to t_end; the pump drives vctrl (= C2) when pumping."""
        p = self.params
        c1, c2, r = p.c1, p.c2, p.r_filter
        total = c1 + c2
        tau = r * c1 * c2 / total
        while True:
            t_event, kind = t_end, None
            if self._reset_end <= t_event:
                t_event, kind = self._reset_end, "reset"
            if self._next_ref <= t_event:
                t_event, kind = self._next_ref, "ref"
            if self._feedback and self._feedback[0] <= t_event:
                t_event, kind = self._feedback[0], "feedback"

            # exact response to a constant current over the interval
            dt = t_event - self._t_filter
            if dt > 0 and pumping:
                current = p.pump_pfd_up * self._up - p.pump_pfd_dn * self._dn
                charge = c1 * self.v1 + c2 * self.v2 + current * dt
                settled = current * r * c1 / total
                difference = settled + (self.v2 - self.v1 - settled) * math.exp(-dt / tau)
                self.v2 = min(max((charge + c1 * difference) / total, 0.0), p.vdd)
                self.v1 = min(max((charge - c2 * difference) / total, 0.0), p.vdd)
            self._t_filter = max(self._t_filter, t_event)
            if kind is None:
                return

            # tri-state pfd; an edge during its reset is lost
            if kind == "reset":
                self._up = self._dn = False
                self._reset_end = math.inf
                continue
            resetting = self._reset_end < math.inf
            if kind == "ref":
                self._next_ref += REF_PERIOD
                self._up = self._up or not resetting
            else:
                self._feedback.pop(0)
                self._dn = self._dn or not resetting
            if self._up and self._dn and not resetting:
                self._reset_end = t_event + p.pfd_reset

    # -----------------------------------------------------------------------
    # One rx_clk cycle
    # -----------------------------------------------------------------------

    def feed(self, data):
        """New data on the line, a DataSource or a Waveform, as at a rate change in idle."""
        self.wave = data.waveform(self.params) if hasattr(data, "waveform") else data

    def step(self, controls):
        en, div_rst, band, fa_sel, vc_hold, half = read_controls(controls)
        self._set_rate(half)
        p = self.params
        start = self.time
        mode = "hold" if vc_hold else ("pll" if fa_sel else "phase")

        # loop filter topology follows fa_sel and vc_hold; with en low the bias is off, so
        # neither pump nor vc_mid acts and the filter holds its charge
        if mode != self._mode:
            if mode == "pll":
                self._reset_pfd(self._t if self._running else start)
            self._mode = mode
        if mode == "hold" and en:
            if fa_sel:
                self.v1 = p.vc_mid + (self.v1 - p.vc_mid) * math.exp(
                    -REF_PERIOD / (p.r_filter * p.c1))
                self.v2 = p.vc_mid
            else:
                self.v1 = p.vc_mid
        self.band = band

        # enable, start-up and divider reset
        if not en:
            self._running = False
            self._start = None
        elif self._start is None:
            self._start = start + p.vco_start
        if en and not self._running and self._start <= start + REF_PERIOD:
            self._running = True
            self._reset_ring(self._start)
        if div_rst or not self._running:
            self._divider = None
        elif self._divider is None:
            self._divider = 0

        if not self._running or self._divider is None:
            stop = start + REF_PERIOD
            if self._running:
                self._ring(stop, False, mode)
            elif mode == "pll":
                self._filter_to(stop, en)
            self.time = stop
            return self._word_out(None)

        edge = self._ring(math.inf, True, mode)
        self.time = edge
        return self._word_out(edge - start)

    def _word_out(self, period):
        phase = mean = low = high = None
        if self._phase_last is not None and self._running:
            phase = (self._phase_last - self.wave.centre + 0.5) % 1.0 - 0.5
            if self._phase_count:
                mean = self._phase_sum / self._phase_count
                low, high = self._phase_low, self._phase_high
        self._phase_sum = 0.0
        self._phase_count = 0
        self._phase_low = self._phase_high = None
        f = self.frequency(self.vctrl()) * (1 + self._ratio) if self._running else 0.0
        # The bus holds the last 17 samples of the even phases. The demux's bytes start on a
        # ph0 sample, which the half rate needs for its data bits, so the sample taken at the
        # rx_clk edge waits for the next word; at full rate every bit is data, and the word
        # ends on that sample as it always did.
        bits = self._word & 0xFFFF if self._half else self._word >> 1
        return Word(bits=bits, period=period, time=self.time, vctrl=self.vctrl(),
                    phase_ui=phase, f_vco=f, phase_mean_ui=mean, phase_low_ui=low,
                    phase_high_ui=high)

    # -----------------------------------------------------------------------
    # Ring, samplers and votes
    # -----------------------------------------------------------------------

    def _ring(self, stop, want_edge, mode):
        """Run the ring eighth by eighth until `stop` or the next rx_clk edge; returns its time."""
        p = self.params
        wave = self.wave
        values, size, per_ui = wave.values, wave.size, wave.per_ui
        origin, inverse_ui = wave.origin, 1.0 / wave.ui
        sj_amplitude, sj_omega = wave.sj_amplitude, wave.sj_omega
        spread = wave.spread_ui if wave.ssc_depth else None
        windows = wave.windows
        window_start = math.inf
        if windows and max(w[1] for w in windows) > self._t:
            window_start = windows[0][0]
        delays = p.phase_delays
        offsets = p.slicer_offsets
        rj = p.rj_rms
        gauss = self.rng.gauss
        record = self.record

        terms = self._terms
        integral = mode == "phase"
        pll = mode == "pll"
        pump_up = p.pump_vote_up / p.c1
        pump_dn = p.pump_vote_dn / p.c1
        switch_eighth = self._switch_eighth
        before, after = self._switch_before, self._switch_after
        divider_delay = p.clkbuf_delay + p.divider_delay

        t = self._t
        eighth = self._eighth
        ratio = self._ratio
        pending = self._pending
        ups, dns, changes = self._ups, self._dns, self._changes
        slice_votes = self._slice_votes
        d_last, e_last = self._d_last, self._e_last
        word = self._word
        phase_last = self._phase_last
        centre = wave.centre
        phase_sum, phase_count = self._phase_sum, self._phase_count
        phase_low, phase_high = self._phase_low, self._phase_high
        divider = self._divider

        # at half rate ph0 and ph4 sample data and ph2 and ph6 the edges between them; each
        # active bbpd slice drives its own leg and pump cell and those of the idle one beside it
        half = self._half
        edge_mask = 2 if half else 1
        legs = 2 if half else 1
        vctrl = self.vctrl()
        base = self.frequency(vctrl)
        f = base * (1 + ratio)
        edge = None

        while t < stop:
            # time to the next crossing, with the vote switch inside its eighth
            if eighth == switch_eighth:
                dt = before / f
                u, d, c = pending.pop(0)
                ratio = vote_ratio(terms, u, d, c)
                if integral and (u or d):
                    vctrl += (u * pump_up - d * pump_dn) / base
                    vctrl = min(max(vctrl, 0.0), p.vdd)
                    self.v1 = vctrl
                    base = self.frequency(vctrl)
                f = base * (1 + ratio)
                dt += after / f
            else:
                dt = EIGHTH / f
            t += dt
            eighth = (eighth + 1) & 7

            # vctrl of the PLL is taken every quarter cycle, well inside R C2 C1 / (C1 + C2)
            if pll and not eighth & 1:
                self._filter_to(t, True)
                vctrl = self.v2
                base = self.frequency(vctrl)
                f = base * (1 + ratio)

            # the slicers on the odd phases are unused at half rate
            if half and eighth & 1:
                continue

            # sample at the crossing plus clkbuf and aperture
            ts = t + delays[eighth]
            if rj:
                ts += gauss(0.0, rj)
            phase = (ts - origin) * inverse_ui
            if sj_amplitude:
                phase -= sj_amplitude * math.sin(sj_omega * ts)
            if spread is not None:
                phase += spread(ts)
            x = phase * per_ui
            i = int(x)
            fraction = x - i
            i %= size
            v = values[i] + fraction * (values[i + 1] - values[i])
            if ts >= window_start:
                v = wave.corrected(ts, phase, v)
            b = v > offsets[eighth]

            if eighth & edge_mask:
                e_last = b
                if half:
                    word = (word >> 1) | (b << 16)
                continue

            # Alexander vote of the slice that ends on this data sample
            vote = 0
            if b != d_last:
                if e_last == b:
                    ups += legs
                    vote = 1
                else:
                    dns += legs
                    vote = -1
            if vote != slice_votes[eighth >> 1]:
                changes += legs
                slice_votes[eighth >> 1] = vote
            d_last = b
            word = (word >> 1) | (b << 16)
            phase_last = phase
            offset = phase - centre
            offset -= math.floor(offset + 0.5)
            phase_sum += offset
            phase_count += 1
            if phase_low is None or offset < phase_low:
                phase_low = offset
            if phase_high is None or offset > phase_high:
                phase_high = offset
            if record is not None:
                record["instants"].append(ts)
            if eighth == 0:
                pending.append((ups, dns, changes))
                ups = dns = changes = 0
                if record is not None:
                    record["ph0"].append(t + p.clkbuf_delay)
                if divider is not None:
                    divider += 1
                    if divider % 4 == 1 and want_edge:
                        edge = t + divider_delay
                        if pll:
                            self._feedback.append(edge)
                        break

        self._t, self._eighth, self._ratio = t, eighth, ratio
        self._ups, self._dns, self._changes = ups, dns, changes
        self._d_last, self._e_last = d_last, e_last
        self._word, self._phase_last = word, phase_last
        self._phase_sum, self._phase_count = phase_sum, phase_count
        self._phase_low, self._phase_high = phase_low, phase_high
        self._divider = divider
        if mode == "phase":
            self.v1 = vctrl
        return edge


# ---------------------------------------------------------------------------
# Votes and their replay
# ---------------------------------------------------------------------------

def vote_ratio(terms, ups, dns, changes):
    """Fractional change of the ring's frequency for a ring cycle's up votes, dn votes and
    slices whose vote changed, with terms (up, dn, change) each of all four slices."""
    up, dn, change = terms
    return 0.25 * (ups * up + dns * dn + changes * change)


def replay(terms, rows, acts, spans):
    """Mean fractional change of the ring's frequency over each named span (start, stop) when
    rows of per-slice votes (+1 up, -1 dn, 0 none) act from the times `acts`, each until the
    next. terms are a Params or its (up, dn, change) vote terms. Votes and changes are
    counted as the ring counts them, with no vote before the first row. The mean is that of a
    straight line fitted to the ring's phase over the span, as the phase-loop bench reads it."""
    if hasattr(terms, "vote_terms"):
        terms = terms.vote_terms()
    terms = tuple(float(x) for x in terms)
    if len(terms) != 3 or not all(math.isfinite(x) for x in terms):
        raise ValueError(f"vote terms {terms!r} are not three numbers")
    rows, acts = [list(row) for row in rows], [float(x) for x in acts]
    if len(rows) != len(acts) or not rows:
        raise ValueError("one act time per row of votes is needed")
    if any(b <= a for a, b in zip(acts, acts[1:])) or not all(math.isfinite(x) for x in acts):
        raise ValueError("act times must rise")

    ratios, last = [], [0, 0, 0, 0]
    for row in rows:
        if len(row) != 4 or any(vote not in (-1, 0, 1) for vote in row):
            raise ValueError(f"a row of votes {row!r} is not four of -1, 0 or +1")
        ups = sum(vote == 1 for vote in row)
        dns = sum(vote == -1 for vote in row)
        changes = sum(vote != before for vote, before in zip(row, last))
        ratios.append(vote_ratio(terms, ups, dns, changes))
        last = row

    # the mean of a straight line fitted to the phase, which weighs t by (t - start)(stop - t)
    def weight(t, start, stop):
        u = min(max((t - start) / (stop - start), 0.0), 1.0)
        return 3 * u * u - 2 * u * u * u

    means = {}
    for name, (start, stop) in spans.items():
        if not stop > start:
            raise ValueError(f"the {name} span is empty")
        total = 0.0
        for k, ratio in enumerate(ratios):
            end = acts[k + 1] if k + 1 < len(acts) else math.inf
            total += ratio * (weight(end, start, stop) - weight(acts[k], start, stop))
        means[name] = total
    return means
