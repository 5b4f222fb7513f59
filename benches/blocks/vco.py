# ---------------------------------------------------------------------------
# vco.py  ring VCO and clock buffer block measurement
# ---------------------------------------------------------------------------
import os
import re
import threading
import zlib
from collections import Counter
from concurrent.futures import Future
from functools import partial
from pathlib import Path

import numpy as np

from okapi import measure as waveform
from okapi import spice

F_TARGET          = 500e6
VC_MID            = 0.60
VC_LO, VC_HI      = 0.35, 0.85
FINE_POINTS       = np.round(np.linspace(VC_LO, VC_HI, 11), 3)
BANDS             = 16
START_BAND        = 8
NOMINAL_STEP      = 1.055
START_CYCLES      = 8
CONFIRM_TOLERANCE = 5e-4
SLOWEST_GUESS     = 250e6
START_GUESS       = 380e6
COLD, HOT         = -40.0, 105.0
VOTE_PERIODS      = 10
SETTLE_STOP       = "40n"
SETTLE_PERIODS    = 8               # last periods that give the settled frequency
SETTLE_SPREAD     = 3e-4            # their two halves agree within this
SETTLE_RUNS       = 6
SETTLE_TOLERANCE  = 1.5e-4          # a third of the confirming runs' 0.05 %
VOTE_SEED         = 0x2B
VOTE_DELAY        = 0.35e-9         # vote edges after each 2 ns boundary, as the bbpd launches
VOTE_EDGE         = 50e-12

# run lengths, from a low estimate of f scaled off the anchor run
POINT_STEP        = "10p"
CURVE_STEP        = "20p"
VOTE_STEP         = "20p"
FINE_SLOPE        = 0.5             # fraction of f per volt of vctrl
POINT_MARGIN      = 0.9
TEMP_MARGIN       = 0.8
START_STOPS       = ("120n", "1000n")

# a session runs its points one after another, so a long list is split to keep the chain
# of the fine curve as short as parallel single runs on three slots
SESSION_POINTS    = 4

# hand runs netlist only what the benches instantiate
HAND_BLOCKS = ["slicer", "bias", "vco", "clkbuf"]

VCO_PORTS = ("vctrl vc_mid b0 b1 b2 b3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 en ib_vco "
             "o0 o1 o2 o3 o4 o5 o6 o7")
CLKBUF_PORTS = "o0 o1 o2 o3 o4 o5 o6 o7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7"
RING_IC = (".ic v(o0)=0 v(o1)=0 v(o2)=0 v(o3)=0 "
           "v(o4)={vdd} v(o5)={vdd} v(o6)={vdd} v(o7)={vdd}")
PHASES = [f"o{k}" for k in range(8)] + [f"ph{k}" for k in range(8)]


# ---------------------------------------------------------------------------
# waveform measurements
# ---------------------------------------------------------------------------

def rises(t, v, level):
    return waveform.crossings(t, v, level, "rise")


def frequency(t, v, level, skip=2, min_periods=3):
    """Mean frequency from rising crossings, after dropping the first `skip` of them."""
    edges = rises(t, v, level)[skip:]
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


def edge_delays(t, inputs, outputs, level, edges=("rise", "fall")):
    """Delays from each input crossing to the output's next one, for the edges named."""
    delays = []
    for vin, vout in zip(inputs, outputs):
        for edge in edges:
            tin = waveform.crossings(t, vin, level, edge)
            tout = waveform.crossings(t, vout, level, edge)
            for start in tin[1:]:
                later = tout[tout > start]
                if len(later):
                    delays.append(later[0] - start)
    if not delays:
        raise spice.SimError("no buffer edges found")
    return np.array(delays)


def rise_time(t, v, low, high):
    """Mean 20 to 80 % rise time between levels low and high, over complete rising edges."""
    t_low = rises(t, v, low + 0.2 * (high - low))
    t_high = rises(t, v, low + 0.8 * (high - low))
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
    t, v = waveform.check_wave(t, v)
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


