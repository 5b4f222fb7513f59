#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py  training traces and margin scan from the model
# ---------------------------------------------------------------------------
import argparse
import csv
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402
from model import waveform  # noqa: E402
from model.params import Params  # noqa: E402
from okapi import prbs  # noqa: E402

STATES        = ["OFF", "START", "SEARCH", "PLL", "LOCK", "TRACK", "READY", "IDLE", "FAIL"]
READY         = STATES.index("READY")
TRACE_COLUMNS = ("time_us", "state", "band", "vctrl", "phase_ui")
SSC_HZ        = 33e3
SSC_PERIODS   = 2
PARAMS        = "tests/cases/nominal_params.json"


# ---------------------------------------------------------------------------
# Training trace
# ---------------------------------------------------------------------------

def read_trace(path, after_ready_us=None):
    """Rows of a logic bench trace up to the end of the first cold lock, or up to after_ready_us
    past its ready when that is given."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    missing = [name for name in TRACE_COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    first = []
    ready_us = None
    for number, row in enumerate(rows, 2):
        try:
            state, time_us = int(row["state"]), float(row["time_us"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}, line {number}: no state or time") from None
        if ready_us is not None and state != READY:
            break
        if ready_us is None and state == READY:
            ready_us = time_us
        if after_ready_us is not None and ready_us is not None \
                and time_us > ready_us + after_ready_us:
            return first
        first.append(row)

    if ready_us is None:
        raise ValueError(f"{path}: the trace never reaches READY")
    if after_ready_us is not None:
        raise ValueError(f"{path}: ready holds for less than {after_ready_us:.1f} us")
    return first


def column(rows, name):
    return np.array([float(row[name]) if row[name] not in ("", "None") else np.nan
                     for row in rows])


def plot_trace(rows, title, note, out, vctrl_limits=None):
    t = column(rows, "time_us")
    vctrl = column(rows, "vctrl")
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 6.0), dpi=110, sharex=True)
    axes[0].step(t, column(rows, "state"), where="post", color="tab:blue")
    axes[0].set_yticks(range(7))
    axes[0].set_yticklabels(STATES[:7], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(t, column(rows, "band"), where="post", color="tab:orange")
    axes[1].set_ylabel("band")
    axes[2].plot(t, vctrl, color="tab:green", lw=0.8)
    axes[2].set_ylabel("vctrl (V)")
    if vctrl_limits is not None:
        axes[2].set_ylim(*vctrl_limits)
        if np.nanmax(vctrl) > vctrl_limits[1]:
            axes[2].text(0.99, 0.92, f"peak {np.nanmax(vctrl):.2f} V off the scale",
                         transform=axes[2].transAxes, ha="right", va="top", fontsize=7)
    axes[3].plot(t, column(rows, "phase_ui"), color="tab:red", lw=0.8)
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_xlabel("time from enable (us)")
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)

    lines = textwrap.wrap(note, 125)
    fig.text(0.01, 0.005, "\n".join(lines), fontsize=6.5)
    fig.tight_layout(rect=(0, 0.018 * len(lines) + 0.01, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_training(trace, figures, out, params=PARAMS):
    plot_trace(read_trace(trace),
               f"Cold lock on the model with the logic, ready at {figures['cold_lock_us']:.1f} us "
               "(worst of five data starts)",
               f"Model with the logic: benches/logic.py case cold_lock on {params} (tt), first "
               "data start, made by benches/plot_model.py.", out)


def plot_training_ssc(trace, figures, out, params=PARAMS):
    rows = read_trace(trace, SSC_PERIODS * 1e6 / SSC_HZ)

    # scale vctrl to the tracking after ready, so that the spread's triangle stands out
    tracking = column([row for row in rows if int(row["state"]) == READY], "vctrl")
    low, high = np.nanmin(tracking), np.nanmax(tracking)
    margin = 0.5 * (high - low)
    plot_trace(rows,
               f"Cold lock under the spread on the model with the logic, ready at "
               f"{figures['ssc_track_lock_us']:.1f} us",
               f"Model with the logic: benches/logic.py case ssc_track on {params} (tt), "
               "first run, data spread down by 5000 ppm at 33 kHz starting at the top of the "
               f"triangle, shown for {SSC_PERIODS} periods of the spread after ready, made by "
               "benches/plot_model.py.", out, (low - margin, high + margin))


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
               label=f"mean sampling phase, settled after ready ({lock_phase:+.3f} UI)")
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


def case_figures(out, case, lock_figure):
    """Figures of a passed case that holds a lock time; raises ValueError otherwise."""
    record = logic.read_case(Path(out) / f"{case}.json", case)
    if not record["passed"]:
        raise ValueError(f"{case} failed, so its trace is not plotted")
    logic.case_figure(record, lock_figure)
    return record["figures"]


def main():
    parser = argparse.ArgumentParser(description="training traces and margin scan from the model")
    parser.add_argument("--params", default=str(ROOT / PARAMS))
    parser.add_argument("--out", default=str(ROOT / "build" / "plot_model"))
    args = parser.parse_args()

    out = Path(args.out)
    params = os.path.relpath(Path(args.params).resolve(), ROOT)
    subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--params", args.params,
                    "--cases", "cold_lock,ssc_track", "--out", str(out)], cwd=ROOT, check=True)
    try:
        cold = case_figures(out, "cold_lock", "cold_lock_us")
        spread = case_figures(out, "ssc_track", "ssc_track_lock_us")
    except ValueError as error:
        raise SystemExit(f"plot_model.py: {error}") from None

    plot_training(out / "cold_lock_trace.csv", cold, ROOT / "doc" / "training_tt.png", params)
    plot_training_ssc(out / "ssc_track_trace.csv", spread, ROOT / "doc" / "training_ssc_tt.png",
                      params)
    plot_margin(Params.load(args.params), float(cold["lock_settled_phase_ui"]),
                ROOT / "doc" / "margin_tt.png")


if __name__ == "__main__":
    main()
