#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# okapi_bench.py  blocks and lane benches at one corner
# ---------------------------------------------------------------------------
import importlib
import os
import sys
import threading
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okapi import lane, measure, spice  # noqa: E402

BLOCK_BENCHES = ["frontend", "slicer", "digital", "loop"]

# The sign-off starts every bench at once. The short benches have tight time-outs, so both
# benches here yield to them, and blocks yields to the lane too, whose serial transient sets
# the sign-off's wall time. The niceness also ranks a bench's runs in the queue for the
# machine's ngspice slots, where a free slot goes to the lowest niceness first.
NICENESS = {"blocks": 10, "lane": 4}
_print_lock = threading.Lock()


def show(figures, prefix=""):
    with _print_lock:
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
        sys.stdout.flush()


def bench(name):
    return importlib.import_module(f"benches.blocks.{name}")


def timed(label, action, *args, **kwargs):
    """action(*args, **kwargs) with its runs booked to `label`; prints their CPU seconds and
    the wall seconds of the whole call."""
    start = time.monotonic()
    try:
        return spice.booked(label, action, *args, **kwargs)
    finally:
        cpu, runs, _ = spice.ledger().get(label, (0.0, 0, 0.0))
        show({f"cpu_{label}_s": cpu, f"wall_{label}_s": time.monotonic() - start,
              f"runs_{label}": runs})


def runs_of(label):
    return spice.ledger().get(label, (0.0, 0, 0.0))[1]


class Handoff:
    """A result that one call of spice.parallel hands to another, which waits for it."""

    def __init__(self, name):
        self.name = name
        self._ready = threading.Event()
        self._value = None

    def give(self, value):
        self._value = value
        self._ready.set()

    def take(self):
        self._ready.wait()
        if self._value is None:
            raise RuntimeError(f"{self.name} gave no result")
        return self._value


def step_guess(figures):
    """The static full-vote steps, up and dn, as fractions."""
    return figures["vco_prop_step_pct"] / 100, figures["vco_dn_step_pct"] / 100


# ---------------------------------------------------------------------------
# Block measurements and the model's parameters
# ---------------------------------------------------------------------------

def operating_point(corner, ring):
    """Band, tuned vctrl and confirming run, and the static full-vote steps (fractions), from
    the band search, three fine points and the vote runs beside them."""
    vco = bench("vco")
    at_mid, _, band = vco.choose_band(ring)
    (_, vctrl, result), (still, up, dn) = spice.parallel([
        lambda: vco.lane_operating_point(corner, bench=ring),
        lambda: timed("vco_votes", vco.vote_runs, ring, band, vco.VC_MID, at_mid[band])])
    return band, vctrl, result, (up / still - 1, dn / still - 1)


def run_phase_loop(corner, band, vctrl, bbpd_latency, guess):
    """The phase-loop bench at the operating point, its result carrying the band and vctrl
    at which it ran, which set the model's frequency scale."""
    loop = timed("phase_loop", bench("phase_loop").measure, corner, band, vctrl, bbpd_latency,
                 step_guess=guess)
    return dict(loop, band=band, vctrl=vctrl)