def confirm_figures(d, vdd):
    """Frequency, skew, buffer delay, edge, powers and control current of a confirming run.

    d holds time, v(o0..o7), v(ph0..ph7) and the currents of vvco, vclk and vvc.
    """
    t = d["time"]
    half = vdd / 2
    f = frequency(t, d["v(o0)"], half)

    # whole periods at the end of the run
    ends = rises(t, d["v(o0)"], half)[-4:]

    def power(column):
        return waveform.average_power(t, d[column], vdd, ends[0], ends[-1])

    late = t >= ends[0] - 1 / f
    tl = t[late]
    edges = [rises(tl, d[f"v(ph{k})"][late], half) for k in range(8)]
    delays = edge_delays(tl, [d[f"v(o{k})"][late] for k in range(8)],
                         [d[f"v(ph{k})"][late] for k in range(8)], half, edges=("rise",))
    return dict(f=f,
                skew=phase_skew(edges, 1 / f),
                delay=float(np.mean(delays)),
                edge=rise_time(tl, d["v(ph0)"][late], 0.0, vdd),
                vco_power=power("i(vvco)"),
                clk_power=power("i(vclk)"),
                vctrl_current=power("i(vvc)") / vdd)


def state_at_last_rise(d, names, vdd):
    """Voltages of `names` at the last rising crossing of o0 through vdd / 2."""
    edges = rises(d["time"], d["v(o0)"], vdd / 2)
    if len(edges) == 0:
        raise spice.SimError("o0 never rises")
    return {n: float(np.interp(edges[-1], d["time"], d[f"v({n})"])) for n in names}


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
# runs
# ---------------------------------------------------------------------------

def _seconds(step):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    if not step or step[-1] not in scale:
        raise ValueError(f"time {step!r} has no unit of f, p, n or u")
    return float(step[:-1]) * scale[step[-1]]


def _stop(f_low):
    return f"{(0.3e-9 + 4.9 / (f_low or SLOWEST_GUESS)) * 1e9:.2f}n"


def _tag(*parts):
    return "_".join(str(p) for p in parts if p != "").replace(".", "p").replace("-", "m")


def temperature_text(temp=None):
    """Include for vco_freq.sp: a .temp line that overrides the header's, or none."""
    if temp is None:
        return "* temperature from header.spice\n"
    return f".temp {temp:g}\n"


