# ---------------------------------------------------------------------------
# data.py  PRBS7 data with frequency offset, jitter and corruption
# ---------------------------------------------------------------------------
import math
from numbers import Real

from model import waveform
from okapi import prbs

UI = 500e-12
FULL_RATE = 2e9
HALF_RATE = 1e9


class DataSource:
    """PRBS7 at `rate` x (1 + ppm 1e-6) on the victim and the aggressor, 2 Gb/s unless given.

    Data edges move by sj_uipp / 2 * sin(2 pi sj_hz t). A down-spread of ssc_ppm at ssc_hz lowers
    the bit rate along a triangle from 0 to -ssc_ppm and back, ssc_phase of a period into it at
    t = 0. Victim bits launched inside a corrupt span (t0, t1) are inverted. start_ui sets where
    the data slicers sample when the ring sits where the PLL leaves it (ph0 at the pins crossing
    divider_delay before each reference edge at the pfd): start_ui from the eye centre, late
    positive.
    """

    def __init__(self, seed=0x5A, ppm=0.0, sj_uipp=0.0, sj_hz=0.0, start_ui=0.0, corrupt=(),
                 aggressor_seed=0x13, ssc_ppm=0.0, ssc_hz=0.0, ssc_phase=0.0, rate=FULL_RATE):
        if rate not in (FULL_RATE, HALF_RATE):
            raise ValueError(f"rate must be {FULL_RATE:g} or {HALF_RATE:g} b/s, not {rate!r}")
        self.rate = float(rate)
        for name, value in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz),
                            ("start_ui", start_ui), ("ssc_ppm", ssc_ppm), ("ssc_hz", ssc_hz),
                            ("ssc_phase", ssc_phase)):
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        if abs(ppm) >= 1e5:
            raise ValueError(f"ppm {ppm} is not a frequency offset")
        if sj_uipp < 0 or sj_hz < 0:
            raise ValueError("sinusoidal jitter amplitude and frequency must not be negative")
        if not 0 <= ssc_ppm < 1e5 or ssc_hz < 0 or (ssc_ppm > 0) != (ssc_hz > 0):
            raise ValueError(f"a down-spread needs a depth of 0 to 1e5 ppm and a rate, "
                             f"not {ssc_ppm} ppm at {ssc_hz} Hz")
        if not 0 <= ssc_phase < 1:
            raise ValueError(f"ssc_phase {ssc_phase} is not a fraction of a period")
        self.victim = prbs.prbs7(prbs.PERIOD, seed)
        self.aggressor = prbs.prbs7(prbs.PERIOD, aggressor_seed)
        self.seed, self.aggressor_seed = seed, aggressor_seed
        self.ppm = float(ppm)
        self.sj_uipp, self.sj_hz = float(sj_uipp), float(sj_hz)
        self.start_ui = float(start_ui)
        self.ssc_ppm, self.ssc_hz, self.ssc_phase = float(ssc_ppm), float(ssc_hz), float(ssc_phase)
        spans = []
        for span in corrupt:
            try:
                t0, t1 = (float(x) for x in span)
            except (TypeError, ValueError):
                raise ValueError(f"a corrupt span is a pair of times, not {span!r}") from None
            if not (math.isfinite(t0) and math.isfinite(t1)) or not 0 <= t0 < t1:
                raise ValueError(f"corrupt span ({t0}, {t1}) is not a span of time")
            spans.append((t0, t1))
        # corrupt spans are placed by bit at a fixed rate
        if spans and self.ssc_ppm:
            raise ValueError("corrupt spans and a down-spread can't be combined")
        self.corrupt = sorted(spans)

    @property
    def ui(self):
        return (UI if self.rate == FULL_RATE else 2 * UI) / (1 + 1e-6 * self.ppm)

    @property
    def half_rate(self):
        return self.rate == HALF_RATE

    def waveform(self, params, per_ui=waveform.PER_UI):
        """The slicer input of this data under params, placed in absolute time."""
        ui = self.ui
        values = waveform.periodic(params, self.victim, self.aggressor, ui, per_ui)
        centre, _ = waveform.eye_centre(values, per_ui, ui, self.victim)

        # ph0 sampling instant where the PLL leaves the ring, modulo one UI
        sample = params.refbuf_delay - params.divider_delay + params.aperture
        origin = sample - (centre + self.start_ui) * ui
        period = prbs.PERIOD * ui
        origin -= period * math.ceil((origin + (2 + self.sj_uipp) * ui) / period)

        pulse = waveform.pulse(params, "victim", ui, per_ui)
        wave = waveform.Waveform(values, per_ui, ui, origin, centre,
                                 victim_bits=[2 * b - 1 for b in self.victim],
                                 victim_pulse=[float(x) for x in pulse])
        wave.sj_amplitude = 0.5 * self.sj_uipp
        wave.sj_omega = 2 * math.pi * self.sj_hz
        if self.ssc_ppm:
            wave.spread(1e-6 * self.ssc_ppm, self.ssc_hz, self.ssc_phase)

        # samples that see an inverted bit, padded by the jitter
        reach = (len(pulse) - 1) / per_ui + 1 + wave.sj_amplitude
        for t0, t1 in self.corrupt:
            first = math.floor((t0 - origin) / ui) + 1
            last = math.ceil((t1 - origin) / ui) - 1
            if last < first:
                continue
            wave.windows.append((origin + (first - wave.sj_amplitude - 1) * ui,
                                 origin + (last + reach) * ui, first, last))
        return wave
