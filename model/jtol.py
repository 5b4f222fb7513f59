# ---------------------------------------------------------------------------
# jtol.py  jitter tolerance of the locked CDR on the model
# ---------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass
from numbers import Integral, Real

from model.compare import F_TARGET
from model.data import DataSource
from model.link import REF_PERIOD, WORD_BITS, Controls, Link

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


def mission_controls(params):
    return Controls(en=True, div_rst=False, band=params.band, fa_sel=False, vc_hold=False)


def word_errors(word, history):
    """PRBS7 errors of a 16-bit word after the 7 bits before it, and the next 7 bits.

    Bit 0 is the earliest in both. The check is self-synchronising, b[n] = b[n-7] ^ b[n-6], so
    one wrong bit counts three times.
    """
    # all zeros obey the recurrence, but PRBS7 never holds seven zeros in a row, so a stuck-low
    # word counts as sixteen errors
    if word == 0:
        return WORD_BITS, 0
    x = (word << 7) | history
    return bin((x ^ (x >> 1) ^ (x >> 7)) & 0xFFFF).count("1"), word >> (WORD_BITS - 7)


def count_errors(params, sj_hz, sj_uipp, settle=SETTLE_STEPS, check=CHECK_STEPS, seed=SEED,
                 stop_after=None):
    """PRBS7 errors over `check` rx_clk cycles after `settle`, the data carrying sinusoidal jitter.

    The count stops once it reaches stop_after, so a failing trial costs little.
    """
    settle = _count(settle, "settle", 2)
    check = _count(check, "check", 1)
    data = DataSource(sj_uipp=sj_uipp, sj_hz=sj_hz)
    link = mission_link(params, data, seed)
    controls = mission_controls(params)

    for _ in range(settle):
        word = link.step(controls)

    history = word.bits >> (WORD_BITS - 7)
    errors = 0
    for _ in range(check):
        found, history = word_errors(link.step(controls).bits, history)
        errors += found
        if stop_after is not None and errors >= stop_after:
            break
    return errors


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

def tolerance(params, sj_hz, low=LOW_UIPP, high=HIGH_UIPP, steps=STEPS,
              rj_rms=RJ_RMS, settle=SETTLE_STEPS, check=CHECK_STEPS, seed=SEED):
    """Largest sinusoidal jitter at sj_hz with no PRBS error over `check` cycles after `settle`."""
    sj_hz = _positive(sj_hz, "sj_hz")
    jittered = with_jitter(params, rj_rms)

    def passes(uipp):
        return count_errors(jittered, sj_hz, uipp, settle, check, seed, stop_after=1) == 0

    passed, failed, trials = bisect(passes, low, high, steps)
    return Tolerance(sj_hz=sj_hz, uipp=passed, failed_uipp=failed, trials=trials,
                     check_bits=check * WORD_BITS, settle_bits=settle * WORD_BITS,
                     rj_rms=jittered.rj_rms)


def bench_figures(params):
    """The blocks bench's figures: tolerance at 10 MHz and what it assumes and simulates."""
    result = tolerance(params, BENCH_HZ)
    return {"jtol_10mhz_uipp": result.uipp,
            "jtol_rj_rms_ps": 1e12 * result.rj_rms,
            "jtol_noise_mv_rms": 1e3 * NOISE_RMS,
            "jtol_settle_bits": float(result.settle_bits),
            "jtol_bits_per_trial": float(result.check_bits),
            "jtol_trials": float(result.trials)}
