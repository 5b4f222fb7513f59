# ---------------------------------------------------------------------------
# loop.py  charge pump and loop filter testbenches
# ---------------------------------------------------------------------------
import numpy as np
from scipy.optimize import least_squares

from benches.blocks import block_corner
from okapi import spice
from okapi.measure import average_power

BLOCKS = ["cp", "lf", "bias"]

KVCO_HZ_PER_V = 200e6
N_DIV = 4
LEVELS = (0.35, 0.60, 0.85)

EDGE = 50e-12
SLICES = 4

# Testbench sequence in ns. Windows are the averaging or fitting spans that
# sit inside each step, clear of the switching edges.
T_HOLD = (0.0, 16.0)
T_FA_UP = (16.0, 36.0)
T_FA_DN = (36.0, 56.0)
T_FA_IDLE = (56.0, 64.0)
T_BB_IDLE = (64.0, 72.0)
T_BB_UP = (72.0, 88.0)
T_BB_DN = (88.0, 104.0)
T_SLICE = 104.0
SLICE_STEP = 6.0
T_END = T_SLICE + 2 * SLICES * SLICE_STEP + 1.0

W_HOLD = (14.5, 16.0)
W_FA_UP = (23.0, 35.5)
W_FA_DN = (43.0, 55.5)
W_FA_IDLE = (60.0, 63.5)
W_BB_IDLE = (68.0, 71.5)
W_BB_UP = (76.0, 87.5)
W_BB_DN = (92.0, 103.5)
SLICE_SETTLE = 2.5
PFD_WIDTH = 2.0
PFD_PERIOD = 8.0
PFD_PULSES = 2


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------

def _window(t, y, span):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("signal holds NaN or inf")
    start, stop = span
    if stop <= start:
        raise ValueError("window ends before it starts")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"fewer than 3 points in {start:g} to {stop:g}")
    return t[keep], y[keep]


def window_mean(t, y, span):
    """Time average of y over span, trapezoidal, so uneven steps weigh right."""
    tw, yw = _window(t, y, span)
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))


def window_slope(t, y, span):
    """Least-squares slope of y over span."""
    tw, yw = _window(t, y, span)
    return float(np.polyfit(tw - tw[0], yw, 1)[0])


