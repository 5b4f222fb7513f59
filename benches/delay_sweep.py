#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# delay_sweep.py  lane with the data delay offset
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import okapi_bench  # noqa: E402
from okapi import lane, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="run the lane with the data delay offset")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--offsets", default="-0.25,0.25", help="offsets in UI, comma separated")
    args = parser.parse_args()

    work = ROOT / "build" / "delay_sweep" / args.corner
    corner = spice.corner_from_env(workdir=work, corner=args.corner)
    state = okapi_bench.start_state(corner)
    failed = False
    for offset in (float(x) for x in args.offsets.split(",")):
        # a later eye centre means an earlier launch, so the data arrives early by `offset`
        shifted = dataclasses.replace(state, eye_centre=state.eye_centre + offset)
        corner.workdir = work / f"offset_{offset:+.2f}"
        corner.workdir.mkdir(parents=True, exist_ok=True)
        try:
            _, figures = lane.run(corner, shifted)
        except Exception as err:
            print(f"offset {offset:+.2f} UI: failed: {err}")
            failed = True
            continue
        line = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        print(f"offset {offset:+.2f} UI: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