def state_text(names=()):
    """Include for vco_confirm.sp: extra node voltages to save and write."""
    vectors = [f"v({n})" for n in names]
    lines = ["* start state nodes" if vectors else "* no extra vectors"]
    lines += [".save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)]
    lines += [".control", "set state_nodes = ( " + " ".join(vectors) + " )", ".endc", ""]
    return "\n".join(lines)


def vote_text(stop, vdd, seed=VOTE_SEED, period=1 / F_TARGET):
    """Include for lane_settle.sp: each period one slice votes up, one dn and two none, in a
    seeded order, so that every period's votes cancel and the ring runs at its mean under
    random votes."""
    if not (stop > 0 and vdd > 0):
        raise ValueError("stop time and supply must be positive")
    count = int(np.ceil(stop / period)) + 1
    rng = np.random.default_rng(seed)
    votes = np.array([rng.permutation([1, -1, 0, 0]) for _ in range(count)])
    lines = [f"* {count} periods of balanced random votes, seed {seed:#x}"]
    for k in range(4):
        for name, sign in (("up", 1), ("dn", -1)):
            levels = (votes[:, k] == sign) * vdd
            points = [(0.0, levels[0])]
            for n in range(1, count):
                if levels[n] != levels[n - 1]:
                    edge = n * period + VOTE_DELAY
                    points += [(edge, levels[n - 1]), (edge + VOTE_EDGE, levels[n])]
            pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
            lines.append(f"v{name}{k} {name}{k}_s 0 pwl({pwl})")
            lines.append(f"r{name}{k} {name}{k}_s {name}{k} 1k")
    return "\n".join(lines) + "\n"


def settled_part(d, vdd, periods=SETTLE_PERIODS, spread=SETTLE_SPREAD):
    """The columns of d from the rising o0 edge `periods` + 2 before the last; raises when the
    two halves of the last `periods` periods differ in frequency by more than `spread`."""
    edges = rises(d["time"], d["v(o0)"], vdd / 2)
    if periods < 2 or periods % 2:
        raise ValueError("an even number of periods, two or more, is needed")
    if len(edges) < periods + 3:
        raise spice.SimError(f"only {len(edges)} rising edges, {periods + 3} needed to settle")
    last = edges[-periods - 1:]
    half = periods // 2
    early = half / (last[half] - last[0])
    late = half / (last[-1] - last[half])
    if abs(late / early - 1) > spread:
        raise spice.SimError(f"ring not settled: the last periods differ by "
                             f"{1e6 * (late / early - 1):.0f} ppm")
    keep = d["time"] >= edges[-periods - 3] - (last[-1] - last[0]) / (2 * periods)
    return {name: np.asarray(column)[keep] for name, column in d.items()}


def points_text(points, files):
    """Include for vco_freq.sp: the point lists of one session, (band, vctrl, votes, stop)
    each, and the file that each point's v(o0) is written to."""
    points, files = list(points), list(files)
    if not points or len(points) != len(files):
        raise ValueError("one output file per point is needed, and one point at least")
    if len(set(files)) != len(files) or not all(re.fullmatch(r"\w+\.txt", f) for f in files):
        raise ValueError(f"output files {files} are not distinct plain names")
    lists = {"band": [], "vctrl": [], "up": [], "dn": [], "stop": []}
    for band, vctrl, vote, stop in points:
        lists["band"].append(str(_band(band)))
        if not 0 <= float(vctrl) < np.inf:
            raise ValueError(f"vctrl {vctrl!r} is not a voltage of 0 or more")
        lists["vctrl"].append(f"{float(vctrl):.9g}")
        if vote not in (-1, 0, 1) or isinstance(vote, bool):
            raise ValueError(f"votes {vote!r} is not -1, 0 or 1")
        lists["up"].append("1" if vote > 0 else "0")
        lists["dn"].append("1" if vote < 0 else "0")
        if not _seconds(stop) > 0:
            raise ValueError(f"stop time {stop!r} is not positive")
        lists["stop"].append(f"{_seconds(stop):.9g}")

    # compose reads "1 -1" as one difference, so no value may be negative, and ngspice
    # will not index a vector of one value, so every list ends in an unused 0
    lines = [f"* {len(points)} points", ".control",
             "set point_files = ( " + " ".join(files) + " )"]
    lines += [f"compose point_{name} values " + " ".join(values) + " 0"
              for name, values in lists.items()]
    lines += [".endc", ""]
    return "\n".join(lines)


def sessions(points, size=SESSION_POINTS):
    """Points grouped by band, in the order given, and each group cut into the fewest
    sessions of at most `size` points, of lengths that differ by one at most."""
    if isinstance(size, bool) or int(size) != size or size < 1:
        raise ValueError(f"session size {size!r} is not a whole number of 1 or more")
    groups = {}
    for point in points:
        groups.setdefault(_band(point[0]), []).append(point)
    out = []
    for group in groups.values():
        count = -(-len(group) // int(size))
        base, extra = divmod(len(group), count)
        start = 0
        for i in range(count):
            end = start + base + (1 if i < extra else 0)
            out.append(group[start:end])
            start = end
    return out


def hand_files():
    """Generated includes of the VCO decks, with their defaults for a hand run."""
    return {"vco_freq_temp.spice": temperature_text(),
            "vco_freq_points.spice": points_text([(7, 0.6, 0, "11.22n")], ["out.txt"]),
            "vco_confirm_state.spice": state_text(),
            "lane_settle_state.spice": state_text(),
            "lane_settle_votes.spice": vote_text(40e-9, 1.2)}


def state_nodes(corner):
    """Nodes of the lane's ring .ic: internal nodes of vco and clkbuf, then o0..o7, ph0..ph7."""
    text = Path(corner.netlist).read_text()
    _, vco_nodes = spice.subckt_nodes(text, "vco")
    _, clk_nodes = spice.subckt_nodes(text, "clkbuf")
    return [f"xvco.{n}" for n in vco_nodes] + [f"xclk.{n}" for n in clk_nodes] + PHASES


class Bench:
    """One corner's ring runs. Every point is simulated once in a process and the result is
    shared by every caller, including callers in other threads while it runs.

    The length of a frequency run follows from a low estimate of f that depends only on the
    point and on the anchor run (band 8 at vc_anchor, the first point of the band search), so
    that the same point always gives the same transient. Frequency points asked for together
    share an ngspice session per band, in which alter sets each point's sources, and runs
    counts transient points, not sessions.
    """

    def __init__(self, corner, workdir=None, vc_anchor=VC_MID, anchor_step=POINT_STEP):
        if isinstance(corner, spice.Corner):
            self.c = corner
        else:
            blocks = None if os.environ.get("SIGNOFF_HEADER") else HAND_BLOCKS
            self.c = spice.corner_from_env(workdir=workdir, corner=corner, blocks=blocks)
        self.vc_anchor = round(float(vc_anchor), 6)
        self.anchor_step = anchor_step
        self.runs = 0
        self._lock = threading.Lock()
        self._memo = {}

    def run(self, deck, folder, params, files=None, tally=None, output="out.txt", points=1):
        """Columns of `output` of one ngspice run; runs and tally count its transient points."""
        with self._lock:
            self.runs += points
            if tally is not None:
                tally[deck] += points
        return spice.run_deck(self.c, deck, deck, params, output=output, files=files,
                              folder=folder)

    def _once(self, key, rank, work):
        """work() for key, made once; an entry of lower rank (finer step, more vectors)
        stands in for a request of higher rank, never the reverse."""
        with self._lock:
            entries = self._memo.setdefault(key, {})
            usable = [r for r in entries if r <= rank]
            mine = not usable
            if mine:
                future = entries[rank] = Future()
            else:
                future = entries[min(usable)]
        if mine:
            try:
                future.set_result(work())
            except BaseException as error:
                future.set_exception(error)
                raise
        return future.result()

    def _temp(self, temp):
        if temp is None or float(temp) == float(self.c.temp):
            return None
        return float(temp)

    # frequency runs

    def wave(self, band, vctrl, stop, votes=0, temp=None, step=POINT_STEP, tally=None):
        """(t, v(o0)) of one point of vco_freq.sp."""
        return self.waves([(band, vctrl, votes, stop)], temp, step, tally)[0]

    def waves(self, requests, temp=None, step=POINT_STEP, tally=None):
        """(t, v(o0)) of each (band, vctrl, votes, stop) of one temperature. The points
        that no earlier run stands in for share ngspice sessions, one band each."""
        temp, rank = self._temp(temp), _seconds(step)
        requests = [(int(b), round(float(v), 6), int(p), stop) for b, v, p, stop in requests]

        # claim the missing points under the memo's rules
        futures, claimed = [], []
        with self._lock:
            for band, vctrl, votes, stop in requests:
                entries = self._memo.setdefault(("vco_freq", band, vctrl, votes, temp, stop), {})
                usable = [r for r in entries if r <= rank]
                if usable:
                    futures.append(entries[min(usable)])
                    continue
                future = entries[rank] = Future()
                futures.append(future)
                claimed.append((band, vctrl, votes, stop, future))

        if claimed:
            spice.parallel([partial(self._session, chunk, temp, step, tally)
                            for chunk in sessions(claimed)])
        return [future.result() for future in futures]

    def _session(self, chunk, temp, step, tally):
        """Run the points of chunk, (band, vctrl, votes, stop, future) each, in one ngspice
        process and hand each point's wave to its future."""
        points = [entry[:4] for entry in chunk]
        try:
            band, vctrl, votes, stop = points[0]
            at = "" if temp is None else f"t{temp:g}"
            if len(points) == 1:
                outputs = ["out.txt"]
                text = points_text(points, outputs)
                folder = _tag("vco_f", f"b{band}", f"v{vctrl:.6f}", f"p{votes}", at, stop, step)
            else:
                outputs = [f"point{k}.txt" for k in range(len(points))]
                text = points_text(points, outputs)
                folder = _tag("vco_session", f"b{band}", at,
                              f"{zlib.crc32(text.encode()):08x}", step)

            # the first point's parameters, so that the circuit loads as it runs
            params = dict(band=band, vctrl=vctrl, votes=votes, tstep=step)
            first = self.run("vco_freq", folder, params,
                             {"vco_freq_temp.spice": temperature_text(temp),
                              "vco_freq_points.spice": text},
                             tally, output=outputs[0], points=len(points))
            columns = [first] + [spice.read_wrdata(self.c.workdir / folder / name)
                                 for name in outputs[1:]]
        except BaseException as error:
            for entry in chunk:
                entry[4].set_exception(error)
            raise
        for entry, d in zip(chunk, columns):
            entry[4].set_result((d["time"], d["v(o0)"]))

    def _is_anchor(self, band, vctrl, temp):
        return (int(band), round(float(vctrl), 6), self._temp(temp)) == \
            (START_BAND, self.vc_anchor, None)

    def anchor(self, tally=None):
        return self.freq(START_BAND, self.vc_anchor, step=self.anchor_step, tally=tally)

    def guess(self, band, vctrl=VC_MID, temp=None, tally=None):
        """A low estimate of f, from the anchor scaled by the nominal band step and fine slope."""
        if self._is_anchor(band, vctrl, temp):
            return START_GUESS
        f = (self.anchor(tally) * NOMINAL_STEP ** (band - START_BAND)
             * (1 + FINE_SLOPE * (round(float(vctrl), 6) - self.vc_anchor)))
        return (POINT_MARGIN if self._temp(temp) is None else TEMP_MARGIN) * f

    def freq(self, band, vctrl, votes=0, guess=None, temp=None, step=POINT_STEP, tally=None):
        """f of one band and vctrl; the run lasts about five periods of `guess`, and is run
        again to the length for the slowest guess when it holds too few."""
        stop = _stop(guess or self.guess(band, vctrl, temp, tally))

        # every guess waits for the anchor, so a coarser request of it must not run apart
        if votes == 0 and self._is_anchor(band, vctrl, temp) and \
                _seconds(step) > _seconds(self.anchor_step):
            step = self.anchor_step
        t, v = self.wave(band, vctrl, stop, votes, temp, step, tally)
        if len(rises(t, v, self.c.vdd / 2)) < 5 and stop != _stop(SLOWEST_GUESS):
            t, v = self.wave(band, vctrl, _stop(SLOWEST_GUESS), votes, temp, step, tally)
        return frequency(t, v, self.c.vdd / 2, min_periods=2)

    def freqs(self, points, temp=None, step=CURVE_STEP, tally=None):
        """f at several (band, vctrl) points of one temperature, in shared sessions. A point
        with too few periods is run again to the slowest guess's length, as in freq()."""
        points = [(int(b), round(float(v), 6)) for b, v in points]
        half = self.c.vdd / 2

        # the anchor keeps its own step, and every guess waits for it
        found = {p: self.freq(*p, temp=temp, step=step, tally=tally)
                 for p in points if self._is_anchor(*p, temp)}
        others = list(dict.fromkeys(p for p in points if p not in found))
        stops = [_stop(self.guess(b, v, temp, tally)) for b, v in others]
        waves = self.waves([(b, v, 0, s) for (b, v), s in zip(others, stops)], temp, step, tally)

        short = [i for i, (t, v) in enumerate(waves)
                 if len(rises(t, v, half)) < 5 and stops[i] != _stop(SLOWEST_GUESS)]
        longer = self.waves([(*others[i], 0, _stop(SLOWEST_GUESS)) for i in short],
                            temp, step, tally)
        for i, wave in zip(short, longer):
            waves[i] = wave

        for p, (t, v) in zip(others, waves):
            found[p] = frequency(t, v, half, min_periods=2)
        return [found[p] for p in points]

    # runs with the real loads and from idle

    def confirm(self, band, vctrl):
        """Columns of vco_confirm.sp."""
        band, vctrl = int(band), round(float(vctrl), 6)

        def work():
            folder = _tag("vco_confirm", f"b{band}", f"v{vctrl:.6f}", "")
            return self.run("vco_confirm", folder, dict(band=band, vctrl=vctrl),
                            {"vco_confirm_state.spice": state_text()})
        return self._once(("vco_confirm", band, vctrl), 1, work)

    def start(self, band, vctrl, stop):
        """Columns of vco_start.sp."""
        band, vctrl = int(band), round(float(vctrl), 6)

        def work():
            folder = _tag("vco_start", f"b{band}", f"v{vctrl:.6f}", stop)
            return self.run("vco_start", folder, dict(band=band, vctrl=vctrl, tstop=stop))
        return self._once(("vco_start", band, vctrl, stop), 0, work)

    def settle(self, band, vctrl, drop, stop=SETTLE_STOP):
        """Columns of lane_settle.sp with the state nodes."""
        band, vctrl, drop = int(band), round(float(vctrl), 6), round(float(drop), 7)
        names = [n for n in state_nodes(self.c) if n not in PHASES]
        files = {"lane_settle_state.spice": state_text(names),
                 "lane_settle_votes.spice": vote_text(_seconds(stop), self.c.vdd - drop)}
        folder = _tag("lane_settle", f"b{band}", f"v{vctrl:.6f}", f"d{1e6 * drop:.0f}u", stop)
        return self.run("lane_settle", folder, dict(band=band, vctrl=vctrl, drop=drop,
                                                    tstop=stop), files)


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def search_bands(bench, vctrl=VC_MID, step=POINT_STEP, start=START_BAND):
    """f at vctrl for the bands around 500 MHz; returns {band: f} holding a bracketing pair."""
    at_mid = {start: bench.freq(start, vctrl, step=step)}
    code = predict_band(start, at_mid[start])
    for _ in range(BANDS):
        if code not in at_mid:
            at_mid[code] = bench.freq(code, vctrl, step=step)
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
    return confirm_figures(bench.confirm(band, vctrl), bench.c.vdd)


def start_run(bench, band, vctrl):
    """Bias and vco from idle: en low, no .ic, then en high with a 50 ps edge.

    The short run is extended to the longest only when it holds too few full-swing cycles.
    """
    c = bench.c
    for stop in START_STOPS:
        d = bench.start(band, vctrl, stop)
        t = d["time"]
        t_cross = rises(t, d["v(en)"], c.vdd / 2)
        if len(t_cross) == 0:
            raise spice.SimError("en never rose")
        try:
            return start_time(t, d["v(o0)"], t_cross[0], c.vdd)
        except spice.SimError:
            if stop == START_STOPS[-1]:
                raise


def vote_runs(bench, band, vctrl, f_mid, periods=VOTE_PERIODS):
    """f with no vote, four up votes and four dn votes, from three runs of equal length.

    A vote moves f by under 1 %, so the three runs share their length and start, and their
    errors cancel in the steps.
    """
    c = bench.c
    stop = f"{(0.3e-9 + (periods + 2) / (0.95 * f_mid)) * 1e9:.2f}n"
    waves = bench.waves([(band, vctrl, votes, stop) for votes in (0, +1, -1)], step=VOTE_STEP)
    return tuple(frequency(t, v, c.vdd / 2, min_periods=periods - 2) for t, v in waves)


def tune(bench, band, points, curve, target=F_TARGET, run=None, tolerance=CONFIRM_TOLERANCE,
         attempts=3, name="confirming runs"):
    """vctrl for target in `band`, stepped along the curve until run(vctrl), by default a
    confirming run with the real loads, lies within `tolerance`."""
    run = run or (lambda vctrl: confirm_run(bench, band, vctrl))
    vctrl = vctrl_for(points, curve, target)
    for _ in range(attempts):
        result = run(vctrl)
        if abs(result["f"] / target - 1) <= tolerance:
            return vctrl, result
        vctrl = vctrl + (target - result["f"]) / kvco_at(points, curve, vctrl)
    raise spice.SimError(f"{name} missed {target / 1e6:.2f} MHz by more than "
                         f"{100 * tolerance:.3g} %")


def tune_band(corner, band, target=F_TARGET, workdir=None, bench=None):
    """vctrl that gives target in a given band with the real loads, and the confirming run."""
    bench = bench or Bench(corner, workdir)
    points = [VC_LO, VC_MID, VC_HI]
    curve = bench.freqs([(band, v) for v in points], step=POINT_STEP)
    return tune(bench, band, points, curve, target)


def settle_run(bench, band, vctrl, drop, stop=SETTLE_STOP):
    """Figures of a settle run over its settled periods, with the lane's start state."""
    d = bench.settle(band, vctrl, drop, stop)
    late = settled_part(d, bench.c.vdd - drop)
    result = confirm_figures(late, bench.c.vdd - drop)
    result["state"] = state_at_last_rise(d, state_nodes(bench.c), bench.c.vdd - drop)
    return result


def tune_settled(corner, band, target=F_TARGET, drop=0.0, bench=None):
    """vctrl at which the ring, under balanced random votes and at the lane's supply at its
    start, settles within 150 ppm of target. Every run starts from the ring kick, because a
    run started from the node voltages of another vctrl settles more slowly than from the kick.

    Returns vctrl, the last run's figures, its frequency and its node voltages.
    """
    bench = bench or Bench(corner)
    points = [VC_LO, VC_MID, VC_HI]
    curve = bench.freqs([(band, v) for v in points], step=POINT_STEP)
    vctrl, result = tune(bench, band, points, curve, target,
                         run=lambda vctrl: settle_run(bench, band, vctrl, drop),
                         tolerance=SETTLE_TOLERANCE, attempts=SETTLE_RUNS, name="settle runs")
    return vctrl, result, result["f"], result["state"]


def choose_band(bench):
    """Bands at vc_mid, then the fine-range ends of the two that bracket 500 MHz."""
    at_mid = search_bands(bench)
    below = max(b for b in at_mid if at_mid[b] <= F_TARGET)
    pair = (below, below + 1)
    f = bench.freqs([(b, v) for b in pair for v in (VC_LO, VC_HI)], step=POINT_STEP)
    ends = {b: (f[2 * i], f[2 * i + 1]) for i, b in enumerate(pair)}
    return at_mid, ends, best_band(ends)


def lane_operating_point(corner, workdir=None, bench=None):
    """Band and vctrl for the lane's start, from the band search and three fine points."""
    bench = bench or Bench(corner, workdir)
    at_mid, ends, band = choose_band(bench)
    points = [VC_LO, VC_MID, VC_HI]
    curve = [ends[band][0], at_mid[band], ends[band][1]]
    vctrl, result = tune(bench, band, points, curve)
    return band, vctrl, result


def characterise(corner, workdir=None, bench=None):
    """Every figure of measure() but the start from idle.

    The confirming runs need only the fine curve, so they start as soon as it is in, while the
    vote and temperature runs go on beside them.
    """
    bench = bench or Bench(corner, workdir)
    runs = bench.runs
    at_mid, ends, band = choose_band(bench)
    f_mid = at_mid[band]

    def confirmed():
        curve = np.array(bench.freqs([(band, v) for v in FINE_POINTS]))
        return curve, tune(bench, band, FINE_POINTS, curve)

    (curve, (vctrl, result)), (f_still, f_up, f_dn), f_cold, f_hot = spice.parallel([
        confirmed,
        partial(vote_runs, bench, band, VC_MID, f_mid),
        partial(bench.freq, band, VC_MID, temp=COLD, step=CURVE_STEP),
        partial(bench.freq, band, VC_MID, temp=HOT, step=CURVE_STEP)])

    return {
        "vco_band": float(band),
        "vco_band_position": band_position(*ends[band]),
        "vco_fine_range_pct": 100 * (ends[band][1] - ends[band][0]) / sum(ends[band]),
        "vco_kvco_mhz_per_v": kvco_at(FINE_POINTS, curve, VC_MID) / 1e6,
        "vco_kvco_ratio": kvco_ratio(FINE_POINTS, curve),
        "vco_band_step_pct": 100 * band_step(at_mid),
        "vco_prop_step_pct": 100 * (f_up / f_still - 1),
        "vco_dn_step_pct": 100 * (f_dn / f_still - 1),
        "vco_drift_pct": 100 * temperature_drift({band: f_cold}, {band: f_hot}),
        "vco_vctrl_500": vctrl,
        "vco_f_confirm_mhz": result["f"] / 1e6,
        "phase_skew_ps": result["skew"] * 1e12,
        "clkbuf_delay_ps": result["delay"] * 1e12,
        "clkbuf_edge_ps": result["edge"] * 1e12,
        "vco_power_mw": result["vco_power"] * 1e3,
        "clkbuf_power_mw": result["clk_power"] * 1e3,
        "vco_vctrl_current_na": result["vctrl_current"] * 1e9,
        "vco_runs": float(bench.runs - runs),
    }


def measure(corner, workdir=None, bench=None):
    bench = bench or Bench(corner, workdir)
    runs = bench.runs
    figures = characterise(corner, bench=bench)
    start = start_run(bench, int(figures["vco_band"]), figures["vco_vctrl_500"])
    figures["vco_start_ns"] = start * 1e9
    figures["vco_runs"] = float(bench.runs - runs)
    return figures


# ---------------------------------------------------------------------------
# band and temperature table for the model
# ---------------------------------------------------------------------------

TABLE_POINTS = {"corner": (VC_LO, 0.475, 0.725, VC_HI), "cold": (VC_LO, VC_HI),
                "hot": (VC_LO, VC_HI)}
TEMPERATURES = {"corner": None, "cold": COLD, "hot": HOT}


def _band(band):
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
    return int(band)


def _temperature(temp):
    if temp not in TEMPERATURES:
        raise ValueError(f"temperature {temp!r} is not corner, cold or hot")
    return TEMPERATURES[temp]


class VcoTable:
    """f against band, vctrl and temperature at one corner's process and supply.

    temp is "corner", "cold" (-40 C) or "hot" (105 C); the two extremes are set by a .temp
    line after the corner header. f_mid is f at vctrl = vc_mid (vdd / 2, where the band
    search holds vctrl). The fine-tune current joins the control current ahead of the band
    DAC, so the fine range is the same fraction of every band. curve() therefore measures the
    shape f / f_mid once per temperature, in the first band asked, and scales it by the f_mid
    of the band asked. The shape has five points at the corner's temperature and three at the
    extremes, where only the drift wake uses it. A band's neighbours are measured with it,
    because the model asks for them next. Runs come from the bench's memo where another
    measurement of this process has made them already.
    """

    def __init__(self, corner, workdir=None, bench=None):
        self.bench = bench or Bench(corner, workdir)
        self.vc_mid = round(self.bench.c.vdd / 2, 6)
        self.shapes = {}
        self.bands = {name: set() for name in TEMPERATURES}
        self.tally = Counter()

    def _freqs(self, points, temp):
        return self.bench.freqs(points, temp=TEMPERATURES[temp], tally=self.tally)

    def _mids(self, temp):
        """f at vc_mid of the bands this table holds at one temperature, as {band: f}."""
        return dict(zip(sorted(self.bands[temp]),
                        self._freqs([(b, self.vc_mid) for b in sorted(self.bands[temp])], temp)))

    def _new_bands(self, band, temp):
        if band in self.bands[temp]:
            return []
        return [b for b in (band, band - 1, band + 1) if 0 <= b < BANDS]

    def f_mid(self, band, temp="corner"):
        band = _band(band)
        _temperature(temp)
        self.bands[temp].update(self._new_bands(band, temp))
        return self._mids(temp)[band]

    def curve(self, band, temp="corner"):
        """(vctrl, f) of a band over the fine range from 0.35 to 0.85 V."""
        f_mid = self.f_mid(band, temp)
        if temp not in self.shapes:
            volts = list(TABLE_POINTS[temp])
            freqs = self._freqs([(band, v) for v in volts], temp) + [f_mid]
            volts.append(self.vc_mid)
            order = np.argsort(volts)
            volts = np.array(volts)[order]
            freqs = np.array(freqs)[order]
            kvco_ratio(volts, freqs)
            self.shapes[temp] = (int(band), volts, normalised(volts, freqs, self.vc_mid))
        _, volts, shape = self.shapes[temp]
        return volts.copy(), f_mid * shape

    def prefetch(self, band):
        """Run at once every point that curve(band) and f_mid of band and its neighbours need,
        at all three temperatures."""
        band = _band(band)
        calls = []
        for temp in TEMPERATURES:
            points = [(b, self.vc_mid) for b in self._new_bands(band, temp)]
            if temp not in self.shapes:
                points += [(band, v) for v in TABLE_POINTS[temp]]
            calls.append(partial(self._freqs, points, temp))
        spice.parallel(calls)
        for temp in TEMPERATURES:
            self.curve(band, temp)

    def figures(self):
        """Runs made for the table and the worst drift from -40 to 105 C over the bands
        measured at both."""
        return {"vco_table_runs": float(sum(self.tally.values())),
                "vco_table_drift_pct": 100 * temperature_drift(self._mids("cold"),
                                                               self._mids("hot"))}

    def to_dict(self):
        c = self.bench.c
        return {
            "corner": c.name, "vdd": c.vdd, "vc_mid": self.vc_mid,
            "temperatures": {"corner": c.temp, "cold": COLD, "hot": HOT},
            "f_mid": {name: {str(b): f for b, f in sorted(self._mids(name).items())}
                      for name in TEMPERATURES},
            "shape": {name: {"band": b, "vctrl": [float(v) for v in volts],
                             "ratio": [float(r) for r in shape]}
                      for name, (b, volts, shape) in self.shapes.items()},
            "runs": sum(self.tally.values()),
        }
