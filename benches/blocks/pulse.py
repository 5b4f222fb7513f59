# ---------------------------------------------------------------------------
# pulse.py  front-end step responses at the slicer input
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from benches import eye_timing
from benches.blocks import block_corner
from okapi import measure as waveform
from okapi import spice, tx

BLOCKS = ["rx_pad", "term", "ctle", "slicer", "bias"]

UI             = tx.UI_S
DELAY          = 1e-9
SETTLE_BITS    = 40
VICTIM_BITS    = 60
AGGRESSOR_BITS = 60
GRID           = 5e-12
LEVEL_SPAN     = 2e-9

DATA           = "pulse_data.spice"

# The bench couples each transmitter through 10 nF into about 104 ohm per side (source, channel
# and termination), a high pass of about 1 us.
COUPLING_TAU = tx.AC_COUPLE_F * (tx.SOURCE_OHMS + 50.0 + 4.0)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def stimulus():
    """Victim and aggressor bits: both low, then a victim step, then an aggressor step."""
    total = SETTLE_BITS + VICTIM_BITS + AGGRESSOR_BITS
    victim = [0] * SETTLE_BITS + [1] * (VICTIM_BITS + AGGRESSOR_BITS)
    aggressor = [0] * (SETTLE_BITS + VICTIM_BITS) + [1] * AGGRESSOR_BITS
    assert len(victim) == len(aggressor) == total
    return victim, aggressor


def step_times():
    victim = DELAY + SETTLE_BITS * UI
    aggressor = victim + VICTIM_BITS * UI
    return victim, aggressor, aggressor + AGGRESSOR_BITS * UI


# ---------------------------------------------------------------------------
# Waveform processing
# ---------------------------------------------------------------------------

def undo_coupling(t, v, v_rest, tau=COUPLING_TAU):
    """Invert a first-order high pass of time constant tau: v + (1/tau) * integral of (v - v_rest)."""
    t, v = waveform.check_wave(t, v)
    if not tau > 0:
        raise ValueError("coupling time constant must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1] - 2 * v_rest) * np.diff(t))))
    return v + area / tau


def level_before(t, v, edge, span=LEVEL_SPAN):
    """Mean of v over the span that ends 0.1 ns before the launch of an edge."""
    keep = (t >= edge - span - 0.1e-9) & (t <= edge - 0.1e-9)
    if np.count_nonzero(keep) < 3:
        raise waveform.MeasureError(f"no settled level before {edge:g} s")
    return float(np.mean(v[keep]))


def step_response(t, v, edge, length, grid=GRID):
    """v minus its settled level before the edge, on a uniform grid from the edge's launch."""
    if edge + length > t[-1] + 1e-15:
        raise waveform.MeasureError("the run ends before the step response does")
    times = edge + np.arange(int(round(length / grid))) * grid
    return np.interp(times, t, v) - level_before(t, v, edge)


def responses(t, vs, grid=GRID):
    """Step responses and DC levels from the front end's differential output."""
    t, vs = waveform.check_wave(t, vs)
    victim_edge, aggressor_edge, stop = step_times()
    if t[0] > 0 or t[-1] < stop - 1e-15:
        raise waveform.MeasureError("the run does not cover both steps")
    zero = level_before(t, vs, DELAY, span=0.5e-9)
    flat = undo_coupling(t, vs, zero)
    victim = step_response(t, flat, victim_edge, aggressor_edge - victim_edge, grid)
    aggressor = step_response(t, flat, aggressor_edge, stop - aggressor_edge, grid)
    low = level_before(t, flat, victim_edge)
    high = level_before(t, flat, aggressor_edge)
    if not high - low > 0:
        raise waveform.MeasureError("the victim step does not raise vs_p - vs_n")
    return {"dt": grid, "victim": victim, "aggressor": aggressor,
            "level_zero": zero, "level_low": low, "level_high": high}


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def _corner(corner, workdir=None):
    return block_corner(corner, "pulse", BLOCKS, workdir)


def stimulus_text():
    """Bench transmitters and channel driven with stimulus(), ending at rxp and rxn."""
    victim, aggressor = stimulus()
    return tx.bench_text(victim, aggressor, DELAY, rx_p="rxp", rx_n="rxn", ui=UI, vdd_node=None)


def hand_files():
    """Generated includes of the pulse and pulse_pad decks for a run by hand."""
    return {DATA: stimulus_text()}


def measure(corner, workdir=None):
    """Victim and aggressor step responses of the transistor front end at vs_p - vs_n.

    The bench transmitters drive channel/channel.sp, rx_pad, term and the ctle loaded by eight
    slicers resting in reset, the front end that benches/eye_timing.py also runs (deck include
    frontend_rx.spice). Both transmitters rest at 0 and go low, the victim steps high after
    20 ns, and the aggressor 30 ns later. Each response is taken from its transmitter's 50 %
    crossing on a 5 ps grid for 30 ns, less the level settled before it, after the 1 us high
    pass of the bench's coupling capacitors has been undone. The victim step swings the full
    800 mVppd, so its settled value carries the ctle's mild compression at DC, and a linear sum
    of these steps reproduces the long-run levels of the lane. The levels are those at rest
    (both transmitters at 0), all low and victim high.
    """
    c = _corner(corner, workdir)
    spice.require_cells(c, BLOCKS)
    *_, stop = step_times()
    files = {**eye_timing.front_end_files(), **hand_files()}
    data = spice.run_deck(c, "pulse", "pulse", {"tstop": stop + 0.1e-9}, files=files)
    out = responses(data["time"], data["v(vs_p)"] - data["v(vs_n)"])
    out.update(corner=c.name, vdd=c.vdd, ui=UI)
    return out


def measure_pad(corner, workdir=None):
    """Victim and aggressor step responses at the pads, the input that an AMI host hands the
    receive model, taken as measure() takes them at the slicer input. The pads are loaded as
    ami/okapi_rx.ibs loads them, C_comp and 50 ohm per side to AC ground, with ideal elements
    only, so no corner bears on it."""
    c = _corner(corner, workdir)
    *_, stop = step_times()
    params = {"tstop": stop + 0.1e-9, "cpad": tx.PAD_F, "rterm": tx.TERM_OHMS}
    data = spice.run_deck(c, "pulse_pad", "pulse_pad", params, files=hand_files())
    return responses(data["time"], data["v(rxp)"] - data["v(rxn)"])


def figures(steps):
    """Printed figures of the step responses."""
    victim = np.asarray(steps["victim"])
    dt = steps["dt"]
    swing = steps["level_high"] - steps["level_low"]
    crossing = np.nonzero(victim >= 0.5 * swing)[0]
    if crossing.size == 0:
        raise waveform.MeasureError("victim step never reaches half its swing")
    pulse = victim - np.concatenate((np.zeros(int(round(UI / dt))), victim))[:victim.size]
    return {"pulse_swing_mvppd": 1e3 * swing,
            "pulse_delay_ps": 1e12 * float(crossing[0] * dt),
            "pulse_peak_mv": 1e3 * float(pulse.max()),
            "pulse_aggressor_peak_mv": 1e3 * float(np.max(np.abs(steps["aggressor"]))),
            "pulse_rest_mv": 1e3 * steps["level_zero"]}


if __name__ == "__main__":
    import sys
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    work = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else None
    start = spice.cpu_seconds()
    result = measure(name, work)
    for key, value in figures(result).items():
        print(f"{key:26s} {value:10.4g}")
    print(f"{'cpu_seconds':26s} {spice.cpu_seconds() - start:10.1f}")
