#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# okapi_bench.py  blocks and lane benches at one corner
# ---------------------------------------------------------------------------
import importlib
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okapi import lane, measure, spice  # noqa: E402

BLOCK_BENCHES = ["frontend", "slicer", "vco", "digital", "loop"]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def bench(name):
    return importlib.import_module(f"benches.blocks.{name}")


def timed(label, action, *args):
    start = spice.cpu_seconds()
    try:
        return action(*args)
    finally:
        print(f"cpu_{label}_s = {spice.cpu_seconds() - start:.1f}")


# ---------------------------------------------------------------------------
# Block measurements and the model's parameters
# ---------------------------------------------------------------------------

def measure_blocks(corner):
    """Every block bench at this corner; returns all figures and the benches that failed."""
    figures, failures = {}, []
    for name in BLOCK_BENCHES:
        try:
            result = timed(name, bench(name).measure, corner)
        except Exception:
            failures.append(name)
            print(f"block bench {name} failed:", file=sys.stderr)
            traceback.print_exc()
            continue
        show(result)
        figures.update(result)
    return figures, failures


def lane_blocks(corner):
    """The block figures that the model's cold lock needs, without the whole characterisation."""
    vco = bench("vco")
    figures = {}
    figures.update(timed("frontend", bench("frontend").measure, corner))
    figures["slicer_aperture_ps"] = 1e12 * timed("slicer", bench("slicer").aperture, corner)

    def ring():
        band, vctrl, result = vco.lane_operating_point(corner)
        start = vco.start_run(vco.Bench(corner), band, vctrl)
        return {"vco_band": band, "vco_vctrl_500": vctrl,
                "clkbuf_delay_ps": 1e12 * result["delay"], "vco_start_ns": 1e9 * start}
    figures.update(timed("vco", ring))
    figures.update(timed("digital", bench("digital").timing, corner))
    figures.update(timed("loop", bench("loop").measure, corner))
    show(figures)
    return figures


def model_params(corner, figures):
    """The model's parameters from this corner's block figures and its own transistor runs."""
    from model.params import Params

    table = bench("vco").VcoTable(corner)
    steps = timed("pulse", bench("pulse").measure, corner)
    phase_loop = bench("phase_loop")
    loop = timed("phase_loop", phase_loop.measure, corner,
                 int(figures["vco_band"]), float(figures["vco_vctrl_500"]))
    show(phase_loop.figures(loop))
    params = timed("params", Params.from_blocks, figures, table, steps, loop)
    show(table.figures())
    params.save(corner.workdir / "model_params.json")
    return params


def ami_agreement(corner, params):
    """The AMI model against the bit-by-bit model, fed the channel at the pads."""
    from model import ami

    pad = ami.PadSteps.from_responses(bench("pulse").measure_pad(corner))
    return ami.agreement(params, pad)


def jitter_tolerance(params):
    from model import jtol

    return jtol.bench_figures(params)


def run_blocks(corner):
    figures, failures = measure_blocks(corner)
    if failures:
        return failures
    params = model_params(corner, figures)
    try:
        show(timed("ami", ami_agreement, corner, params))
    except Exception:
        failures.append("ami")
        print("AMI comparison failed:", file=sys.stderr)
        traceback.print_exc()
    show(timed("model_cases", bench("cdr").measure, corner, params))
    show(timed("jtol", jitter_tolerance, params))
    return failures


# ---------------------------------------------------------------------------
# Lane
# ---------------------------------------------------------------------------

def start_state(corner, lock, params):
    """Band, C1 voltage, ring .ic and sampling phase from the logic's cold lock on the model."""
    vco = bench("vco")
    eye = importlib.import_module("benches.eye_timing")

    # the ring runs at its mean under random votes, so its static frequency sits off 500 MHz
    band = int(lock["band"])
    target = vco.F_TARGET / (1 + params.random_offset)
    vctrl, ring = vco.tune_band(corner, band, target)
    frequency, nodes = vco.start_state(corner, band, vctrl)
    aperture = params.aperture
    centre = eye.centre(corner)

    state = lane.StartState(band=band, vctrl=vctrl, ic=nodes,
                            clock_delay=ring["delay"], aperture=aperture,
                            eye_centre=centre, sample_phase=float(lock["phase_ui"]))
    show({"start_band": band, "start_vctrl_v": vctrl, "start_model_vctrl_v": lock["vctrl"],
          "start_phase_ui": state.sample_phase, "start_confirm_mhz": ring["f"] / 1e6,
          "start_freq_mhz": frequency / 1e6, "start_clock_delay_ps": 1e12 * ring["delay"],
          "start_aperture_ps": 1e12 * aperture, "start_eye_centre_ui": centre})
    return state


def model_agreement(params, state, figures, seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED)):
    from model import compare

    victim, aggressor = lane.bits(*seeds)
    model = compare.lane_figures(params, victim, aggressor, state.sample_phase,
                                 settle=lane.SETTLE_BITS, check=lane.CHECK_BITS, band=state.band)
    out = {f"model_{name}": value for name, value in model.items()}
    out["model_eye_error_pct"] = measure.agreement_pct(model["eye_height_mv"],
                                                       figures["eye_height_mv"])
    out["model_margin_error_pct"] = measure.agreement_pct(model["sampling_margin_ui"],
                                                          figures["sampling_margin_ui"])
    return out


def prepare_lane(corner):
    """Block figures, model parameters, the logic's cold lock and the lane's start state."""
    params = model_params(corner, lane_blocks(corner))
    lock = timed("cold_lock", bench("cdr").lock_state, corner, params)
    state = timed("start_state", start_state, corner, lock, params)
    return params, state


def run_lane(corner, seeds=(lane.VICTIM_SEED, lane.AGGRESSOR_SEED)):
    params, state = prepare_lane(corner)
    _, figures = timed("lane", lane.run, corner, state, "2p", "20p", seeds)
    show(figures)
    show(model_agreement(params, state, figures, seeds))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: okapi_bench.py blocks|lane", file=sys.stderr)
        return 2
    corner = spice.corner_from_env()
    start = spice.cpu_seconds()
    try:
        failures = run_blocks(corner) if argv[1] == "blocks" else run_lane(corner)
    except Exception:
        traceback.print_exc()
        return 1
    print(f"cpu_total_s = {spice.cpu_seconds() - start:.1f}")
    if failures:
        print("failed block benches: " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
