#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py  slicer-input eye of the transistor lane
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import okapi_bench  # noqa: E402
from okapi import lane, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the lane's slicer-input eye")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "eye_tt.png"))
    args = parser.parse_args()

    corner = spice.corner_from_env(workdir=ROOT / "build" / "plot_eye" / args.corner,
                                   corner=args.corner)
    _, state = okapi_bench.prepare_lane(corner)
    data, figures = lane.run(corner, state)
    delay = lane.data_delay(state)

    t = data["time"]
    vs = 1e3 * (data["v(xlane.vs_p)"] - data["v(xlane.vs_n)"])
    start = delay + lane.SETTLE_BITS * lane.UI
    stop = start + lane.CHECK_BITS * lane.UI
    window = (t >= start) & (t <= stop)
    phase = ((t[window] - start) / lane.UI) % 2.0

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    order = np.argsort(t[window])
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for segment in np.split(np.arange(order.size), breaks):
        ax.plot(phase[order][segment], vs[window][order][segment], color="tab:blue", lw=0.5,
                alpha=0.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("vs_p - vs_n (mV)")
    ax.set_title(f"Slicer-input eye, {args.corner}, schematic lane", fontsize=10)
    ax.grid(alpha=0.3)
    caption = (f"{lane.CHECK_BITS} PRBS7 bits after {lane.SETTLE_BITS} settling bits, "
               f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
               f"{figures['bit_errors']} errors.\nMade by benches/plot_eye.py from an ngspice "
               f"transient of the schematic lane.")
    fig.text(0.01, 0.01, caption, fontsize=6.5)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(args.out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
