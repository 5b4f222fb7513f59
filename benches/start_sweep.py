#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# start_sweep.py  lane and model from offset start phases
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import okapi_bench  # noqa: E402
from okapi import lane, measure, spice  # noqa: E402

AGREEMENT_UI = 0.03


def seed(text):
    value = int(text, 0)
    if not 0 < value < 128:
        raise argparse.ArgumentTypeError(f"a PRBS7 seed lies in 1..127, not {text}")
    return value


def main():
    parser = argparse.ArgumentParser(description="lane and model from offset start phases")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--offsets", default="-0.25,0,0.25",
                        help="start phase offsets in UI, late positive, comma separated")
    parser.add_argument("--victim", type=seed, default=lane.VICTIM_SEED)
    parser.add_argument("--aggressor", type=seed, default=lane.AGGRESSOR_SEED)
    parser.add_argument("--out", default=None, help="run folder (default build/start_sweep/CORNER)")
    args = parser.parse_args()

    from model import compare

    seeds = (args.victim, args.aggressor)
    work = Path(args.out).resolve() if args.out else ROOT / "build" / "start_sweep" / args.corner
    corner = spice.corner_from_env(workdir=work, corner=args.corner)
    params, state, *_ = okapi_bench.prepare_lane(corner)
    victim, aggressor = lane.bits(*seeds)
    print(f"corner {args.corner}, victim seed {seeds[0]:#04x}, aggressor seed {seeds[1]:#04x}, "
          f"model start phase {state.sample_phase:+.3f} UI")

    failed = False
    for offset in (float(x) for x in args.offsets.split(",")):
        shifted = dataclasses.replace(state, sample_phase=state.sample_phase + offset)
        corner.workdir = work / f"offset_{offset:+.2f}"
        corner.workdir.mkdir(parents=True, exist_ok=True)
        try:
            _, figures = lane.run(corner, shifted, seeds=seeds)
        except Exception as err:
            print(f"offset {offset:+.2f} UI: lane failed: {err}")
            failed = True
            continue
        model = compare.lane_figures(params, victim, aggressor, shifted.sample_phase,
                                     settle=lane.SETTLE_BITS, check=lane.CHECK_BITS,
                                     band=shifted.band)
        gap = model["lock_point_ui"] - figures["lock_point_ui"]
        verdict = "agrees" if abs(gap) <= AGREEMENT_UI else "DISAGREES"
        eye_error = measure.agreement_pct(model["eye_height_mv"], figures["eye_height_mv"])
        margin_error = measure.agreement_pct(model["sampling_margin_ui"],
                                             figures["sampling_margin_ui"])
        print(f"offset {offset:+.2f} UI: lane errors {figures['bit_errors']:.0f} in "
              f"{figures['bits_checked']:.0f}, lock point lane {figures['lock_point_ui']:+.3f} "
              f"model {model['lock_point_ui']:+.3f} UI ({verdict} within {AGREEMENT_UI}), "
              f"walk lane {figures['walk_ui']:+.3f} model {model['walk_ui']:+.3f} UI, "
              f"phase at bit 32 lane {figures['phase_error_bit32_ui']:+.3f} "
              f"model {model['phase_error_bit32_ui']:+.3f} UI, "
              f"margin lane {figures['sampling_margin_ui']:.3f} model {model['sampling_margin_ui']:.3f} UI "
              f"({margin_error:.1f} %), eye lane {figures['eye_height_mv']:.0f} "
              f"model {model['eye_height_mv']:.0f} mV ({eye_error:.1f} %), "
              f"mean frequency over bits 0 to 31 {figures['freq_error_bits0_31_ppm']:+.0f} ppm")
        failed |= abs(gap) > AGREEMENT_UI or figures["bit_errors"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
