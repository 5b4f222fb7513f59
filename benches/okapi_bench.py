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

from okapi import lane, spice  # noqa: E402

BLOCK_BENCHES = ["frontend", "slicer", "vco", "digital", "loop"]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run_blocks(corner):
    failures = []
    for name in BLOCK_BENCHES:
        start = spice.cpu_seconds()
        try:
            module = importlib.import_module(f"benches.blocks.{name}")
            show(module.measure(corner))
        except Exception:
            failures.append(name)
            print(f"block bench {name} failed:", file=sys.stderr)
            traceback.print_exc()
        print(f"cpu_{name}_s = {spice.cpu_seconds() - start:.1f}")
    return failures


def start_state(corner):
    """Band, C1 voltage, ring .ic and sampling timing from the block runs at this corner."""
    vco = importlib.import_module("benches.blocks.vco")
    slicer = importlib.import_module("benches.blocks.slicer")
    eye = importlib.import_module("benches.eye_timing")

    band, vctrl, ring = vco.lane_operating_point(corner)
    frequency, nodes = vco.start_state(corner, band, vctrl)
    aperture = slicer.aperture(corner)
    centre = eye.centre(corner)

    # the lane names the ring's outputs o0..o7 and the phases ph0..ph7 as its own nets
    state = lane.StartState(band=band, vctrl=vctrl, ic=nodes,
                            clock_delay=ring["delay"], aperture=aperture,
                            eye_centre=centre)
    show({"start_band": band, "start_vctrl_v": vctrl, "start_confirm_mhz": ring["f"] / 1e6,
          "start_freq_mhz": frequency / 1e6, "start_clock_delay_ps": 1e12 * ring["delay"],
          "start_aperture_ps": 1e12 * aperture, "start_eye_centre_ui": centre})
    return state


def run_lane(corner):
    start = spice.cpu_seconds()
    state = start_state(corner)
    print(f"cpu_start_state_s = {spice.cpu_seconds() - start:.1f}")
    start = spice.cpu_seconds()
    _, figures = lane.run(corner, state)
    show(figures)
    print(f"cpu_lane_s = {spice.cpu_seconds() - start:.1f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        print("usage: okapi_bench.py blocks|lane", file=sys.stderr)
        return 2
    corner = spice.corner_from_env()
    start = spice.cpu_seconds()
    if argv[1] == "blocks":
        failures = run_blocks(corner)
        print(f"cpu_total_s = {spice.cpu_seconds() - start:.1f}")
        if failures:
            print("failed block benches: " + ", ".join(failures), file=sys.stderr)
            return 1
        return 0
    try:
        run_lane(corner)
    except Exception:
        traceback.print_exc()
        return 1
    print(f"cpu_total_s = {spice.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
