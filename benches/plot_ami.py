#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_ami.py  eyes at the pads and out of AMI_GetWave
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

from benches.blocks import pulse  # noqa: E402
from model import ami  # noqa: E402
from model.params import Params  # noqa: E402
from okapi import lane, spice  # noqa: E402


def fold(axis, times, values, start, ui, bits, colour):
    """Two-UI eye of values over bits from start."""
    window = (times >= start) & (times <= start + bits * ui)
    phase = ((times[window] - start) / ui) % 2.0
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for segment in np.split(np.arange(phase.size), breaks):
        axis.plot(phase[segment], 1e3 * values[window][segment], color=colour, lw=0.5, alpha=0.5)
    axis.set_xlabel("time (UI)")
    axis.grid(alpha=0.3)


def main():
    parser = argparse.ArgumentParser(description="plot the AMI model's eye on the lane's bits")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "okapi"),
                        help="a sign-off run's folder, whose blocks bench saved the parameters")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--commit", default="", help="the commit of the sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "ami_eye_tt.png"))
    args = parser.parse_args()

    # host side: the channel at the pads, as the .ibs loads them
    params = Params.load(Path(args.run) / "spec" / "blocks" / args.corner / "model_params.json")
    corner = spice.corner_from_env(workdir=ROOT / "build" / "plot_ami" / args.corner,
                                   corner=args.corner)
    pad = ami.PadSteps.from_responses(pulse.measure_pad(corner))
    front_end, _, _ = ami.fit_front_end(params, pad)
    victim, aggressor = lane.bits()
    ui = params.ui

    # the model, one 64-bit block a call
    times, wave, out, clocks, delay = ami.lane_wave(params, front_end, pad, victim, aggressor, 0.0)

    start = delay + lane.SETTLE_BITS * ui
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharex=True)
    fold(axes[0], times, wave, start, ui, lane.CHECK_BITS, "tab:gray")
    axes[0].set_ylabel("differential (mV)")
    axes[0].set_title("host input at the pads", fontsize=9)
    fold(axes[1], times, np.asarray(out), start, ui, lane.CHECK_BITS, "tab:blue")
    axes[1].set_title("AMI_GetWave output at the slicer input", fontsize=9)
    caption = (f"{lane.CHECK_BITS} PRBS7 bits after {lane.SETTLE_BITS} settling bits at "
               f"{args.corner}, {len(clocks)} clock times returned. Model parameters of the "
               f"sign-off run of commit {args.commit or 'unnamed'}.\nMade by benches/plot_ami.py "
               "through pyibis-ami from build/ami/okapi_rx.so.")
    fig.text(0.01, 0.01, caption, fontsize=6.5)
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
