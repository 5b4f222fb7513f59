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


def from_run(run, corner, half_rate=False):
    """Waveform, figures and start state of a run's lane at one corner, from a sign-off run's
    folder (build/signoff/okapi) or a bench's own (the --out of signoff sim)."""
    from okapi import datasheet

    folder = Path(run) / "spec" / "lane" / corner
    prefix = "half_" if half_rate else ""
    every = datasheet.read_figures(folder / "command.log")
    figures = {name[len(prefix):]: value for name, value in every.items()
               if name.startswith(prefix)}
    missing = [name for name in ("start_band", "start_vctrl_v", "start_clock_delay_ps",
                                 "start_aperture_ps", "start_eye_centre_ui", "start_phase_ui",
                                 "eye_height_mv", "eye_width_ui", "bit_errors")
               if name not in figures]
    if missing:
        raise SystemExit(f"{folder / 'command.log'} holds no {prefix}{missing[0]}")
    state = lane.StartState(band=int(figures["start_band"]), vctrl=figures["start_vctrl_v"],
                            clock_delay=1e-12 * figures["start_clock_delay_ps"],
                            aperture=1e-12 * figures["start_aperture_ps"],
                            eye_centre=figures["start_eye_centre_ui"],
                            sample_phase=figures["start_phase_ui"], half_rate=half_rate)
    data = spice.read_wrdata(folder / lane.run_folder(half_rate) / "out.txt")
    return data, figures, state


def main():
    parser = argparse.ArgumentParser(description="plot the lane's slicer-input eye")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="a sign-off run's folder (build/signoff/okapi) to plot "
                                      "from instead of simulating")
    parser.add_argument("--label", default="schematic lane",
                        help="what was simulated, for the title")
    parser.add_argument("--commit", default="", help="the commit of the sign-off run")
    parser.add_argument("--half", action="store_true", help="the 1 Gb/s transient")
    parser.add_argument("--out", default=str(ROOT / "build" / "eye.png"))
    args = parser.parse_args()

    rate = "1 Gb/s" if args.half else "2 Gb/s"
    if args.run:
        data, figures, state = from_run(args.run, args.corner, args.half)
        made = (f"the {rate} lane transient of the sign-off run of commit "
                f"{args.commit or 'unnamed'}")
    else:
        corner = spice.corner_from_env(workdir=ROOT / "build" / "plot_eye" / args.corner,
                                       corner=args.corner)
        if args.half:
            _, _, _, state, _ = okapi_bench.prepare_lane(corner, half=lambda state: None)
        else:
            _, state, *_ = okapi_bench.prepare_lane(corner)
        data, figures = lane.run(corner, state)
        made = f"an ngspice transient of the lane at {rate}"

    t = data["time"]
    vs = 1e3 * (data["v(xlane.vs_p)"] - data["v(xlane.vs_n)"])
    start = lane.data_delay(state) + lane.SETTLE_BITS * state.ui
    stop = start + lane.CHECK_BITS * state.ui
    window = (t >= start) & (t <= stop)
    phase = ((t[window] - start) / state.ui) % 2.0

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    order = np.argsort(t[window])
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for segment in np.split(np.arange(order.size), breaks):
        ax.plot(phase[order][segment], vs[window][order][segment], color="tab:blue", lw=0.5,
                alpha=0.5)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("vs_p - vs_n (mV)")
    ax.set_title(f"Slicer-input eye at {rate}, {args.corner}, {args.label}", fontsize=10)
    ax.grid(alpha=0.3)
    caption = (f"{lane.CHECK_BITS} PRBS7 bits of {1e12 * state.ui:.0f} ps after "
               f"{lane.SETTLE_BITS} settling bits, "
               f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
               f"{figures['bit_errors']:.0f} errors.\nMade by benches/plot_eye.py from {made}.")
    fig.text(0.01, 0.01, caption, fontsize=6.5)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig(args.out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