def measure_blocks(corner, ring, table):
    """Every block bench at this corner at once, the VCO's chain with the phase loop and the
    model's VCO table behind it; returns figures, phase loop, step responses, pad responses and
    the benches that failed."""
    vco = bench("vco")
    phase_loop = bench("phase_loop")
    pulse = bench("pulse")
    failures = []

    def guarded(name, call):
        try:
            return call()
        except Exception:
            failures.append(name)
            with _print_lock:
                print(f"block bench {name} failed:", file=sys.stderr)
                traceback.print_exc()
            return None

    # the phase loop holds its latency against the bbpd's own, from the digital bench, and
    # the edge balance takes the slicer's aperture and the pulse bench's data slope
    handoffs = {name: Handoff(f"block bench {name}") for name in ("digital", "slicer", "pulse")}
    digital = handoffs["digital"]

    def block(name):
        figures = None
        try:
            figures = guarded(name, lambda: timed(name, bench(name).measure, corner))
            if figures is not None:
                show(figures)
        finally:
            if name in handoffs:
                handoffs[name].give(figures)
        return figures

    def pulse_steps():
        steps = None
        try:
            steps = guarded("pulse", lambda: timed("pulse", pulse.measure, corner))
        finally:
            handoffs["pulse"].give(steps)
        return steps

    def edge_balance(band, vctrl, clkbuf_delay):
        aperture = 1e-12 * handoffs["slicer"].take()["slicer_aperture_ps"]
        return timed("balance", bench("balance").measure, corner, band, vctrl,
                     handoffs["pulse"].take(), aperture, clkbuf_delay)

    def ring_chain():
        # the phase loop needs only the band, a tuned vctrl and the static steps, so it starts
        # from the operating point and runs beside the rest of the characterisation
        before = ring.runs
        band, vctrl, point, guess = timed("vco_point", operating_point, corner, ring)
        bbpd_latency = digital.take()["bbpd_latency_ui"]

        def characterised():
            figures = timed("vco", vco.characterise, corner, bench=ring)
            if int(figures["vco_band"]) != band:
                raise RuntimeError(f"the characterisation chose band {figures['vco_band']:.0f}, "
                                   f"the operating point band {band}")
            figures["vco_runs"] = float(ring.runs - before)
            start_before = runs_of("vco_start")
            start, _ = spice.parallel([
                lambda: timed("vco_start", vco.start_run, ring, band, figures["vco_vctrl_500"]),
                lambda: timed("vco_table", table.prefetch, band)])
            figures["vco_start_ns"] = 1e9 * start
            figures["vco_runs"] += runs_of("vco_start") - start_before
            return figures

        figures, loop, balanced = spice.parallel([
            characterised,
            lambda: run_phase_loop(corner, band, vctrl, bbpd_latency, guess),
            lambda: edge_balance(band, vctrl, point["delay"])])
        figures.update(bench("balance").figures(balanced, 1e-12 * figures["clkbuf_delay_ps"]))
        show(figures)
        show(phase_loop.figures(loop))
        return figures, loop

    calls = [lambda name=name: block(name) for name in BLOCK_BENCHES]
    calls += [lambda: guarded("vco", ring_chain),
              pulse_steps,
              lambda: guarded("pulse_pad", lambda: timed("pulse_pad", pulse.measure_pad, corner))]
    *blocks, chain, steps, pad = spice.parallel(calls)

    figures = {}
    for result in blocks:
        figures.update(result or {})
    loop = None
    if chain is not None:
        figures.update(chain[0])
        loop = chain[1]
    return figures, loop, steps, pad, failures


def model_params(corner, figures, table, steps, loop, name="model_params.json"):
    """The model's parameters from this corner's block figures and its own transistor runs,
    saved under `name` in the run folder."""
    from model.params import Params

    params = Params.from_blocks(figures, table, steps, loop)
    show(table.figures())
    params.save(corner.workdir / name)
    return params


def ami_agreement(params, pad_responses, half_rate=False):
    """The AMI model against the bit-by-bit model, fed the channel at the pads."""
    from model import ami

    return ami.agreement(params, ami.PadSteps.from_responses(pad_responses), half_rate=half_rate)


def jitter_tolerance(params, half_rate=False):
    from model import jtol

    return jtol.bench_figures(params, half_rate)


def run_blocks(corner):
    ring = bench("vco").Bench(corner)
    table = bench("vco").VcoTable(corner, bench=ring)
    figures, loop, steps, pad, failures = measure_blocks(corner, ring, table)
    if failures:
        return failures
    params = model_params(corner, figures, table, steps, loop)
    show(bench("phase_loop").replay_figures(params, loop["vote_sequence"]))

    def ami(half_rate):
        name = "half_ami" if half_rate else "ami"
        try:
            show(timed(name, ami_agreement, params, pad, half_rate))
        except Exception:
            failures.append(name)
            with _print_lock:
                print(f"AMI comparison at {'1' if half_rate else '2'} Gb/s failed:", file=sys.stderr)
                traceback.print_exc()

    cases, *tolerances, _, _ = spice.parallel([
        lambda: timed("model_cases", bench("cdr").measure, corner, params),
        lambda: timed("jtol", jitter_tolerance, params),
        lambda: timed("half_jtol", jitter_tolerance, params, True),
        lambda: ami(False),
        lambda: ami(True)])
    show(cases)
    for figures in tolerances:
        show(figures)
    return failures


# ---------------------------------------------------------------------------
# Lane
# ---------------------------------------------------------------------------

