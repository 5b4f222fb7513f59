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


def from_run(run, corner):
    """Waveform, figures and launch delay of a sign-off run's lane at one corner."""
    from okapi import datasheet

    folder = Path(run) / "spec" / "lane" / corner
    figures = datasheet.read_figures(folder / "command.log")
    state = lane.StartState(band=int(figures["start_band"]), vctrl=figures["start_vctrl_v"],
                            clock_delay=1e-12 * figures["start_clock_delay_ps"],
                            aperture=1e-12 * figures["start_aperture_ps"],
                            eye_centre=figures["start_eye_centre_ui"],
                            sample_phase=figures["start_phase_ui"])
    return spice.read_wrdata(folder / "lane" / "out.txt"), figures, lane.data_delay(state)


def main():
    parser = argparse.ArgumentParser(description="plot the lane's slicer-input eye")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="a sign-off run's folder (build/signoff/okapi) to plot "
                                      "from instead of simulating")
    parser.add_argument("--label", default="schematic lane",
                        help="what was simulated, for the title")
    parser.add_argument("--commit", default="", help="the commit of the sign-off run")
    parser.add_argument("--out", default=str(ROOT / "build" / "eye.png"))
    args = parser.parse_args()

    if args.run:
        data, figures, delay = from_run(args.run, args.corner)
        made = f"the lane transient of the sign-off run of commit {args.commit or 'unnamed'}"
    else:
        corner = spice.corner_from_env(workdir=ROOT / "build" / "plot_eye" / args.corner,
                                       corner=args.corner)
        _, state, _ = okapi_bench.prepare_lane(corner)
        data, figures = lane.run(corner, state)
        delay = lane.data_delay(state)
        made = "an ngspice transient of the lane"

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
    ax.set_title(f"Slicer-input eye, {args.corner}, {args.label}", fontsize=10)
    ax.grid(alpha=0.3)
    caption = (f"{lane.CHECK_BITS} PRBS7 bits after {lane.SETTLE_BITS} settling bits, "
               f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
               f"{figures['bit_errors']:.0f} errors.\nMade by benches/plot_eye.py from {made}.")
    fig.text(0.01, 0.01, caption, fontsize=6.5)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(args.out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
