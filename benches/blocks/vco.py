# ---------------------------------------------------------------------------
# vco.py  ring VCO and clock buffer block measurement
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from okapi import measure as waveform
from okapi import spice

F_TARGET = 500e6
VC_MID = 0.60
VC_LO, VC_HI = 0.35, 0.85
FINE_POINTS = np.round(np.linspace(VC_LO, VC_HI, 11), 3)
BANDS = 16
NOMINAL_STEP = 1.055
START_CYCLES = 8
CONFIRM_TOLERANCE = 5e-4
SLOWEST_GUESS = 250e6
START_GUESS = 380e6
COLD, HOT = -40.0, 105.0
VOTE_PERIODS = 10

# hand runs netlist only what the benches instantiate
HAND_BLOCKS = ["slicer", "bias", "vco", "clkbuf"]

VCO_PORTS = ("vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco "
             "o0 o1 o2 o3 o4 o5 o6 o7")
CLKBUF_PORTS = "o0 o1 o2 o3 o4 o5 o6 o7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7"


# ---------------------------------------------------------------------------
# waveform measurements
# ---------------------------------------------------------------------------

def _check_wave(t, v):
    t, v = waveform.check_wave(t, v)
    if t.size < 3 or t[-1] <= t[0]:
        raise ValueError("time must increase over 3 or more points")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    _check_wave(t, v)
    return waveform.crossings(t, v, level, "rise" if rising else "fall")


def frequency(t, v, level, skip=2, min_periods=3):
    """Mean frequency from rising crossings, after dropping the first `skip` of them."""
    edges = crossings(t, v, level)[skip:]
    if len(edges) < min_periods + 1:
        raise spice.SimError(f"only {len(edges)} usable rising crossings, no steady oscillation")
    periods = np.diff(edges)
    if periods.max() > 1.02 * periods.min():
        raise spice.SimError("periods differ by more than 2 %, oscillation not settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_skew(edges, period):
    """Largest deviation of phase k rising edges from k * period / 8 after a phase 0 edge.

    edges is a list of eight arrays of rising-edge times. Every phase 0 edge that has an edge
    of each phase within the following period counts.
    """
    if len(edges) != 8:
        raise ValueError("eight phases are needed")
    if not period > 0:
        raise ValueError("period must be positive")
    edges = [np.asarray(e, dtype=float) for e in edges]
    if any(len(e) == 0 for e in edges):
        raise ValueError("a phase has no rising edge")
    worst = None
    for t0 in edges[0]:
        if edges[0][-1] - t0 < 0 or any(e[-1] < t0 + period * k / 8 - period / 2
                                         for k, e in enumerate(edges)):
            continue
        for k in range(1, 8):
            ideal = t0 + period * k / 8
            nearest = edges[k][np.argmin(np.abs(edges[k] - ideal))]
            deviation = abs(nearest - ideal)
            if deviation > period / 4:
                raise ValueError(f"phase {k} has no edge near {k} * period / 8")
            worst = deviation if worst is None else max(worst, deviation)
    if worst is None:
        raise ValueError("no complete set of eight edges")
    return worst


def edge_delays(t, inputs, outputs, level, edges=(True, False)):
    """Delays from each input crossing to the output's next one; edges picks rising, falling."""
    delays = []
    for vin, vout in zip(inputs, outputs):
        for rising in edges:
            tin = crossings(t, vin, level, rising)
            tout = crossings(t, vout, level, rising)
            for edge in tin[1:]:
                later = tout[tout > edge]
                if len(later):
                    delays.append(later[0] - edge)
    if not delays:
        raise spice.SimError("no buffer edges found")
    return np.array(delays)


def rise_time(t, v, low, high):
    """Mean 20 to 80 % rise time between levels low and high, over complete rising edges."""
    t_low = crossings(t, v, low + 0.2 * (high - low))
    t_high = crossings(t, v, low + 0.8 * (high - low))
    times = []
    for a in t_low:
        later = t_high[t_high > a]
        if len(later):
            times.append(later[0] - a)
    if not times:
        raise spice.SimError("no complete rising edge")
    return float(np.mean(times))


def start_time(t, v, t_enable, vdd, cycles=START_CYCLES):
    """Time from enable to the end of the `cycles`-th full-swing cycle of v.

    A cycle counts when v rises through 90 % of vdd after having been below 10 % since the
    last counted cycle.
    """
    t, v = _check_wave(t, v)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    low, high = 0.1 * vdd, 0.9 * vdd
    armed = False
    count = 0
    for i in range(1, len(t)):
        if t[i] < t_enable:
            continue
        if v[i] < low:
            armed = True
        elif armed and v[i - 1] < high <= v[i]:
            count += 1
            armed = False
            if count == cycles:
                edge = t[i - 1] + (high - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])
                return edge - t_enable
    raise spice.SimError(f"ring gave {count} full-swing cycles, {cycles} needed")


