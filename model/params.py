# ---------------------------------------------------------------------------
# params.py  model parameters from the block benches
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FORMAT = "okapi-lock model parameters"
VERSION = 1
BANDS = 16
TEMPERATURES = ("corner", "cold", "hot")
PHASES = 8
UI = 500e-12
STEP_TOLERANCE = 0.05
VOTE_TERMS = ("vote_up", "vote_dn", "vote_change")

# Delay that the bbpd's input multiplexers add to the vote latency at half rate, for a
# parameter file without the half-rate bench's figure. The multiplexers sit before the vote
# registers, and the registers take the same vote_clk edge at both rates, so the delay is
# taken as none. A measured delay may be a few ps negative, as loads and edges differ
# between the two runs, but never earlier than MUX_DELAY_EARLIEST.
MUX_DELAY_ESTIMATE = 0.0
MUX_DELAY_EARLIEST = -25e-12


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    """Every number the model uses, in seconds, volts, amperes, farads and hertz."""

    corner: str
    vdd: float
    ui: float

    # slicer input (benches/blocks/pulse.py)
    step_dt: float
    victim_step: list
    aggressor_step: list
    level_zero: float
    level_low: float
    level_high: float

    # sampling (slicer, vco and digital benches)
    aperture: float
    clkbuf_delay: float
    phase_delays: list
    slicer_offsets: list
    divider_delay: float
    refbuf_delay: float
    vco_start: float

    # phase loop (benches/blocks/phase_loop.py and loop.py). The latency runs from a data edge
    # (on average an edge slicer's clock crossing at its pin) to the ring's change of frequency,
    # mean of the four slices. The steps are signed fractional changes of f for a vote of all
    # four slices, so dn_step is negative in a working loop, and random_offset is that of the
    # mean under random votes against f0.
    latency_ui: float
    up_step: float
    dn_step: float
    random_offset: float
    f0: float
    pump_vote_up: float
    pump_vote_dn: float

    # acquisition loop (loop.py and digital.py)
    pump_pfd_up: float
    pump_pfd_dn: float
    pfd_reset: float
    r_filter: float
    c1: float
    c2: float
    vc_mid: float

    # VCO (benches/blocks/vco.py), curves[temperature][band] = {vctrl, f, source}
    band: int
    vctrl_500: float
    curves: dict
    f_scale: float = 1.0

    # white jitter on every sampling instant, for jitter tolerance estimates only
    rj_rms: float = 0.0

    # Vote terms fitted to the phase-loop bench's own vote sequence: the fractional change of
    # f for an up and a dn vote of all four slices, and for a period in which all four slices
    # change their vote. A file without them keeps the split the model used before the fit,
    # random_offset - (up_step + dn_step) / 2 added to every vote and no change term.
    vote_up: float | None = None
    vote_dn: float | None = None
    vote_change: float | None = None

    # delay that the bbpd's input multiplexers add to the vote latency at half rate, from the
    # digital bench's half-rate run (bbpd_half_mux_delay_ps); None in a file without it, and
    # MUX_DELAY_ESTIMATE stands in
    mux_delay: float | None = None

    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    # -----------------------------------------------------------------------
    # Checks
    # -----------------------------------------------------------------------

    def check(self):
        for f in dataclasses.fields(self):
            value = getattr(self, f.name)
            if f.type is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ParamsError(f"{f.name} must be a finite number, not {value!r}")
                setattr(self, f.name, float(value))
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band < BANDS:
            raise ParamsError(f"band must be an integer in 0..{BANDS - 1}, not {self.band!r}")
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError("corner must be a name")

        positive = ["vdd", "ui", "step_dt", "clkbuf_delay", "latency_ui", "f0",
                    "pump_pfd_up", "pump_pfd_dn", "pfd_reset",
                    "r_filter", "c1", "c2", "vc_mid", "f_scale"]
        for name in positive:
            if not getattr(self, name) > 0:
                raise ParamsError(f"{name} must be positive, not {getattr(self, name)}")
        terms = [self.vote_up, self.vote_dn, self.vote_change]
        if any(term is not None for term in terms):
            for name in VOTE_TERMS:
                value = getattr(self, name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value) or abs(value) >= 0.1:
                    raise ParamsError(f"{name} must be a fraction near 1 % when vote terms "
                                      f"are given, not {value!r}")
                setattr(self, name, float(value))
        if self.mux_delay is not None:
            value = self.mux_delay
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not MUX_DELAY_EARLIEST <= value < 2 * self.ui:
                raise ParamsError(f"mux_delay must lie between {MUX_DELAY_EARLIEST * 1e12:.0f} ps "
                                  f"and 2 UI, not {value!r}")
            self.mux_delay = float(value)
        for name in ["aperture", "divider_delay", "refbuf_delay", "vco_start", "rj_rms",
                     "pump_vote_up", "pump_vote_dn"]:
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative")
        if abs(self.up_step) >= 0.1 or abs(self.dn_step) >= 0.1:
            raise ParamsError(f"vote steps {self.up_step}, {self.dn_step} are not fractions near 1 %")
        if abs(self.random_offset) > 0.05:
            raise ParamsError(f"random-vote offset {self.random_offset} is not a small fraction")
        if not self.level_high > self.level_low:
            raise ParamsError("level_high must lie above level_low")

        self.victim_step = _numbers(self.victim_step, "victim_step", minimum=8)
        self.aggressor_step = _numbers(self.aggressor_step, "aggressor_step", minimum=8)
        self.phase_delays = _numbers(self.phase_delays, "phase_delays", exact=PHASES)
        self.slicer_offsets = _numbers(self.slicer_offsets, "slicer_offsets", exact=PHASES)
        if min(self.phase_delays) < 0:
            raise ParamsError("phase delays must not be negative")
        if not isinstance(self.notes, dict):
            raise ParamsError("notes must be a mapping")
        self.curves = _check_curves(self.curves)

    def vote_terms(self):
        """Fractional change of f for an up vote, a dn vote and a vote change of all four
        slices, the fitted terms or else the split of the random offset over every vote."""
        if self.vote_up is not None:
            return self.vote_up, self.vote_dn, self.vote_change
        extra = self.random_offset - 0.5 * (self.up_step + self.dn_step)
        return self.up_step + extra, self.dn_step + extra, 0.0

    def half_rate_mux(self):
        """Delay of the bbpd's input multiplexer, added to the vote latency at half rate."""
        return MUX_DELAY_ESTIMATE if self.mux_delay is None else self.mux_delay

    # -----------------------------------------------------------------------
    # JSON
    # -----------------------------------------------------------------------

    def to_dict(self):
        return {"format": FORMAT, "version": VERSION, "params": dataclasses.asdict(self)}

    def save(self, path):
        """JSON with one field a line."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        values = dataclasses.asdict(self)
        fields = ",\n".join(f"  {json.dumps(name)}: {json.dumps(value)}" for name, value in values.items())
        path.write_text(f'{{"format": {json.dumps(FORMAT)}, "version": {VERSION}, "params": {{\n'
                        f"{fields}\n}}}}\n")
        return path

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise ParamsError("not a model parameter file")
        if data.get("version") != VERSION:
            raise ParamsError(f"parameter file version {data.get('version')!r}, expected {VERSION}")
        values = data.get("params")
        if not isinstance(values, dict):
            raise ParamsError("parameter file holds no params")
        fields = dataclasses.fields(cls)
        names = {f.name for f in fields}
        missing = [f.name for f in fields if f.name not in values
                   and f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING]
        if missing:
            raise ParamsError("parameter file lacks " + ", ".join(missing))
        unknown = sorted(set(values) - names)
        if unknown:
            raise ParamsError("parameter file holds unknown fields " + ", ".join(unknown))
        return cls(**values)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParamsError(f"no parameter file {path}") from None
        except json.JSONDecodeError as err:
            raise ParamsError(f"{path} is not JSON: {err}") from None
        return cls.from_dict(data)

    # -----------------------------------------------------------------------
    # VCO
    # -----------------------------------------------------------------------

    def curve(self, band, temperature="corner"):
        """(vctrl, f) lists of one band, f scaled to the phase-loop run."""
        entry = self.curves[temperature][band]
        return entry["vctrl"], [self.f_scale * f for f in entry["f"]]

    def frequency(self, band, vctrl, temperature="corner"):
        volts, freqs = self.curve(band, temperature)
        return interpolate(volts, freqs, vctrl)

    def vctrl_for(self, band, target, temperature="corner"):
        """vctrl at which the band's curve reaches target, by bisection."""
        volts, freqs = self.curve(band, temperature)
        low, high = 0.0, self.vdd
        f_low, f_high = interpolate(volts, freqs, low), interpolate(volts, freqs, high)
        if not f_low <= target <= f_high:
            raise ParamsError(f"band {band} does not reach {target / 1e6:.2f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if interpolate(volts, freqs, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # -----------------------------------------------------------------------
    # From the block benches
    # -----------------------------------------------------------------------

    @classmethod
    def from_blocks(cls, figures, vco_table, steps, phase_loop, bands=None):
        """Parameters from one corner's block figures, VCO table, step responses and phase loop.

        Curves are measured for `bands` (default: the VCO bench's band) at every temperature,
        and f at vc_mid for their neighbours. The other bands take the shape of the nearest
        measured curve and are marked as an extension. Where the edge-balance bench ran
        (figures eb_delay0_ps to eb_delay7_ps), each phase takes its own delay from its ring
        crossing to its sample, the balance point of its slice for an edge phase, in place of
        clkbuf and aperture.
        """
        def figure(name):
            if name not in figures:
                raise ParamsError(f"block figure {name} is missing")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParamsError(f"block figure {name} is not a number: {value!r}")
            return float(value)

        def loop_value(name):
            if name not in phase_loop:
                raise ParamsError(f"phase-loop figure {name} is missing")
            return float(phase_loop[name])

        for name in ["victim", "aggressor", "dt", "level_zero", "level_low", "level_high",
                     "vdd", "corner"]:
            if name not in steps:
                raise ParamsError(f"step responses lack {name}")

        band = int(round(figure("vco_band")))
        vctrl_500 = figure("vco_vctrl_500")
        aperture = 1e-12 * figure("slicer_aperture_ps")
        clkbuf = 1e-12 * figure("clkbuf_delay_ps")
        vc_mid = figure("vc_mid_v")
        curves, measured = vco_curves(vco_table, bands if bands is not None else [band],
                                      float(getattr(vco_table, "vc_mid", vc_mid)))
        delays, source = [clkbuf + aperture] * PHASES, "clkbuf and aperture"
        # a half-rate run that voted wrong gives the model no multiplexer delay
        mux_delay, mux_source = None, "estimate"
        if "bbpd_half_mux_delay_ps" in figures:
            if figure("bbpd_half_wrong_votes") == 0:
                mux_delay, mux_source = 1e-12 * figure("bbpd_half_mux_delay_ps"), "half-rate bench"
            else:
                mux_source = "estimate, the half-rate bench voted wrong"
        balance = [f"eb_delay{k}_ps" for k in range(PHASES)]
        if any(name in figures for name in balance):
            delays = [1e-12 * figure(name) for name in balance]
            if not all(0 < d < 2 * UI for d in delays):
                raise ParamsError(f"edge-balance delays {delays} are no delays")
            source = "edge balance"

        # the phase-loop run, with real slicer loads, fixes the level of the curves
        f0 = loop_value("f0")
        at_band = int(phase_loop.get("band", band))
        at_vctrl = float(phase_loop.get("vctrl", vctrl_500))
        scale = f0 / interpolate(curves["corner"][at_band]["vctrl"],
                                 curves["corner"][at_band]["f"], at_vctrl)
        if abs(scale - 1) > STEP_TOLERANCE:
            raise ParamsError(f"the phase-loop run's f0 lies {100 * (scale - 1):+.1f} % off the VCO "
                              "table at the same band and vctrl")

        return cls(
            corner=str(steps["corner"]), vdd=float(steps["vdd"]), ui=float(steps.get("ui", UI)),
            step_dt=float(steps["dt"]),
            victim_step=[round(float(x), 7) for x in np.asarray(steps["victim"])],
            aggressor_step=[round(float(x), 7) for x in np.asarray(steps["aggressor"])],
            level_zero=float(steps["level_zero"]), level_low=float(steps["level_low"]),
            level_high=float(steps["level_high"]),
            aperture=aperture, clkbuf_delay=clkbuf,
            phase_delays=delays, slicer_offsets=[0.0] * PHASES,
            divider_delay=1e-12 * (figure("div4_div2_delay_ps") + figure("div4_rx_clk_delay_ps")),
            refbuf_delay=1e-12 * figure("refbuf_delay_ps"),
            vco_start=1e-9 * figure("vco_start_ns"),
            latency_ui=loop_value("latency_ui"), up_step=loop_value("up_step"),
            dn_step=loop_value("dn_step"), random_offset=loop_value("random_offset"), f0=f0,
            pump_vote_up=1e-6 * figure("cp_ibb_up_ua"), pump_vote_dn=1e-6 * figure("cp_ibb_dn_ua"),
            pump_pfd_up=1e-6 * figure("cp_ipfd_up_ua"), pump_pfd_dn=1e-6 * figure("cp_ipfd_dn_ua"),
            pfd_reset=1e-12 * figure("pfd_reset_ps"),
            r_filter=1e3 * figure("lf_r_kohm"), c1=1e-12 * figure("lf_c1_pf"),
            c2=1e-12 * figure("lf_c2_pf"), vc_mid=vc_mid,
            band=band, vctrl_500=vctrl_500, curves=curves, f_scale=scale,
            **{name: phase_loop.get(name) for name in VOTE_TERMS}, mux_delay=mux_delay,
            notes={"measured_bands": measured,
                   "f_scale_point": {"band": at_band, "vctrl": at_vctrl},
                   "phase_delays": source, "mux_delay": mux_source})


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def interpolate(xs, ys, x):
    """Piecewise-linear y(x), extended linearly beyond both ends."""
    n = len(xs)
    if x <= xs[0]:
        i = 0
    elif x >= xs[-1]:
        i = n - 2
    else:
        low, high = 0, n - 1
        while high - low > 1:
            middle = (low + high) // 2
            if xs[middle] <= x:
                low = middle
            else:
                high = middle
        i = low
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def _numbers(values, name, minimum=1, exact=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or array.size < minimum or (exact is not None and array.size != exact):
        raise ParamsError(f"{name} has the wrong length ({array.size})")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name} holds NaN or infinity")
    return [float(x) for x in array]


def _check_curves(curves):
    if not isinstance(curves, dict) or set(curves) != set(TEMPERATURES):
        raise ParamsError(f"VCO curves must be given at {', '.join(TEMPERATURES)}")
    out = {}
    for temperature in TEMPERATURES:
        bands = curves[temperature]
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ParamsError(f"VCO curves at {temperature} must hold {BANDS} bands")
        out[temperature] = []
        for band, entry in enumerate(bands):
            if not isinstance(entry, dict) or entry.get("source") not in ("measured", "extension"):
                raise ParamsError(f"band {band} at {temperature} is not marked measured or extension")
            volts = _numbers(entry.get("vctrl"), f"vctrl of band {band}", minimum=2)
            freqs = _numbers(entry.get("f"), f"f of band {band}", minimum=2)
            if len(volts) != len(freqs):
                raise ParamsError(f"band {band} at {temperature}: vctrl and f differ in length")
            if any(b <= a for a, b in zip(volts, volts[1:])):
                raise ParamsError(f"band {band} at {temperature}: vctrl does not rise")
            if min(freqs) <= 0 or any(b <= a for a, b in zip(freqs, freqs[1:])):
                raise ParamsError(f"band {band} at {temperature}: f is not positive and rising")
            out[temperature].append({"vctrl": volts, "f": freqs, "source": entry["source"]})
    return out


def vco_curves(table, bands, vc_mid):
    """Curves of every band at every temperature: measured bands from the table, others extended.

    Returns the curves and the measured bands. The table's f at vc_mid of the measured bands
    and their neighbours fixes the level of each extended band, and beyond them the geometric
    band ratio fitted to those points does.
    """
    bands = sorted({int(b) for b in bands})
    if not bands or bands[0] < 0 or bands[-1] >= BANDS:
        raise ParamsError(f"measured bands {bands} must lie in 0..{BANDS - 1}")
    curves = {}
    for temperature in TEMPERATURES:
        measured = {}
        for b in bands:
            volts, freqs = table.curve(b, temperature)
            measured[b] = ([float(v) for v in volts], [float(f) for f in freqs])
        mids = {b: float(table.f_mid(b, temperature))
                for b in sorted({n for b in bands for n in (b - 1, b, b + 1) if 0 <= n < BANDS})}
        codes = np.array(sorted(mids))
        if codes.size < 2:
            raise ParamsError("two bands are needed for the band ratio")
        slope = np.polyfit(codes, np.log([mids[b] for b in codes]), 1)[0]
        if not slope > 0:
            raise ParamsError(f"bands do not rise in frequency at {temperature}")
        ratio = float(np.exp(slope))
        entries = []
        for b in range(BANDS):
            if b in measured:
                volts, freqs = measured[b]
                entries.append({"vctrl": volts, "f": freqs, "source": "measured"})
                continue
            nearest = min(bands, key=lambda m: (abs(m - b), m))
            anchor = min(mids, key=lambda m: (abs(m - b), m))
            volts, freqs = measured[nearest]
            factor = mids[anchor] * ratio ** (b - anchor) / interpolate(volts, freqs, vc_mid)
            entries.append({"vctrl": list(volts), "f": [factor * f for f in freqs],
                            "source": "extension"})
        curves[temperature] = entries
    return _check_curves(curves), bands