def lane_blocks(corner, ring, table):
    """The block figures and step responses that the model's cold lock needs, without the
    whole characterisation, and the front end's eye centres at 2 and 1 Gb/s, each in its own
    UI. The phase loop is left to run beside the lane's start and transients."""
    vco = bench("vco")
    eye = importlib.import_module("benches.eye_timing")
    handoffs = {name: Handoff(f"block bench {name}") for name in ("slicer", "pulse")}

    def given(name, call):
        result = None
        try:
            result = call()
        finally:
            handoffs[name].give(result)
        return result

    def ring_chain():
        # the lane measures no bbpd otherwise, so its vote run goes beside the operating point
        (band, vctrl, result, (up, dn)), votes = spice.parallel([
            lambda: timed("vco", operating_point, corner, ring),
            lambda: timed("digital_votes", bench("digital").votes, corner)])
        figures = {"vco_band": band, "vco_vctrl_500": vctrl,
                   "clkbuf_delay_ps": 1e12 * result["delay"],
                   "vco_f_confirm_mhz": result["f"] / 1e6,
                   "vco_prop_step_pct": 100 * up, "vco_dn_step_pct": 100 * dn,
                   "bbpd_latency_ui": votes["bbpd_latency_ui"]}
        start, _, balanced = spice.parallel([
            lambda: timed("vco_start", vco.start_run, ring, band, vctrl),
            lambda: timed("vco_table", table.prefetch, band),
            lambda: timed("balance", bench("balance").measure, corner, band, vctrl,
                          handoffs["pulse"].take(),
                          1e-12 * handoffs["slicer"].take()["slicer_aperture_ps"],
                          result["delay"])])
        figures["vco_start_ns"] = 1e9 * start
        figures.update(bench("balance").figures(balanced, result["delay"]))
        show({"start_guess_up_pct": 100 * up, "start_guess_dn_pct": 100 * dn})
        return figures

    def aperture():
        return {"slicer_aperture_ps": 1e12 * timed("slicer", bench("slicer").aperture, corner)}

    results = spice.parallel([
        lambda: timed("frontend", bench("frontend").measure, corner),
        lambda: given("slicer", aperture),
        lambda: timed("digital", bench("digital").timing, corner),
        lambda: timed("loop", bench("loop").measure, corner),
        lambda: given("pulse", lambda: timed("pulse", bench("pulse").measure, corner)),
        lambda: timed("eye_centre", eye.centre, corner),
        lambda: timed("half_eye_centre", eye.centre, corner, lane.HALF_UI),
        ring_chain])
    *blocks, steps, centre, half_centre, ring_figures = results
    figures = {}
    for result in blocks:
        figures.update(result)
    figures.update(ring_figures)
    show(figures)
    return figures, steps, (centre, half_centre)


def settled_ring(corner, ring, band, params, drop):
    """vctrl, confirming run, frequency and node voltages of the ring settled on `band`."""
    vco = bench("vco")
    target = vco.F_TARGET / (1 + params.random_offset)
    return vco.tune_settled(corner, band, target, drop, bench=ring)


def start_state(corner, ring, lock, params, centre, drop, half_rate=False, settled=None):
    """Band, C1 voltage, ring .ic and sampling phase from the logic's cold lock on the model.

    The ring and its vote path settle under balanced random votes at the lane's supply at its
    start (`drop` below the corner's), so the lane starts at its own mean frequency. `settled`,
    a settle run already made on the lock's band, is taken in place of a new one.
    """
    band = int(lock["band"])
    shared = settled is not None and settled[0] == band
    if not shared:
        settled = (band, settled_ring(corner, ring, band, params, drop))
    vctrl, ring_run, frequency, nodes = settled[1]
    state = lane.StartState(band=band, vctrl=vctrl, ic=nodes,
                            clock_delay=ring_run["delay"], aperture=params.aperture,
                            eye_centre=centre, sample_phase=float(lock["phase_ui"]),
                            half_rate=half_rate)
    figures = {"start_band": band, "start_vctrl_v": vctrl, "start_model_vctrl_v": lock["vctrl"],
               "start_phase_ui": state.sample_phase, "start_ready_phase_ui": lock["ready_phase_ui"],
               "start_phase_last_ui": lock["phase_last_ui"],
               "start_settled_vctrl_v": lock["settled_vctrl"],
               "start_confirm_mhz": ring_run["f"] / 1e6,
               "start_freq_mhz": frequency / 1e6, "start_clock_delay_ps": 1e12 * ring_run["delay"],
               "start_aperture_ps": 1e12 * params.aperture, "start_eye_centre_ui": centre,
               "start_supply_drop_mv": 1e3 * drop}
    if half_rate:
        figures["start_settle_shared"] = float(shared)
    show(figures, "half_" if half_rate else "")
    return state, settled


def model_agreement(params, state, figures, seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED)):
    from model import compare

    victim, aggressor = lane.bits(*seeds)
    model = compare.lane_figures(params, victim, aggressor, state.sample_phase,
                                 settle=lane.SETTLE_BITS, check=lane.CHECK_BITS, band=state.band,
                                 half_rate=state.half_rate)
    out = {f"model_{name}": value for name, value in model.items()}
    out["model_eye_error_pct"] = measure.agreement_pct(model["eye_height_mv"],
                                                       figures["eye_height_mv"])
    out["model_margin_error_pct"] = measure.agreement_pct(model["sampling_margin_ui"],
                                                          figures["sampling_margin_ui"])
    out["model_lock_point_error_ui"] = model["lock_point_ui"] - figures["lock_point_ui"]
    return out