# ---------------------------------------------------------------------------
# tuning-curve figures
# ---------------------------------------------------------------------------

def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or len(vctrl) < 2:
        raise ValueError("vctrl and frequency must be equal 1-D arrays")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("curve holds NaN or inf")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points must differ")
    return vctrl, freq


def segment_slopes(vctrl, freq):
    vctrl, freq = _curve(vctrl, freq)
    return np.diff(freq) / np.diff(vctrl)


def kvco_ratio(vctrl, freq):
    """Largest over smallest segment slope; the curve must rise everywhere."""
    slopes = segment_slopes(vctrl, freq)
    if np.any(slopes <= 0):
        raise spice.SimError("tuning curve does not rise monotonically")
    return float(slopes.max() / slopes.min())


def kvco_at(vctrl, freq, v):
    """Slope at v from the two points either side of it."""
    vctrl, freq = _curve(vctrl, freq)
    i = np.searchsorted(vctrl, v)
    if i == 0 or i == len(vctrl) or (vctrl[i] == v and i + 1 == len(vctrl)):
        raise ValueError(f"{v} V is not inside the curve")
    if vctrl[i] == v:
        return (freq[i + 1] - freq[i - 1]) / (vctrl[i + 1] - vctrl[i - 1])
    return (freq[i] - freq[i - 1]) / (vctrl[i] - vctrl[i - 1])


def band_position(f_lo, f_hi, target=F_TARGET):
    if not f_hi > f_lo:
        raise spice.SimError("band frequency does not rise with vctrl")
    return (target - f_lo) / (f_hi - f_lo)


def best_band(ends, target=F_TARGET):
    """Band whose fine range puts target nearest its middle. ends maps band to (f_lo, f_hi)."""
    if not ends:
        raise ValueError("no band measured")
    return min(ends, key=lambda b: (abs(band_position(*ends[b], target) - 0.5), b))


def band_step(at_mid):
    """Largest ratio between neighbouring measured bands at vc_mid, minus 1."""
    codes = sorted(at_mid)
    ratios = []
    for a, b in zip(codes[:-1], codes[1:]):
        if b == a + 1:
            if not at_mid[b] > at_mid[a] > 0:
                raise spice.SimError(f"band {b} is not faster than band {a}")
            ratios.append(at_mid[b] / at_mid[a])
    if not ratios:
        raise ValueError("no two neighbouring bands measured")
    return max(ratios) - 1


def vctrl_for(vctrl, freq, target=F_TARGET):
    """vctrl at which the curve reaches target: quadratic through the three nearest points."""
    vctrl, freq = _curve(vctrl, freq)
    if not freq[0] <= target <= freq[-1]:
        raise spice.SimError(f"{target / 1e6:.1f} MHz is outside the fine curve")
    i = int(np.clip(np.searchsorted(freq, target), 1, len(freq) - 1))
    lo = max(0, min(i - 1, len(freq) - 3))
    fit = np.polyfit(freq[lo:lo + 3] - target, vctrl[lo:lo + 3], min(2, len(freq) - 1))
    return float(np.polyval(fit, 0.0))


