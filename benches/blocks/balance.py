# ---------------------------------------------------------------------------
# balance.py  edge-vote balance point of each bbpd slice
# ---------------------------------------------------------------------------
import argparse
import math
import numbers

import numpy as np

from benches.blocks import block_corner, phase_loop, vco
from okapi import measure as waveform
from model.waveform import wrapped_response
from okapi import prbs, spice

BLOCKS = ["slicer", "retime", "bbpd", "vco", "clkbuf", "bias", "div4"]
DECK = "edge_balance"
DATA_FILE = "edge_balance_data.spice"
SLICES = 4
UI = 500e-12

# runs
PLACE_STOP = 20e-9              # ring start from its kick, settled within 0.2 ps a period
PLACE_WINDOW = 4.5e-9           # end of the placing run that gives the period and delays
DELAY_FROM = 2e-9               # start of a swept run's clkbuf delays, after its restart
CALIBRATION_START = 12e-9       # PRBS7 bits that set the source's swing
CALIBRATION_BITS = 14
HISTORY_PERIODS = 1             # PRBS7 periods before the swept ones
TAIL_PERIODS = 3                # from the last data edge to the end, for its vote
SWEEP_PERIODS = 18              # swept periods in each run
SWEEP_RUNS = 1                  # interleaved runs
WINDOW = 8e-12                  # each side of the expected balance point
ROUNDS = 3                      # sweeps, the later ones only for a slice that did not balance
DATA_START = 0.6e-9             # first data edge of a swept run, after the ring's restart
SEED = 0x2B                     # PRBS7 start of the placing run's data

# stimulus
DATA_VCM = 0.85
EDGE_LIMIT = 0.6                # of a UI, longest source ramp
SLOPE_TOLERANCE = 0.1           # slope at the slicer inputs against the front end's

# balance point
MIN_SIDE = 2                    # votes of each sign needed
MAX_WRONG = 0.1                 # share of votes on the wrong side of the balance point


# ---------------------------------------------------------------------------
# balance point
# ---------------------------------------------------------------------------

def balance_point(leads, votes):
    """Data lead (crossing at the slicer inputs less the ring crossing) at which a slice's up
    and dn votes balance: up below it, dn above it.

    The point is the middle of the span of thresholds that leave the fewest votes on the
    wrong side. Returns the point, the width of that span and the count of wrong votes.
    """
    leads = np.asarray(leads, dtype=float)
    votes = np.asarray(votes)
    if leads.ndim != 1 or votes.shape != leads.shape:
        raise waveform.MeasureError("one vote per lead is needed")
    if not np.all(np.isfinite(leads)):
        raise waveform.MeasureError("a lead is not a number")
    if not np.all((votes == 1) | (votes == -1)):
        raise waveform.MeasureError("votes must be +1 (up) or -1 (dn)")
    ups, dns = int(np.count_nonzero(votes == 1)), int(np.count_nonzero(votes == -1))
    if ups < MIN_SIDE or dns < MIN_SIDE:
        raise waveform.MeasureError(f"{ups} up and {dns} dn votes, {MIN_SIDE} of each needed; "
                                    "the balance point lies outside the sweep")

    order = np.argsort(leads, kind="stable")
    leads, votes = leads[order], votes[order]
    distinct = np.unique(leads)

    # wrong votes for a threshold below every lead, then above each distinct lead in turn
    dn_below = np.array([np.count_nonzero((votes == -1) & (leads <= x)) for x in distinct])
    up_above = np.array([np.count_nonzero((votes == 1) & (leads > x)) for x in distinct])
    wrong = np.concatenate(([ups], dn_below + up_above))
    best = int(wrong.min())
    if best > MAX_WRONG * leads.size:
        raise waveform.MeasureError(f"{best} of {leads.size} votes lie on the wrong side of the "
                                    "best balance point; the votes do not turn from up to dn")
    chosen = np.nonzero(wrong == best)[0]
    if chosen[0] == 0 or chosen[-1] == distinct.size:
        raise waveform.MeasureError("the votes do not turn from up to dn within the sweep")
    low = distinct[chosen[0] - 1]
    high = distinct[chosen[-1]]
    return float(0.5 * (low + high)), float(high - low), best


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------