def mismatch_pct(up, down):
    """Up/down mismatch in percent of the mean of the two magnitudes."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"pump currents must be positive (up {up}, down {down})")
    return 100.0 * abs(up - down) / (0.5 * (up + down))


def worst_mismatch(pairs):
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no current pairs")
    return max(mismatch_pct(up, down) for up, down in pairs)


def _check_sweep(freq, admittance):
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != y.shape or freq.size < 5:
        raise ValueError("need at least 5 frequency points with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise ValueError("sweep holds NaN or inf")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rise")
    return freq, y


def _fit(freq, y, model, guesses):
    w = 2 * np.pi * freq
    scale = np.abs(y)
    if np.any(scale == 0):
        raise ValueError("zero admittance in the sweep")

    def residual(p):
        err = (model(w, np.exp(p)) - y) / scale
        return np.concatenate([err.real, err.imag])

    best = None
    for guess in guesses:
        fit = least_squares(residual, np.log(guess), xtol=1e-12, ftol=1e-12)
        if best is None or fit.cost < best.cost:
            best = fit
    if np.max(np.abs(best.fun)) > 0.02:
        raise ValueError("admittance does not fit the filter model")
    return np.exp(best.x)


def _two_branch(w, p):
    r, c1, r2, c2, cp = p
    return 1 / (r + 1 / (1j * w * c1)) + 1 / (r2 + 1 / (1j * w * c2)) + 1j * w * cp


def _one_branch(w, p):
    r, c, cp = p
    return 1 / (r + 1 / (1j * w * c)) + 1j * w * cp


def fit_filter(freq, admittance):
    """(R, C1, Ron2, C2) of R+C1 in parallel with Ron2+C2 and a shunt Cp, from Y(f) into vctrl.

    C2 is returned with Cp added, the ripple capacitance that the loop sees."""
    freq, y = _check_sweep(freq, admittance)
    w = 2 * np.pi * freq
    c_low = y[0].imag / w[0]
    c_high = y[-1].imag / w[-1]
    if c_low <= 0 or c_high <= 0 or c_high >= c_low:
        raise ValueError("admittance is not a filter with a zero in the sweep")

    # A slow C2 switch leaves the wire and junction capacitance at vctrl as
    # the only capacitance at the top of the sweep, so C2 may start well above c_high.
    r_guess = 1 / max(y[-1].real, 1e-12)
    guesses = [[r_guess, c_low - c_high, ratio * r_guess, scale * c_high, 0.02 * c_high]
               for ratio in (0.01, 0.1, 0.5, 2.0) for scale in (1.0, 5.0)]
    r, c1, r2, c2, cp = (float(v) for v in _fit(freq, y, _two_branch, guesses))
    # the larger capacitor is C1
    if c1 < c2:
        r, c1, r2, c2 = r2, c2, r, c1
    return r, c1, r2, c2 + cp


def fit_series(freq, admittance):
    """(R, C) of a series R and C beside a shunt Cp, from Y(f)."""
    freq, y = _check_sweep(freq, admittance)
    w = 2 * np.pi * freq
    c_low = y[0].imag / w[0]
    if c_low <= 0:
        raise ValueError("admittance is not capacitive")
    z = 1 / y
    r_guess = max(float(np.median(z.real)), 1.0)
    c_high = max(y[-1].imag / w[-1], 1e-3 * c_low)
    guesses = [[r_guess, c_low, share * c_high] for share in (0.001, 0.01, 0.1)]
    r, c, _ = (float(v) for v in _fit(freq, y, _one_branch, guesses))
    return r, c


def pll_damping(i_pump, r, c1, kvco=KVCO_HZ_PER_V, n=N_DIV):
    """Damping of the second-order charge-pump PLL (C2 left out)."""
    for v in (i_pump, r, c1, kvco, n):
        if not np.isfinite(v) or v <= 0:
            raise ValueError("loop parameters must be positive")
    wn = np.sqrt(i_pump * kvco / (n * c1))
    return float(0.5 * r * c1 * wn)


def pll_bandwidth(i_pump, r, c1, c2, kvco=KVCO_HZ_PER_V, n=N_DIV):
    """Closed-loop -3 dB frequency in Hz of the third-order loop with C2."""
    for v in (i_pump, r, c1, kvco, n):
        if not np.isfinite(v) or v <= 0:
            raise ValueError("loop parameters must be positive")
    if not np.isfinite(c2) or c2 < 0:
        raise ValueError("C2 must not be negative")
    f = np.logspace(3, 10, 7001)
    s = 2j * np.pi * f
    z1 = r + 1 / (s * c1)
    z = z1 if c2 == 0 else z1 / (1 + s * c2 * z1)
    # i_pump / 2pi per radian, 2pi kvco per volt, 1/s per radian of phase
    g = i_pump * kvco * z / (n * s)
    h = np.abs(g / (1 + g))
    below = np.nonzero(h < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the sweep")
    k = below[0]
    x0, x1 = np.log(f[k - 1]), np.log(f[k])
    y0, y1 = h[k - 1] - 1 / np.sqrt(2), h[k] - 1 / np.sqrt(2)
    return float(np.exp(x0 - y0 * (x1 - x0) / (y1 - y0)))


# ---------------------------------------------------------------------------
# testbenches
# ---------------------------------------------------------------------------

def _corner(corner, workdir=None):
    return block_corner(corner, "loop", BLOCKS, workdir)


def _steps():
    """High spans in ns of every cp input."""
    high = {"vc_hold": [T_HOLD], "fa_sel": [(0.0, T_BB_IDLE[0])],
            "pup": [(T_FA_UP[0] + 2, T_FA_UP[1])],
            "pdn": [(T_FA_DN[0] + 2, T_FA_DN[1])]}
    for i in range(SLICES):
        start = T_SLICE + 2 * i * SLICE_STEP
        high[f"up{i}"] = [(T_BB_UP[0] + 1, T_BB_UP[1]), (start, start + SLICE_STEP)]
        high[f"dn{i}"] = [(T_BB_DN[0] + 1, T_BB_DN[1]),
                          (start + SLICE_STEP, start + 2 * SLICE_STEP)]
    return high


def pfd_pulses(start):
    """pfd-like pulse spans in ns, the first at `start`."""
    return [(start + k * PFD_PERIOD, start + k * PFD_PERIOD + PFD_WIDTH) for k in range(PFD_PULSES)]


def lane_steps():
    """High spans in ns of the lane copy's pup and pdn: pulses, as the pfd gives."""
    return {"pup_lane": [(4.0, 6.0)] + pfd_pulses(T_FA_UP[0] + 2),
            "pdn_lane": [(8.0, 10.0)] + pfd_pulses(T_FA_DN[0] + 2)}