def predict_band(code, f_code, target=F_TARGET, step=NOMINAL_STEP):
    guess = code + np.log(target / f_code) / np.log(step)
    return int(np.clip(np.round(guess), 0, BANDS - 1))


def temperature_drift(cold, hot):
    """Largest |f_hot / f_cold - 1| over the bands measured at both ends; cold, hot map band to f."""
    common = sorted(set(cold) & set(hot))
    if not common:
        raise ValueError("no band measured at both temperatures")
    for b in common:
        if not (np.isfinite(cold[b]) and np.isfinite(hot[b]) and cold[b] > 0 and hot[b] > 0):
            raise ValueError(f"band {b} has no positive frequency at both temperatures")
    return max(abs(hot[b] / cold[b] - 1) for b in common)


def nearest_band(at_mid, target=F_TARGET):
    """Band whose f at vc_mid lies nearest target, as the search's last step keeps it."""
    if not at_mid:
        raise ValueError("no band measured")
    for b, f in at_mid.items():
        if not (np.isfinite(f) and f > 0):
            raise ValueError(f"band {b} has no positive frequency")
    return min(at_mid, key=lambda b: (abs(at_mid[b] - target), b))


def normalised(vctrl, freq, v_ref):
    """The curve divided by its value at v_ref, interpolated linearly."""
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] <= v_ref <= vctrl[-1]:
        raise ValueError(f"{v_ref} V is outside the curve")
    if np.any(freq <= 0):
        raise ValueError("curve holds a frequency at or below zero")
    return freq / float(np.interp(v_ref, vctrl, freq))


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def _logic(name, node, high, value):
    return f"v{name} {node}_s 0 {value * high}\nr{name} {node}_s {node} 1k"


def _controls(c, band, votes):
    lines = []
    for i in range(4):
        lines.append(_logic(f"b{i}", f"b{i}", c.vdd, (band >> i) & 1))
        lines.append(_logic(f"up{i}", f"up{i}", c.vdd, 1 if votes > 0 else 0))
        lines.append(_logic(f"dn{i}", f"dn{i}", c.vdd, 1 if votes < 0 else 0))
    return lines


def _loads(real):
    lines = []
    for k in range(8):
        if real:
            lines.append(f"xs{k} sin_p sin_n ph{k} q{k} qb{k} vdds vss slicer")
        else:
            lines.append(f"cs{k} ph{k} vss 20f")
        lines.append(f"cl{k} ph{k} vss {{15f+wire*20f}}")
    if real:
        lines += ["vsin_p sin_p 0 0.805", "vsin_n sin_n 0 0.795"]
    return lines


RING_IC = (".ic v(o0)=0 v(o1)=0 v(o2)=0 v(o3)=0 "
           "v(o4)={vdd} v(o5)={vdd} v(o6)={vdd} v(o7)={vdd}")


def _ring_body(c, band, vctrl, votes=0, real_loads=False, temp=None):
    """vco and clkbuf running from an .ic kick with en high, referenced as in the lane.

    temp, when given, replaces the header's temperature (a later .temp line wins).
    """
    lines = [f"vvco vddv 0 {c.vdd}", f"vclk vddc 0 {c.vdd}", f"vsl vdds 0 {c.vdd}",
             f"vbs vddb 0 {c.vdd}", "vgnd vss 0 0",
             _logic("en", "en", c.vdd, 1),
             f"vvc vctrl 0 {vctrl:.6f}"]

    # ib_vco comes from the bias block and the bench current exactly as in the lane,
    # because the ring frequency follows it and the lane starts from these runs
    lines += ["ibench vddb ibias 50u", "rbench vddb ibias 2Meg",
              "xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vddb vss bias",
              "xmctle ib_ctle ib_ctle vss vss sg13_lv_nmos w=2u l=1u ng=2",
              "xmcp ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=2"]
    lines += _controls(c, band, votes)
    lines.append(f"xvco {VCO_PORTS} vddv vss vco")
    lines.append(f"xclk {CLKBUF_PORTS} vddc vss clkbuf")
    lines += _loads(real_loads)
    lines.append(RING_IC)
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