def front_end_slope(steps, ui=UI, per_ui=100):
    """Mean slope (V/s, differential) at the 0 V crossings of PRBS7 at the slicer inputs, and
    its swing, from the pulse bench's victim step response."""
    for name in ("victim", "dt", "level_low", "level_high"):
        if name not in steps:
            raise waveform.MeasureError(f"step responses lack {name}")
    samples = np.asarray(steps["victim"], dtype=float)
    dt = float(steps["dt"])
    if samples.ndim != 1 or samples.size < 8 or not dt > 0 or not np.all(np.isfinite(samples)):
        raise waveform.MeasureError("the victim step response is garbled")
    grid = np.arange(samples.size) * dt
    times = np.arange(int(math.ceil((grid[-1] + ui) / ui * per_ui)) + 1) * (ui / per_ui)
    step = np.interp(times, grid, samples, left=0.0, right=samples[-1])
    pulse = step - np.interp(times - ui, grid, samples, left=0.0, right=samples[-1])

    # one PRBS7 period, the pulse wrapped onto it
    bits = np.array(prbs.prbs7(prbs.PERIOD))
    mid = 0.5 * (steps["level_low"] + steps["level_high"])
    v = mid + wrapped_response(pulse, bits, per_ui)
    index = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    if index.size < 16:
        raise waveform.MeasureError(f"{index.size} crossings of 0 V in a PRBS7 period")
    slopes = np.abs(v[index + 1] - v[index]) / (ui / per_ui)
    swing = float(steps["level_high"] - steps["level_low"])
    if not swing > 0:
        raise waveform.MeasureError("the front end's high level lies below its low level")
    return float(np.mean(slopes)), swing


def source_lines(times, levels, swing, edge):
    """PWL lines of the two data sources, one ramp of `edge` centred on each time."""
    times = np.asarray(times, dtype=float)
    if times.size and np.any(np.diff(times) <= edge):
        raise ValueError("data ramps overlap")
    half = swing / 4
    start = -levels[0] if len(levels) else 1
    lines = []
    for name, sign in (("p", 1), ("n", -1)):
        points = [(0.0, DATA_VCM + sign * start * half)]
        for time, level in zip(times, levels):
            points += [(time - edge / 2, points[-1][1]),
                       (time + edge / 2, DATA_VCM + sign * level * half)]
        text = " ".join(f"{a:.6e} {b:.6f}" for a, b in points)
        lines.append(f"Vdata_{name} data_{name} 0 PWL({text})")
    return lines