def prepare_lane(corner, then=None, half=None):
    """Model parameters with the phase loop, the lane's start states, then(state) and, when
    given, half(half_state) at 1 Gb/s; returns the parameters, both states and both results.

    The start states come from the logic's cold locks on the model, at each rate, with the
    phase loop taken from the static vote steps and the bbpd's own latency
    (cdr.static_phase_loop, saved as start_params.json), so that the phase-loop bench, the
    longest serial run before the lane, runs beside the starts and the transients in place of
    before them. The ring runs at 500 MHz at both rates, so the 1 Gb/s start takes the 2 Gb/s
    start's settle run and supply drop when its lock ends on the same band. The parameters
    returned, saved as model_params.json, carry the phase-loop bench's figures.
    """
    cdr = bench("cdr")
    ring = bench("vco").Bench(corner)
    table = bench("vco").VcoTable(corner, bench=ring)
    figures, steps, (centre, half_centre) = lane_blocks(corner, ring, table)
    band, vctrl = int(figures["vco_band"]), figures["vco_vctrl_500"]

    def started():
        start = model_params(corner, figures, table, steps, cdr.static_phase_loop(figures),
                             name="start_params.json")
        drop = Handoff("the lane's supply drop")
        settled = Handoff("the 2 Gb/s start's settle run")

        # the supply hardly depends on the band, so its run goes beside the cold locks
        def supply():
            value = None
            try:
                value = timed("start_supply", lane.supply_drop, corner, band, vctrl)
            finally:
                drop.give(value)

        def full_rate():
            ring_run = None
            try:
                lock = timed("cold_lock", cdr.lock_state, corner, start)
                state, ring_run = timed("start_state", start_state, corner, ring, lock, start,
                                        centre, drop.take())
            finally:
                settled.give(ring_run)
            return state, (then(state) if then is not None else None)

        def half_rate():
            lock = timed("half_cold_lock", cdr.lock_state, corner, start, half_rate=True)
            state, _ = timed("half_start_state", start_state, corner, ring, lock, start,
                             half_centre, drop.take(), True, settled.take())
            return state, half(state)

        calls = [full_rate, supply] + ([half_rate] if half is not None else [])
        full, _, *rest = spice.parallel(calls)
        return full, (rest[0] if rest else (None, None))

    loop, ((state, after), (half_state, half_after)) = spice.parallel([
        lambda: run_phase_loop(corner, band, vctrl, figures["bbpd_latency_ui"],
                               step_guess(figures)),
        started])
    show(bench("phase_loop").figures(loop))
    params = model_params(corner, figures, table, steps, loop)
    return params, state, after, half_state, half_after


def ami_lane_agreement(params, state, figures, pad_responses,
                       seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED)):
    """The AMI model against the transistor lane, fed the channel at the pads from the lane's
    band and start phase."""
    from model import ami

    return ami.lane_agreement(params, ami.PadSteps.from_responses(pad_responses), figures,
                              state.sample_phase, state.band, seeds)


def run_lane(corner, seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED)):
    failures = []

    # the pad steps are ideal elements and the channel, a few seconds beside the block runs
    def pad_steps():
        try:
            return timed("pulse_pad", bench("pulse").measure_pad, corner)
        except Exception:
            with _print_lock:
                print("block bench pulse_pad failed:", file=sys.stderr)
                traceback.print_exc()
            return None

    def transient(label):
        return lambda state: timed(label, lane.run, corner, state, "2p", "20p", seeds)

    (params, state, (_, figures), half_state, (_, half_figures)), pad = spice.parallel([
        lambda: prepare_lane(corner, transient("lane"), transient("lane_half")),
        pad_steps])
    show(figures)
    show(model_agreement(params, state, figures, seeds))
    show(half_figures, "half_")
    show(model_agreement(params, half_state, half_figures, seeds), "half_")

    # the AMI figures are for information, but a comparison that can't run fails the bench
    try:
        show(timed("ami_lane", ami_lane_agreement, params, state, figures, pad, seeds))
    except Exception:
        failures.append("ami_lane")
        with _print_lock:
            print("AMI comparison with the lane failed:", file=sys.stderr)
            traceback.print_exc()
    return failures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: okapi_bench.py blocks|lane", file=sys.stderr)
        return 2
    spice.on_stop()
    os.nice(NICENESS[argv[1]])
    corner = spice.corner_from_env()
    start, wall = spice.cpu_seconds(), time.monotonic()
    try:
        failures = run_blocks(corner) if argv[1] == "blocks" else run_lane(corner)
    except Exception:
        traceback.print_exc()
        return 1
    show({"cpu_total_s": spice.cpu_seconds() - start, "wall_total_s": time.monotonic() - wall,
          "workers": spice.workers()})
    if failures:
        print("failed block benches: " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