class Bench:
    """One corner's runs, with a count of ngspice runs."""

    def __init__(self, corner, workdir=None):
        if isinstance(corner, spice.Corner):
            self.c = corner
        else:
            blocks = None if os.environ.get("SIGNOFF_HEADER") else HAND_BLOCKS
            self.c = spice.corner_from_env(workdir=workdir, corner=corner, blocks=blocks)
        self.runs = 0
        self.cache = {}

    def run(self, name, body, stop, signals, step="5p"):
        self.runs += 1
        deck = self.c.deck(f"vco {name}", body, f"tran {step} {stop}", signals)
        return spice.run(self.c, f"vco_{name}", deck)

    def freq(self, band, vctrl, votes=0, guess=None, temp=None):
        """f of one band and vctrl; the run lasts about five periods of `guess`."""
        key = (band, round(vctrl, 6), votes, temp)
        if key not in self.cache:
            name = f"f_b{band}_v{vctrl:.4f}_p{votes}".replace(".", "p")
            if temp is not None:
                name += f"_t{temp:g}"
            body = _ring_body(self.c, band, vctrl, votes, temp=temp)
            for f_low in (guess or SLOWEST_GUESS, SLOWEST_GUESS):
                d = self.run(name, body, _stop(f_low), ["v(o0)"], step="10p")
                edges = crossings(d["time"], d["v(o0)"], self.c.vdd / 2)
                if len(edges) >= 5 or f_low == SLOWEST_GUESS:
                    break
            self.cache[key] = frequency(d["time"], d["v(o0)"], self.c.vdd / 2, min_periods=2)
        return self.cache[key]

    def freqs(self, points, temp=None, step="20p"):
        """f at several (band, vctrl, f_low) points from one ngspice run, cached as freq() does.

        Every point alters the band and vctrl sources and runs its own transient from the
        same .ic, which saves the start-up of one ngspice process per point.
        """
        todo = [(b, v, f_low) for b, v, f_low in points
                if (b, round(v, 6), 0, temp) not in self.cache]
        if todo:
            c = self.c
            band, vctrl, _ = todo[0]
            runs = []
            for b, v, f_low in todo:
                alters = [(f"vb{i}", c.vdd * ((b >> i) & 1)) for i in range(4)]
                runs.append((alters + [("vvc", v)], _stop(f_low)))
            name = f"batch_b{band}_v{vctrl:.4f}_n{len(todo)}".replace(".", "p")
            if temp is not None:
                name += f"_t{temp:g}"
            self.runs += len(todo)
            deck = batch_deck(c, f"vco {name}", _ring_body(c, band, vctrl, temp=temp), runs,
                              ["v(o0)"], step)
            spice.run(c, f"vco_{name}", deck, output="out0.txt")
            folder = c.workdir / f"vco_{name}"
            for k, (b, v, f_low) in enumerate(todo):
                d = spice.read_wrdata(folder / f"out{k}.txt")
                if len(crossings(d["time"], d["v(o0)"], c.vdd / 2)) < 5:
                    f = self.freq(b, v, guess=SLOWEST_GUESS, temp=temp)
                else:
                    f = frequency(d["time"], d["v(o0)"], c.vdd / 2, min_periods=2)
                self.cache[(b, round(v, 6), 0, temp)] = f
        return [self.cache[(b, round(v, 6), 0, temp)] for b, v, _ in points]

    def guess(self, band, vctrl=VC_MID, temp=None):
        """A low estimate of f from what this band or the nearest one has given so far."""
        own = sorted((v, f) for (b, v, p, t), f in self.cache.items()
                     if b == band and p == 0 and t == temp)
        if len(own) >= 2:
            volts, freqs = zip(*own)
            return 0.93 * float(np.interp(vctrl, volts, freqs))
        known = [(b, v, f) for (b, v, p, t), f in self.cache.items() if p == 0 and t == temp]
        if not known:
            return None
        b, v, f = min(known, key=lambda item: (abs(item[0] - band), abs(item[1] - vctrl)))
        return 0.9 * f * NOMINAL_STEP ** (band - b) * (1 - 0.25 * (vctrl < v))