def state_lines(names):
    vectors = [f"v({n})" for n in names]
    lines = [".save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)]
    return lines + [".control", "set state_nodes = ( " + " ".join(vectors) + " )", ".endc"]


def calibration():
    """Source times and new levels of the placing run's data, PRBS7 from the bench's seed."""
    index, levels = pattern(prbs.prbs7(CALIBRATION_BITS, SEED))
    return CALIBRATION_START + index * UI, levels


def place_file(swing, edge, names=()):
    """Include of the placing run: the ring's kick, a few data edges and the state to save."""
    lines = ["* edge balance placing run, generated by benches/blocks/balance.py"]
    lines += source_lines(*calibration(), swing, edge)
    lines.append(vco.RING_IC)
    lines += state_lines(names)
    return "\n".join(lines) + "\n"


def sweep_file(times, levels, swing, edge, state):
    """Include of a swept run: the data and the ring's state at its restart."""
    lines = ["* edge balance swept run, generated by benches/blocks/balance.py"]
    lines += source_lines(times, levels, swing, edge)
    lines += spice.ic_lines(state, "{:.6f}")
    lines += state_lines(())
    return "\n".join(lines) + "\n"


def hand_files():
    """Placing include at a nominal front end, for a run by hand."""
    return {DATA_FILE: place_file(0.84, 0.25e-9)}


def pattern(bits):
    """Boundaries between successive bits that carry a transition, and the new levels."""
    bits = np.asarray(bits, dtype=int)
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    return index, 2 * bits[index] - 1


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

SIGNALS = ([f"v(o{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)]
           + ["v(vs_p)", "v(vs_n)", "v(vote_clk)"]
           + [f"v(up{i})" for i in range(SLICES)] + [f"v(dn{i})" for i in range(SLICES)])


def _corner(corner, workdir=None):
    return block_corner(corner, "balance", BLOCKS, workdir)


def _checked(d, signals):
    missing = [name for name in ["time"] + list(signals) if name not in d]
    if missing:
        raise spice.SimError(f"edge balance run lacks {', '.join(missing)}")
    return d


def _run(c, name, band, vctrl, stop, text):
    params = {"band": band, "vctrl": vctrl, "tstop": f"{stop:.5e}"}
    return spice.run_deck(c, name, DECK, params, files={DATA_FILE: text})


def clock_delays(t, rings, phases, vdd, start):
    """Mean delay from each ring phase's rising crossing to its clock's, after `start`."""
    out = []
    for ring, clock in zip(rings, phases):
        o = waveform.crossings(t, ring, vdd / 2, "rise")
        p = waveform.crossings(t, clock, vdd / 2, "rise")
        o = o[o >= start]
        delays = [p[p > x][0] - x for x in o if np.any(p > x)]
        if len(delays) < 2:
            raise spice.SimError("a clock phase has fewer than two edges to time")
        out.append(float(np.mean(delays)))
    return out


def place(c, band, vctrl, slope, swing):
    """Ring start with a few data edges: the ring's state and period at its end, its odd
    crossings, each phase's clkbuf delay, and the source swing and delay that give the front
    end's slope at the slicer inputs."""
    edge = min(swing / slope, EDGE_LIMIT * UI)
    names = vco.state_nodes(c)
    extra = [n for n in names if f"v({n})" not in SIGNALS]
    d = _run(c, "place", band, vctrl, PLACE_STOP, place_file(swing, edge, extra))
    _checked(d, SIGNALS + [f"v({n})" for n in names])
    t, half = d["time"], c.vdd / 2

    rings = phase_loop.ring_edges(t, [d[f"v(o{k})"] for k in range(8)], half)
    period = phase_loop.ring_period(rings, PLACE_STOP - PLACE_WINDOW, PLACE_STOP)
    state = vco.state_at_last_rise(d, names, c.vdd)
    restart = float(rings[0][-1])

    sent, _ = calibration()
    crossings = phase_loop.differential_crossings(t, d["v(vs_p)"], d["v(vs_n)"])
    if crossings.size != sent.size:
        raise spice.SimError(f"{crossings.size} data edges at the slicers in the placing run, "
                             f"{sent.size} sent")
    seen = np.mean([slope_at(t, d["v(vs_p)"] - d["v(vs_n)"], x) for x in crossings])
    delays = clock_delays(t, [d[f"v(o{k})"] for k in range(8)],
                          [d[f"v(ph{k})"] for k in range(8)], c.vdd, PLACE_STOP - PLACE_WINDOW)
    return {"period": period, "state": state, "restart": restart,
            "odd": [np.asarray(rings[k]) - restart for k in (1, 3, 5, 7)],
            "clock_delays": delays, "edge": edge,
            "swing": swing * slope / seen, "source_delay": float(np.mean(crossings - sent))}


def slope_at(t, v, at, span=20e-12):
    """Slope of v over `span` centred on `at`, by a line fit."""
    keep = (t >= at - span / 2) & (t <= at + span / 2)
    if np.count_nonzero(keep) < 3:
        keep = np.argsort(np.abs(t - at))[:3]
    return abs(float(np.polyfit(t[keep], v[keep], 1)[0]))


def predicted(odd, period, count, start):
    """Crossings of each odd ring phase in `count` periods, the first o1 crossing after `start`
    and each other phase's after it, extrapolated at `period` from the placing run's last ones
    (times after the restart)."""
    out = []
    for edges in odd:
        last = float(edges[-1])
        first = last - period * math.floor((last - start) / period)
        if out:
            first = last - period * math.floor((last - out[0][0]) / period)
        out.append(first + period * np.arange(count))
    return np.array(out)


def swept_seed(periods):
    """PRBS7 start state whose swept periods give the slice with the fewest transitions the
    most, then the most in all, then the lowest state."""
    def score(seed):
        bits = np.asarray(prbs.prbs7(4 * (HISTORY_PERIODS + periods) + 1, seed))
        index, _ = pattern(bits)
        index = index[(index - 1) // 4 >= HISTORY_PERIODS]
        counts = [np.count_nonzero((index - 1) % 4 == i) for i in range(SLICES)]
        return min(counts), sum(counts), -seed

    return -max(score(seed) for seed in range(1, 128))[2]


def sweep_plan(placed, centres, run, runs=SWEEP_RUNS, periods=SWEEP_PERIODS, window=WINDOW,
               seed=None):
    """Bits, transition times at the source and the intended leads of one swept run.

    Slice i's edge sample of period m lies between bits 4m + i and 4m + i + 1. Its lead runs
    from centres[i] - window to centres[i] + window over the swept periods, the runs
    interleaved, and stands at the start of that span through the history.
    """
    total = HISTORY_PERIODS + periods
    samples = predicted(placed["odd"], placed["period"], total + 1,
                        DATA_START + placed["edge"] + UI)
    step = 2 * window / (periods * runs)
    offsets = np.full(total, -window)
    offsets[HISTORY_PERIODS:] += step * (run + runs * np.arange(periods))
    bits = prbs.prbs7(4 * total + 1, swept_seed(periods) if seed is None else seed)
    index, levels = pattern(bits)
    period_of, slice_of = (index - 1) // 4, (index - 1) % 4
    leads = np.array([centres[i] for i in slice_of]) + offsets[period_of]
    crossings = samples[slice_of, period_of] + leads
    return bits, crossings - placed["source_delay"], levels, crossings


def swept(c, name, band, vctrl, placed, centres, run, **plan):
    bits, times, levels, crossings = sweep_plan(placed, centres, run, **plan)
    text = sweep_file(times, levels, placed["swing"], placed["edge"], placed["state"])
    stop = float(crossings[-1]) + TAIL_PERIODS * placed["period"]
    d = _run(c, name, band, vctrl, stop, text)
    return _checked(d, SIGNALS), bits


def vote_latencies(row, slice_of, voted):
    """Vote clock periods from each slice's ring crossing to its votes.

    Each transition of a slice must vote in the period a fixed count of periods after the one
    that holds its ring crossing, and no period may vote without one. Rows before the slice's
    first transition are not compared, because the flops start from the operating point and
    may vote once before the data. Where the vote clock edge falls between two slices' ring
    crossings, their counts differ by one period, and by no more.
    """
    row, slice_of = np.asarray(row), np.asarray(slice_of)
    voted = np.asarray(voted)
    latencies = []
    for i in range(voted.shape[1]):
        mine = row[slice_of == i]
        if mine.size == 0:
            raise spice.SimError(f"slice {i} saw no data transition")
        found = []
        for latency in range(8):
            rows = mine + latency
            if rows.max() >= voted.shape[0] or rows.min() < 0:
                continue
            expected = np.zeros(voted.shape[0], dtype=int)
            expected[rows] = 1
            if np.array_equal(expected[rows[0]:], voted[rows[0]:, i]):
                found.append(latency)
        if len(found) != 1:
            raise spice.SimError("the votes do not line up with the data's transitions "
                                 f"(slice {i}, latencies {found})")
        latencies.append(found[0])
    if max(latencies) - min(latencies) > 1:
        raise spice.SimError(f"the slices vote {latencies} vote clock periods after their edges")
    return np.array(latencies)


def slice_votes(d, bits, vdd, period):
    """Lead against its ring crossing o(2i+1) and the vote of every data transition, per slice,
    the slope at each crossing, and each phase's clkbuf delay."""
    t = d["time"]
    index, _ = pattern(bits)
    vs = d["v(vs_p)"] - d["v(vs_n)"]
    crossings = waveform.crossings(t, vs, 0.0, "both")
    if crossings.size != index.size:
        raise spice.SimError(f"{crossings.size} data edges at the slicers, {index.size} sent")
    slopes = np.array([slope_at(t, vs, x) for x in crossings])

    # votes of every vote clock period, lined up with the data's transitions
    clock, table = phase_loop.votes(t, d["v(vote_clk)"], [d[f"v(up{i})"] for i in range(4)],
                                    [d[f"v(dn{i})"] for i in range(4)], vdd)
    slice_of = (index - 1) % 4
    odd = [waveform.crossings(t, d[f"v(o{k})"], vdd / 2, "rise") for k in (1, 3, 5, 7)]
    rings = np.array([odd[i][np.argmin(np.abs(odd[i] - x))] for i, x in zip(slice_of, crossings)])
    leads = crossings - rings

    row = np.searchsorted(clock, rings) - 1
    latency = vote_latencies(row, slice_of, (table != 0).astype(int))
    votes = table[row + latency[slice_of], slice_of]
    per_slice = [(leads[slice_of == i], votes[slice_of == i]) for i in range(SLICES)]
    return per_slice, slopes


def measure_points(corner, band, vctrl, slope, swing, aperture, workdir=None, centres=None,
                   placed=None, **plan):
    """Balance point of each slice against its ring crossing, from the placing run and the
    swept runs, with the records they came from."""
    c = _corner(corner, workdir)
    band, vctrl = int(band), float(vctrl)
    for name, value in (("slope", slope), ("swing", swing), ("aperture", aperture)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise spice.SimError(f"{name} {value!r} is not a number")
    if not slope > 0 or not swing > 0:
        raise spice.SimError("the front end's slope and swing must be positive")
    if placed is None:
        placed = place(c, band, vctrl, slope, swing)
    if centres is None:
        centres = [placed["clock_delays"][2 * i + 1] + aperture for i in range(SLICES)]
    centres = list(centres)
    window = plan.get("window", WINDOW)
    records = [([], []) for _ in range(SLICES)]
    slopes, delays = [], []
    for round_index in range(ROUNDS):
        d, bits = swept(c, f"sweep{round_index}", band, vctrl, placed, centres,
                        round_index / 2, **plan)
        per_slice, seen = slice_votes(d, bits, c.vdd, placed["period"])
        slopes.append(seen)
        delays.append(clock_delays(d["time"], [d[f"v(o{k})"] for k in range(8)],
                                   [d[f"v(ph{k})"] for k in range(8)], c.vdd, DELAY_FROM))
        for (leads, votes), (lead, vote) in zip(records, per_slice):
            leads.append(lead)
            votes.append(vote)

        # A slice with fewer than MIN_SIDE votes of one sign balances near or beyond the end
        # of its window, so its window moves that way by half its width, or by all of it
        # when no vote of that sign came, for one more round.
        moved = False
        for i, (leads, votes) in enumerate(records):
            votes = np.concatenate(votes)
            for sign in (1, -1):
                count = np.count_nonzero(votes == sign)
                if count < MIN_SIDE:
                    centres[i] -= sign * (2 if count == 0 else 1) * window
                    moved = True
        if not moved:
            break

    slopes = np.concatenate(slopes)
    seen = float(np.mean(slopes))
    if abs(seen / slope - 1) > SLOPE_TOLERANCE:
        raise spice.SimError(f"slope at the slicer inputs {seen / 1e9:.2f} V/ns, the front end's "
                             f"{slope / 1e9:.2f} V/ns")
    points = [balance_point(np.concatenate(leads), np.concatenate(votes))
              for leads, votes in records]
    return {"points": points, "placed": placed, "centres": centres, "slope_seen": seen,
            "clock_delays": list(np.mean(delays, axis=0)),
            "rounds": round_index + 1,
            "records": [(np.concatenate(leads), np.concatenate(votes))
                        for leads, votes in records]}


def measure(corner, band, vctrl, steps, aperture, clkbuf_delay=None, workdir=None):
    """Balance points and clkbuf delays that the model takes, with the figures of the record.

    steps are the pulse bench's step responses, which give the slope and swing of the data.
    aperture is the slicer bench's aperture and clkbuf_delay the VCO bench's (s), whose sum,
    the model's present delay, centres every slice's sweep; without it each slice's sweep is
    centred on its own phase's clkbuf delay and the aperture."""
    slope, swing = front_end_slope(steps)
    centres = None
    if clkbuf_delay is not None:
        if isinstance(clkbuf_delay, bool) or not isinstance(clkbuf_delay, numbers.Real) \
                or not clkbuf_delay > 0:
            raise spice.SimError(f"clkbuf delay {clkbuf_delay!r} is no delay")
        centres = [float(clkbuf_delay) + aperture] * SLICES
    result = measure_points(corner, band, vctrl, slope, swing, aperture, workdir, centres)
    period = result["placed"]["period"]
    delays = result["clock_delays"]
    points = [p for p, _, _ in result["points"]]
    return {
        "balance_s": points,
        "model_delays_s": model_delays(points, delays, aperture),
        "clock_delays_s": delays,
        "own_s": [delays[2 * i + 1] + aperture for i in range(SLICES)],
        "rounds": result["rounds"],
        "period": period,
        "slope": slope,
        "slope_seen": result["slope_seen"],
        "gap_s": [g for _, g, _ in result["points"]],
        "wrong": [w for _, _, w in result["points"]],
        "aperture": aperture,
    }


def model_delays(points, clock_delays, aperture):
    """The model's delay from each ring crossing to its sample: clkbuf and aperture for the
    data phases, and each slice's balance point for the edge phases."""
    delays = [clock_delays[k] + aperture for k in range(8)]
    for i, point in enumerate(points):
        delays[2 * i + 1] = point
    return delays


def figures(result, clkbuf_delay):
    """Printed figures; clkbuf_delay is the VCO bench's, which with the aperture is the
    model's present delay from a ring crossing to its sample."""
    if isinstance(clkbuf_delay, bool) or not isinstance(clkbuf_delay, numbers.Real) \
            or not clkbuf_delay > 0:
        raise spice.SimError(f"clkbuf delay {clkbuf_delay!r} is no delay")
    present = float(clkbuf_delay) + result["aperture"]
    out = {}
    ui = result["period"] / 4
    for i in range(SLICES):
        point = result["balance_s"][i]
        out[f"eb_balance{i}_ps"] = 1e12 * point
        out[f"eb_balance{i}_ui"] = point / ui
        out[f"eb_balance{i}_vs_model_ps"] = 1e12 * (point - present)
        out[f"eb_balance{i}_vs_own_ps"] = 1e12 * (point - result["own_s"][i])
    for k in range(8):
        out[f"eb_clkbuf{k}_ps"] = 1e12 * result["clock_delays_s"][k]
    out["eb_gap_ps"] = 1e12 * max(result["gap_s"])
    out["eb_wrong_votes"] = float(sum(result["wrong"]))
    out["eb_slope_v_per_ns"] = result["slope"] / 1e9
    out["eb_slope_seen_v_per_ns"] = result["slope_seen"] / 1e9
    for k, delay in enumerate(result["model_delays_s"]):
        out[f"eb_delay{k}_ps"] = 1e12 * delay
    out["eb_period_ps"] = 1e12 * result["period"]
    out["eb_rounds"] = float(result["rounds"])
    return out


# ---------------------------------------------------------------------------
# hand run
# ---------------------------------------------------------------------------

def main(argv=None):
    from benches.blocks import pulse

    parser = argparse.ArgumentParser(description="edge-balance run by hand at one corner")
    parser.add_argument("corner")
    parser.add_argument("band", type=int)
    parser.add_argument("vctrl", type=float)
    parser.add_argument("aperture_ps", type=float, help="the slicer bench's aperture")
    parser.add_argument("clkbuf_ps", type=float, help="the VCO bench's clkbuf delay")
    parser.add_argument("--out", help="run folder, else build/hand/CORNER")
    args = parser.parse_args(argv)
    base = spice.ROOT / "build" / "hand" / args.corner if args.out is None else args.out
    start = spice.cpu_seconds()
    steps = pulse.measure(args.corner, f"{base}/pulse")
    print(f"{args.corner}  pulse ({spice.cpu_seconds() - start:.1f} CPU s)")
    start = spice.cpu_seconds()
    result = measure(args.corner, args.band, args.vctrl, steps, 1e-12 * args.aperture_ps,
                     1e-12 * args.clkbuf_ps, f"{base}/balance")
    print(f"{args.corner}  band {args.band}  vctrl {args.vctrl:.4f}  "
          f"({spice.cpu_seconds() - start:.1f} CPU s)")
    for key, value in figures(result, 1e-12 * args.clkbuf_ps).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
