#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py  training trace and margin scan from the model
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import waveform  # noqa: E402
from model.params import Params  # noqa: E402
from okapi import prbs  # noqa: E402

STATES = ["OFF", "START", "SEARCH", "PLL", "LOCK", "TRACK", "READY", "IDLE", "FAIL"]
READY = STATES.index("READY")


# ---------------------------------------------------------------------------
# Training trace
# ---------------------------------------------------------------------------

def read_trace(path):
    """Rows of a logic bench trace up to the end of the first cold lock."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    first = []
    seen_ready = False
    for row in rows:
        state = int(row["state"])
        if seen_ready and state != READY:
            break
        seen_ready |= state == READY
        first.append(row)
    if not seen_ready:
        raise ValueError(f"{path}: the trace never reaches READY")
    return first


def column(rows, name):
    return np.array([float(row[name]) if row[name] not in ("", "None") else np.nan
                     for row in rows])


def plot_training(trace, figures, out):
    rows = read_trace(trace)
    t = column(rows, "time_us")
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 6.0), dpi=110, sharex=True)
    axes[0].step(t, column(rows, "state"), where="post", color="tab:blue")
    axes[0].set_yticks(range(7))
    axes[0].set_yticklabels(STATES[:7], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(t, column(rows, "band"), where="post", color="tab:orange")
    axes[1].set_ylabel("band")
    axes[2].plot(t, column(rows, "vctrl"), color="tab:green")
    axes[2].set_ylabel("vctrl (V)")
    axes[3].plot(t, column(rows, "phase_ui"), color="tab:red")
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time from enable (us)")
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[0].set_title(f"Cold lock on the model with the logic, "
                      f"ready at {figures['cold_lock_us']:.1f} us (worst of five data starts)",
                      fontsize=9)
    fig.text(0.01, 0.005, "Model with the logic: benches/logic.py case cold_lock on "
             "tests/cases/nominal_params.json (tt), first data start, made by "
             "benches/plot_model.py.", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


# ---------------------------------------------------------------------------
# Margin scan
# ---------------------------------------------------------------------------

def opening_scan(values, per_ui, bits):
    """Inner eye opening at every phase step of one UI, over one period of the bits."""
    values = np.asarray(values, dtype=float)[:len(bits) * per_ui]
    bits = np.asarray(bits, dtype=int)
    if values.size != bits.size * per_ui:
        raise ValueError("the waveform does not hold one sample row per bit")
    grid = values.reshape(bits.size, per_ui)
    # the channel and ctle delay a bit by one to two UI, so scan three UI of latency
    scan = []
    for shift in range(3 * per_ui):
        row, offset = divmod(shift, per_ui)
        samples = np.roll(grid[:, offset], -row)
        scan.append(samples[bits == 1].min() - samples[bits == 0].max())
    return np.arange(3 * per_ui) / per_ui, np.array(scan)


def plot_margin(params, lock_phase, out):
    victim = prbs.prbs7(prbs.PERIOD, 0x5A)
    aggressor = prbs.prbs7(prbs.PERIOD, 0x13)
    per_ui = waveform.PER_UI
    values = waveform.periodic(params, victim, aggressor, params.ui, per_ui)
    phases, scan = opening_scan(values, per_ui, victim)
    centre, _ = waveform.eye_centre(values, per_ui, params.ui, victim)
    offset = (phases - centre + 1.5) % 3.0 - 1.5
    order = np.argsort(offset)

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    ax.plot(offset[order], 1e3 * scan[order], color="tab:blue")
    ax.axhline(0, color="k", lw=0.6)
    ax.axvline(lock_phase, color="tab:red", ls="--",
               label=f"sampling phase at ready ({lock_phase:+.3f} UI)")
    ax.set_xlim(-0.75, 0.75)
    ax.set_xlabel("sampling phase from the eye centre (UI)")
    ax.set_ylabel("inner eye opening (mV)")
    ax.set_title("Margin scan of the slicer input on the model, tt", fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, "Model, noise and jitter off, one PRBS7 period with the aggressor; step "
             "responses from benches/blocks/pulse.py at tt\n(tests/cases/nominal_params.json). "
             "Made by benches/plot_model.py.", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="training trace and margin scan from the model")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "nominal_params.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "plot_model"))
    args = parser.parse_args()

    out = Path(args.out)
    subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", args.params,
                    "--cases", "cold_lock", "--out", str(out)], cwd=ROOT, check=True)
    record = json.loads((out / "cold_lock.json").read_text())
    figures = record["figures"]
    if "cold_lock_us" not in figures:
        raise SystemExit("the cold-lock case gave no lock time")

    plot_training(out / "cold_lock_trace.csv", figures, ROOT / "doc" / "training_tt.png")
    plot_margin(Params.load(args.params), float(figures["lock_phase_ui"]),
                ROOT / "doc" / "margin_tt.png")


if __name__ == "__main__":
    main()
