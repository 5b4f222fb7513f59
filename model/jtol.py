# ---------------------------------------------------------------------------
# jtol.py  jitter tolerance of the locked CDR on the model
# ---------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass
from numbers import Integral, Real

from model.compare import F_TARGET
from model.data import HALF_RATE, DataSource
from model.link import REF_PERIOD, WORD_BITS, Controls, Link, data_bits, prbs7_errors

# assumed jitter and noise
RJ_RMS = 5e-12      # white, Gaussian, on every sampling instant
NOISE_RMS = 0.0     # the model has no voltage noise source
SEED = 1

# counts per trial, in rx_clk cycles of 16 bits
SETTLE_STEPS = 2048
CHECK_STEPS = 16384

# amplitude search
# The upper bound stays below 64 UIpp, beyond which the lock detector could leave READY, and the
# preset lane has no lock detector.
LOW_UIPP = 0.05
HIGH_UIPP = 51.2
STEPS = 10
BENCH_HZ = 10e6
HALF_BENCH_HZ = 5e6
SWEEP_HZ = (1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7)


@dataclass
class Tolerance:
    sj_hz: float
    uipp: float               # largest amplitude with zero errors, 0 when the lower bound failed
    failed_uipp: float | None  # smallest amplitude with errors, None when the upper bound passed
    trials: int
    check_bits: int
    settle_bits: int
    rj_rms: float


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, not {value!r}")
    return int(value)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) \
            or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def bisect(passes, low, high, steps):
    """Largest value in [low, high] for which passes() holds, by geometric bisection.

    Both bounds are tried first, then `steps` midpoints, so the answer is within a ratio of
    (high / low) ** (1 / 2 ** steps) below the boundary. Returns the largest value that passed
    (0.0 when low failed), the smallest that failed (None when high passed) and the trials.
    """
    low, high = _positive(low, "low"), _positive(high, "high")
    if not low < high:
        raise ValueError(f"low {low} must lie below high {high}")
    steps = _count(steps, "steps", 0)

    if not passes(low):
        return 0.0, low, 1
    if passes(high):
        return high, None, 2
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high, steps + 2


# ---------------------------------------------------------------------------
# One trial
# ---------------------------------------------------------------------------

def with_jitter(params, rj_rms=RJ_RMS):
    if isinstance(rj_rms, bool) or not isinstance(rj_rms, Real) or not 0 <= rj_rms < params.ui:
        raise ValueError(f"random jitter {rj_rms!r} must lie in 0 s to one UI")
    return dataclasses.replace(params, rj_rms=float(rj_rms))


def mission_link(params, data, seed=SEED):
    """The lane as the logic leaves it at ready: band held, phase loop closed, C1 at 500 MHz.

    The ring starts where the PLL leaves it, so start_ui of the data places the first samples.
    vctrl is corrected for the ring's mean under random votes, as the lane's start is.
    """
    link = Link(params, data, seed=seed)
    start = (REF_PERIOD + params.refbuf_delay - params.divider_delay
             - params.clkbuf_delay) % REF_PERIOD
    vctrl = params.vctrl_for(params.band, F_TARGET / (1 + params.random_offset))
    link.preset(params.band, vctrl, time=start)
    return link


def mission_controls(params, half_rate=False):
    return Controls(en=True, div_rst=False, band=params.band, fa_sel=False, vc_hold=False,
                    half_rate=half_rate)


def word_errors(word, history):
    """PRBS7 errors of a 16-bit word after the 7 bits before it, and the next 7 bits."""
    return prbs7_errors(history, word, WORD_BITS)


def count_errors(params, sj_hz, sj_uipp, settle=SETTLE_STEPS, check=CHECK_STEPS, seed=SEED,
                 stop_after=None, half_rate=False):
    """PRBS7 errors over `check` rx_clk cycles after `settle`, the data carrying sinusoidal jitter.

    The count stops once it reaches stop_after, so a failing trial costs little. At half rate
    the data runs at 1 Gb/s and a cycle carries 8 data bits.
    """
    settle = _count(settle, "settle", 2)
    check = _count(check, "check", 1)
    rate = {"rate": HALF_RATE} if half_rate else {}
    data = DataSource(sj_uipp=sj_uipp, sj_hz=sj_hz, **rate)
    link = mission_link(params, data, seed)
    controls = mission_controls(params, half_rate)

    for _ in range(settle):
        word = link.step(controls)

    value, count = data_bits(word.bits, half_rate)
    history = value >> (count - 7)
    errors = 0
    for _ in range(check):
        found, history = prbs7_errors(history, *data_bits(link.step(controls).bits, half_rate))
        errors += found
        if stop_after is not None and errors >= stop_after:
            break
    return errors


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

def tolerance(params, sj_hz, low=LOW_UIPP, high=HIGH_UIPP, steps=STEPS,
              rj_rms=RJ_RMS, settle=SETTLE_STEPS, check=CHECK_STEPS, seed=SEED, half_rate=False):
    """Largest sinusoidal jitter at sj_hz with no PRBS error over `check` cycles after `settle`."""
    sj_hz = _positive(sj_hz, "sj_hz")
    jittered = with_jitter(params, rj_rms)

    def passes(uipp):
        return count_errors(jittered, sj_hz, uipp, settle, check, seed, stop_after=1,
                            half_rate=half_rate) == 0

    passed, failed, trials = bisect(passes, low, high, steps)
    bits = WORD_BITS // 2 if half_rate else WORD_BITS
    return Tolerance(sj_hz=sj_hz, uipp=passed, failed_uipp=failed, trials=trials,
                     check_bits=check * bits, settle_bits=settle * bits,
                     rj_rms=jittered.rj_rms)


def bench_figures(params, half_rate=False):
    """The blocks bench's figures: tolerance at 10 MHz, or at 5 MHz at half rate, and what it
    assumes and simulates."""
    if half_rate:
        result, prefix = tolerance(params, HALF_BENCH_HZ, half_rate=True), "half_jtol_5mhz"
    else:
        result, prefix = tolerance(params, BENCH_HZ), "jtol_10mhz"
    head = "half_jtol" if half_rate else "jtol"
    return {f"{prefix}_uipp": result.uipp,
            f"{head}_rj_rms_ps": 1e12 * result.rj_rms,
            f"{head}_noise_mv_rms": 1e3 * NOISE_RMS,
            f"{head}_settle_bits": float(result.settle_bits),
            f"{head}_bits_per_trial": float(result.check_bits),
            f"{head}_trials": float(result.trials)}