def charge_current(t, v_top, v_cap, c1, c2, span, pulses, width):
    """Mean pump current of pulses within span from the charge on C1 and C2.

    The charge on C1 and C2 does not depend on how far C2 has shared with C1,
    so span may end while vctrl still settles."""
    t = np.asarray(t, dtype=float)
    for y in (v_top, v_cap):
        _window(t, y, span)
    if pulses < 1 or width <= 0 or c1 <= 0 or c2 < 0:
        raise ValueError("need pulses, a width and capacitors")
    start, stop = span
    delta = [float(np.interp(stop, t, y) - np.interp(start, t, y)) for y in (v_top, v_cap)]
    return (c2 * delta[0] + c1 * delta[1]) / (pulses * width)


def slice_windows(i):
    """(up, down) averaging windows in ns of slice i alone."""
    start = T_SLICE + 2 * i * SLICE_STEP
    up = (start + SLICE_SETTLE, start + SLICE_STEP - 0.5)
    down = (start + SLICE_STEP + SLICE_SETTLE, start + 2 * SLICE_STEP - 0.5)
    return up, down


def pwl(spans, level, edge=EDGE):
    """PWL text, low outside and `level` inside each (start, stop) span in ns.

    level is a number or a deck expression such as "{vdd}"."""
    high = level if isinstance(level, str) else f"{level:g}"
    points = []
    last = -1.0
    for start, stop in sorted(spans):
        if start < 0 or stop <= start or start <= last:
            raise ValueError(f"bad or overlapping span {start:g} to {stop:g}")
        t0, t1 = start * 1e-9, stop * 1e-9
        if start == 0:
            points.append((0.0, high))
        else:
            if not points:
                points.append((0.0, "0"))
            points += [(t0, "0"), (t0 + edge, high)]
        points += [(t1, high), (t1 + edge, "0")]
        last = stop
    if not points:
        raise ValueError("no span")
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def drive_text():
    """PWL sources of every cp input, high at the supply."""
    spans = list(_steps().items()) + list(lane_steps().items())
    lines = ["* pwl steps of every cp input"]
    lines += [f"Vs_{name} s_{name} 0 {pwl(high, '{vdd}')}" for name, high in spans]
    return "\n".join(lines) + "\n"


def hand_files():
    """Generated includes of the loop decks, for a hand run."""
    return {"loop_pump_drive.spice": drive_text()}


def _levels():
    return {f"level{k}": level for k, level in enumerate(LEVELS)}


def _filter(c):
    return spice.run_deck(c, "loop_filter", "loop_filter", _levels())


def _pump(c):
    params = dict(_levels(), tstop=f"{T_END:g}n")
    return spice.run_deck(c, "loop_pump", "loop_pump", params, files=hand_files())


def _column(data, name):
    for key, value in data.items():
        if key.lower() == name.lower():
            return value
    return None


def _get(data, name):
    value = _column(data, name)
    if value is None:
        raise spice.SimError(f"no column {name} in the output")
    return value


def _admittance(data, source):
    """Admittance into the filter from the AC current of `source`."""
    current = _column(data, f"i({source})")
    if current is None or not np.iscomplexobj(current):
        raise spice.SimError(f"no complex AC current of {source}")

    # current flows out of the source's plus pin into the filter
    return -current