def _stop(f_low):
    return f"{(0.3e-9 + 4.9 / (f_low or SLOWEST_GUESS)) * 1e9:.2f}n"


def batch_deck(c, title, body, runs, signals, step):
    """Deck that alters sources and runs one transient per entry of `runs`.

    runs holds (alters, stop) pairs, alters a list of (source, dc value); run k writes outk.txt.
    """
    lines = [f"* {title}", f".include {c.header}", f".include {c.netlist}", body.strip(),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9"]
    for k, (alters, stop) in enumerate(runs):
        lines += [f"alter {source} dc={value:.6g}" for source, value in alters]
        lines += [f"tran {step} {stop}", f"wrdata out{k}.txt " + " ".join(signals)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def search_bands(bench, start=8):
    """f at vc_mid for the bands around 500 MHz; returns {band: f} holding a bracketing pair."""
    at_mid = {start: bench.freq(start, VC_MID, guess=START_GUESS)}
    code = predict_band(start, at_mid[start])
    for _ in range(BANDS):
        if code not in at_mid:
            at_mid[code] = bench.freq(code, VC_MID, guess=bench.guess(code))
        below = [b for b in at_mid if at_mid[b] <= F_TARGET]
        above = [b for b in at_mid if at_mid[b] > F_TARGET]
        if below and above and min(above) == max(below) + 1:
            return at_mid
        if at_mid[code] <= F_TARGET:
            if code == BANDS - 1:
                raise spice.SimError("500 MHz is above the fastest band")
            code += 1
        else:
            if code == 0:
                raise spice.SimError("500 MHz is below the slowest band")
            code -= 1
    raise spice.SimError("band search did not converge")


def confirm_run(bench, band, vctrl):
    """Ring, buffers and slicer loads at one point: frequency, skew, delay and power."""
    c = bench.c
    signals = [f"v(o{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)]
    signals += ["i(vvco)", "i(vclk)", "i(vvc)"]
    name = f"confirm_b{band}_v{vctrl:.5f}".replace(".", "p")
    d = bench.run(name, _ring_body(c, band, vctrl, real_loads=True), "13n", signals, step="5p")
    t = d["time"]
    half = c.vdd / 2
    f = frequency(t, d["v(o0)"], half)

    # whole periods at the end of the run
    ends = crossings(t, d["v(o0)"], half)[-4:]
    window = (t >= ends[0]) & (t <= ends[-1])

    def mean_power(column):
        return -np.trapezoid(d[column][window], t[window]) / (ends[-1] - ends[0]) * c.vdd

    late = t >= ends[0] - 1 / f
    tl = t[late]
    edges = [crossings(tl, d[f"v(ph{k})"][late], half) for k in range(8)]
    delays = edge_delays(tl, [d[f"v(o{k})"][late] for k in range(8)],
                         [d[f"v(ph{k})"][late] for k in range(8)], half, edges=(True,))
    return dict(f=f,
                skew=phase_skew(edges, 1 / f),
                delay=float(np.mean(delays)),
                edge=rise_time(tl, d["v(ph0)"][late], 0.0, c.vdd),
                vco_power=mean_power("i(vvco)"),
                clk_power=mean_power("i(vclk)"),
                vctrl_current=mean_power("i(vvc)") / c.vdd)


def start_run(bench, band, vctrl):
    """Bias and vco from idle: en low, no .ic, then en high with a 50 ps edge."""
    c = bench.c
    t_en = 2e-9
    lines = [f"vsup vdd 0 {c.vdd}", "vgnd vss 0 0",
             f"ven en_s 0 pwl(0 0 {t_en - 25e-12:.4e} 0 {t_en + 25e-12:.4e} {c.vdd})",
             "ren en_s en 1k",
             "ibias 0 ibias 50u", "rbias ibias 0 10meg",
             f"vvc vctrl 0 {vctrl:.6f}",
             "xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd vss bias",
             "rctle ib_ctle 0 10k", "rcp ib_cp 0 10k",  # the other consumers
             f"xvco {VCO_PORTS} vdd vss vco",
             f"xclk {CLKBUF_PORTS} vdd vss clkbuf"]
    lines += _controls(c, band, 0)
    lines += _loads(False)
    d = bench.run("start", "\n".join(lines), "200n", ["v(o0)", "v(en)"], step="50p")
    t = d["time"]
    t_cross = crossings(t, d["v(en)"], c.vdd / 2)
    if len(t_cross) == 0:
        raise spice.SimError("en never rose")
    return start_time(t, d["v(o0)"], t_cross[0], c.vdd)


def vote_runs(bench, band, vctrl, f_mid, periods=VOTE_PERIODS):
    """f with no vote, four up votes and four dn votes, from three equal runs in one deck.

    A vote moves f by under 1 %, so the three runs share their length and start, and their
    errors cancel in the steps.
    """
    c = bench.c
    stop = f"{(0.3e-9 + (periods + 2) / (0.95 * f_mid)) * 1e9:.2f}n"
    runs = []
    for votes in (0, +1, -1):
        alters = [(f"v{sign}{i}", c.vdd * (votes == value))
                  for sign, value in (("up", +1), ("dn", -1)) for i in range(4)]
        runs.append((alters, stop))
    name = f"votes_b{band}_v{vctrl:.4f}".replace(".", "p")
    bench.runs += len(runs)
    deck = batch_deck(c, f"vco {name}", _ring_body(c, band, vctrl), runs, ["v(o0)"], "20p")
    spice.run(c, f"vco_{name}", deck, output="out0.txt")
    folder = c.workdir / f"vco_{name}"
    out = []
    for k in range(len(runs)):
        d = spice.read_wrdata(folder / f"out{k}.txt")
        out.append(frequency(d["time"], d["v(o0)"], c.vdd / 2, min_periods=periods - 2))
    return out


def tune(bench, band, points, curve, target=F_TARGET):
    """vctrl for target in `band`, confirmed with the real loads within 0.05 %."""
    vctrl = vctrl_for(points, curve, target)
    for _ in range(3):
        result = confirm_run(bench, band, vctrl)
        if abs(result["f"] / target - 1) <= CONFIRM_TOLERANCE:
            return vctrl, result
        vctrl = vctrl + (target - result["f"]) / kvco_at(points, curve, vctrl)
    raise spice.SimError(f"confirming runs missed {target / 1e6:.2f} MHz by more than 0.05 %")


def tune_band(corner, band, target=F_TARGET, workdir=None):
    """vctrl that gives target in a given band with the real loads, and the confirming run."""
    bench = Bench(corner, workdir)
    points = [VC_LO, VC_MID, VC_HI]
    curve = [bench.freq(band, v, guess=bench.guess(band, v)) for v in points]
    return tune(bench, band, points, curve, target)


def choose_band(bench):
    """Bands at vc_mid, then the fine-range ends of the two that bracket 500 MHz."""
    at_mid = search_bands(bench)
    below = max(b for b in at_mid if at_mid[b] <= F_TARGET)
    ends = {}
    for b in (below, below + 1):
        ends[b] = (bench.freq(b, VC_LO, guess=bench.guess(b, VC_LO)),
                   bench.freq(b, VC_HI, guess=bench.guess(b, VC_HI)))
    band = best_band(ends)
    return at_mid, ends, band


def lane_operating_point(corner, workdir=None):
    """Band and vctrl for the lane's start, from the band search and three fine points."""
    bench = Bench(corner, workdir)
    _, ends, band = choose_band(bench)
    points = [VC_LO, VC_MID, VC_HI]
    curve = [ends[band][0], bench.freq(band, VC_MID), ends[band][1]]
    vctrl, result = tune(bench, band, points, curve)
    return band, vctrl, result


def measure(corner, workdir=None):
    bench = Bench(corner, workdir)
    at_mid, ends, band = choose_band(bench)

    # fine curve of the chosen band
    curve = np.array(bench.freqs([(band, v, bench.guess(band, v)) for v in FINE_POINTS]))
    f_mid = bench.freq(band, VC_MID)
    f_still, f_up, f_dn = vote_runs(bench, band, VC_MID, f_mid)
    at_temp = {temp: bench.freqs([(band, VC_MID, 0.8 * f_mid)], temp=temp)[0]
               for temp in (COLD, HOT)}

    vctrl, result = tune(bench, band, FINE_POINTS, curve)
    start = start_run(bench, band, vctrl)

    return {
        "vco_band": float(band),
        "vco_band_position": band_position(*ends[band]),
        "vco_fine_range_pct": 100 * (ends[band][1] - ends[band][0]) / sum(ends[band]),
        "vco_kvco_mhz_per_v": kvco_at(FINE_POINTS, curve, VC_MID) / 1e6,
        "vco_kvco_ratio": kvco_ratio(FINE_POINTS, curve),
        "vco_band_step_pct": 100 * band_step(at_mid),
        "vco_prop_step_pct": 100 * (f_up / f_still - 1),
        "vco_dn_step_pct": 100 * (f_dn / f_still - 1),
        "vco_drift_pct": 100 * temperature_drift({band: at_temp[COLD]}, {band: at_temp[HOT]}),
        "vco_vctrl_500": vctrl,
        "vco_f_confirm_mhz": result["f"] / 1e6,
        "phase_skew_ps": result["skew"] * 1e12,
        "clkbuf_delay_ps": result["delay"] * 1e12,
        "clkbuf_edge_ps": result["edge"] * 1e12,
        "vco_power_mw": result["vco_power"] * 1e3,
        "clkbuf_power_mw": result["clk_power"] * 1e3,
        "vco_vctrl_current_na": result["vctrl_current"] * 1e9,
        "vco_start_ns": start * 1e9,
        "vco_runs": float(bench.runs),
    }


# ---------------------------------------------------------------------------
# band and temperature table for the model
# ---------------------------------------------------------------------------

TABLE_POINTS = {"corner": (VC_LO, 0.475, 0.725, VC_HI), "cold": (VC_LO, VC_HI),
                "hot": (VC_LO, VC_HI)}
TABLE_GUESS = 330e6
TEMPERATURES = {"corner": None, "cold": COLD, "hot": HOT}


def _band(band):
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
    return int(band)


class VcoTable:
    """f against band, vctrl and temperature at one corner's process and supply.

    temp is "corner", "cold" (-40 C) or "hot" (105 C); the two extremes are set by a .temp
    line after the corner header. f_mid is f at vctrl = vc_mid (vdd / 2, where the band
    search holds vctrl). The fine-tune current joins the control current ahead of the band
    DAC, so the fine range is the same fraction of every band. curve() therefore measures the
    shape f / f_mid once per temperature, in the first band asked, and scales it by the f_mid
    of the band asked. The shape has five points at the corner's temperature and three at the
    extremes, where only the drift wake uses it. Runs are made on demand and kept in memory.
    A band's neighbours are measured in the same ngspice run, because the model asks for them
    next.
    """

    def __init__(self, corner, workdir=None):
        self.bench = Bench(corner, workdir)
        self.vc_mid = round(self.bench.c.vdd / 2, 6)
        self.shapes = {}

    def _mids(self, temp=False):
        """Measured f at vc_mid as {band: f}, at one temperature or, by default, at any."""
        return {b: f for (b, v, p, t), f in self.bench.cache.items()
                if v == self.vc_mid and p == 0 and (temp is False or t == temp)}

    def _low(self, band):
        known = self._mids()
        if not known:
            return TABLE_GUESS * NOMINAL_STEP ** (band - 8)
        b = min(known, key=lambda k: abs(k - band))
        return 0.85 * known[b] * NOMINAL_STEP ** (band - b)

    def f_mid(self, band, temp="corner"):
        band = _band(band)
        if temp not in TEMPERATURES:
            raise ValueError(f"temperature {temp!r} is not corner, cold or hot")
        t = TEMPERATURES[temp]
        if band not in self._mids(t):
            bands = [b for b in (band, band - 1, band + 1) if 0 <= b < BANDS]
            self.bench.freqs([(b, self.vc_mid, self._low(b)) for b in bands], temp=t)
        return self._mids(t)[band]

    def curve(self, band, temp="corner"):
        """(vctrl, f) of a band over the fine range from 0.35 to 0.85 V."""
        f_mid = self.f_mid(band, temp)
        if temp not in self.shapes:
            points = [(_band(band), v, 0.8 * f_mid) for v in TABLE_POINTS[temp]]
            freqs = self.bench.freqs(points, temp=TEMPERATURES[temp]) + [f_mid]
            volts = list(TABLE_POINTS[temp]) + [self.vc_mid]
            order = np.argsort(volts)
            volts = np.array(volts)[order]
            freqs = np.array(freqs)[order]
            kvco_ratio(volts, freqs)
            self.shapes[temp] = (int(band), volts, normalised(volts, freqs, self.vc_mid))
        _, volts, shape = self.shapes[temp]
        return volts.copy(), f_mid * shape

    def figures(self):
        """Runs made so far and the worst drift from -40 to 105 C over the bands measured at both."""
        return {"vco_table_runs": float(self.bench.runs),
                "vco_table_drift_pct": 100 * temperature_drift(self._mids(COLD), self._mids(HOT))}

    def to_dict(self):
        c = self.bench.c
        return {
            "corner": c.name, "vdd": c.vdd, "vc_mid": self.vc_mid,
            "temperatures": {"corner": c.temp, "cold": COLD, "hot": HOT},
            "f_mid": {name: {str(b): f for b, f in sorted(self._mids(t).items())}
                      for name, t in TEMPERATURES.items()},
            "shape": {name: {"band": b, "vctrl": [float(v) for v in volts],
                             "ratio": [float(r) for r in shape]}
                      for name, (b, volts, shape) in self.shapes.items()},
            "runs": self.bench.runs,
        }


# ---------------------------------------------------------------------------
# start state for the lane
# ---------------------------------------------------------------------------

def subckt_nodes(text, name):
    """Ports and internal nodes of subcircuit `name` in a netlist text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    ports, nodes, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:] if "=" not in w], True
            continue
        if inside and head.startswith(".ends"):
            break
        if not inside or head.startswith((".", "*")):
            continue
        if head[0] == "x":
            fields = [w for w in words[1:] if "=" not in w][:-1]
        elif head[0] in "crl":
            fields = words[1:3]
        else:
            continue
        for node in fields:
            node = node.lower()
            if node not in nodes:
                nodes.append(node)
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    internal = [n for n in nodes if n not in ports and n not in ("0", "gnd")]
    return ports, internal


def start_state(corner, band, vctrl, workdir=None):
    """Frequency and node voltages at an o0 rising crossing of vdd/2 after settling."""
    bench = Bench(corner, workdir)
    c = bench.c
    text = Path(c.netlist).read_text()
    _, vco_nodes = subckt_nodes(text, "vco")
    _, clk_nodes = subckt_nodes(text, "clkbuf")
    names = ([f"xvco.{n}" for n in vco_nodes] + [f"xclk.{n}" for n in clk_nodes]
             + [f"o{k}" for k in range(8)] + [f"ph{k}" for k in range(8)])
    body = _ring_body(c, int(band), float(vctrl), real_loads=True)
    d = bench.run("start_state", body, "14n", [f"v({n})" for n in names], step="5p")
    t = d["time"]
    f = frequency(t, d["v(o0)"], c.vdd / 2)
    edge = crossings(t, d["v(o0)"], c.vdd / 2)[-1]
    state = {n: float(np.interp(edge, t, d[f"v({n})"])) for n in names}
    return f, state