def measure(corner, workdir=None):
    c = _corner(corner, workdir)
    spice.require_cells(c, BLOCKS)
    ac, tr = spice.parallel([lambda: _filter(c), lambda: _pump(c)])
    out = {}

    # loop filter
    freq = _get(ac, "frequency")
    mid = LEVELS.index(0.60)
    fits = [fit_filter(freq, _admittance(ac, f"Vac_fa{k}")) for k in range(len(LEVELS))]
    shorts = [fit_series(freq, _admittance(ac, f"Vac_pl{k}")) for k in range(len(LEVELS))]
    r, c1, ron2, c2 = fits[mid]
    out["lf_r_kohm"] = r / 1e3
    out["lf_c1_pf"] = c1 * 1e12
    out["lf_c2_pf"] = c2 * 1e12
    out["lf_c2_switch_ohm"] = max(f[2] for f in fits)
    out["lf_short_ohm"] = max(s[0] for s in shorts)

    # lane copy, hold level
    t = _get(tr, "time") * 1e9
    hold = window_mean(t, _get(tr, "v(vctrl)") - _get(tr, "v(vc_mid_lane)"), W_HOLD)
    out["cp_hold_error_mv"] = hold * 1e3

    # lane copy: pfd pulses from the charge on the filter, votes from the slope on C1
    vctrl, vcap = _get(tr, "v(vctrl)"), _get(tr, "v(xlf_lane.nc1)")
    width = PFD_WIDTH * 1e-9
    up_span = (T_FA_UP[0] + 1.5, T_FA_UP[1] - 0.5)
    dn_span = (T_FA_DN[0] + 1.5, T_FA_DN[1] - 0.5)
    ipfd_up = charge_current(t, vctrl, vcap, c1, c2, up_span, PFD_PULSES, width)
    ipfd_dn = -charge_current(t, vctrl, vcap, c1, c2, dn_span, PFD_PULSES, width)
    ibb_up = c1 * window_slope(t, vctrl, W_BB_UP) * 1e9 / SLICES
    ibb_dn = -c1 * window_slope(t, vctrl, W_BB_DN) * 1e9 / SLICES
    out["cp_ipfd_up_ua"] = ipfd_up * 1e6
    out["cp_ipfd_dn_ua"] = ipfd_dn * 1e6
    out["cp_ibb_up_ua"] = ibb_up * 1e6
    out["cp_ibb_dn_ua"] = ibb_dn * 1e6

    # held vctrl: current out of cp enters the plus pin of Vf
    pairs, leaks = [], []
    for k in range(len(LEVELS)):
        into = _get(tr, f"i(Vf{k})")
        windows = [(W_FA_UP, W_FA_DN), (W_BB_UP, W_BB_DN)]
        windows += [slice_windows(i) for i in range(SLICES)]
        for w_up, w_dn in windows:
            pairs.append((window_mean(t, into, w_up), -window_mean(t, into, w_dn)))
        leaks += [window_mean(t, into, w) for w in (W_FA_IDLE, W_BB_IDLE)]
    out["cp_mismatch_pct"] = worst_mismatch(pairs)
    out["cp_leak_ua"] = max(abs(x) for x in leaks) * 1e6

    # PLL of the acquisition loop
    ipfd = 0.5 * (ipfd_up + ipfd_dn)
    out["pll_damping"] = pll_damping(ipfd, r, c1)
    out["pll_bw_mhz"] = pll_bandwidth(ipfd, r, c1, c2) / 1e6

    # pump supply, the worse of the pfd and vote halves
    seconds, supply = _get(tr, "time"), _get(tr, "i(Vdd_cp)")
    halves = [(T_FA_UP[0], T_FA_IDLE[1]), (T_BB_IDLE[0], T_END)]
    power = max(average_power(seconds, supply, c.vdd, start / 1e9, stop / 1e9)
                for start, stop in halves)
    out["cp_power_mw"] = power * 1e3
    return out


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="loop")
