# ---------------------------------------------------------------------------
# frontend.py  rx_pad, term, ctle and bias testbenches
# ---------------------------------------------------------------------------
import numpy as np

from benches.blocks import block_corner
from okapi import spice

BLOCKS = ["rx_pad", "term", "ctle", "slicer", "bias"]

IBIAS      = 50e-6     # bench reference into the bias block
SOURCE_OHM = 50.0      # per side

F_TERM     = 1e6
F_PAD      = 1e9
VD_MAX     = 0.8
VD_STEP    = 0.005


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------

def _checked(*arrays, minimum=3):
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.ndim != 1 or a.size < minimum:
            raise ValueError(f"need a 1-D array of at least {minimum} points")
        if not np.all(np.isfinite(a)):
            raise ValueError("array holds NaN or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise ValueError("arrays differ in length")
    return out


def peaking(freq, gain):
    """(peak frequency, peak over DC in dB, DC gain in dB) of a complex response."""
    freq, gain = _checked(freq, gain)
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise")
    mag = np.abs(gain)
    if mag[0] <= 0:
        raise ValueError("no gain at the lowest frequency")
    k = int(np.argmax(mag))
    if k == mag.size - 1:
        raise ValueError("gain still rises at the top of the sweep")
    if 0 < k:
        # parabola through the three points around the peak, in log frequency
        x = np.log10(freq[k - 1:k + 2])
        y = 20 * np.log10(mag[k - 1:k + 2])
        a, b, c = np.polyfit(x, y, 2)
        xp, yp = -b / (2 * a), c - b * b / (4 * a)
        f_peak, peak_db = 10 ** xp, yp
    else:
        f_peak, peak_db = freq[0], 20 * np.log10(mag[0])
    dc_db = 20 * np.log10(mag[0])
    return float(f_peak), float(peak_db - dc_db), float(dc_db)


def small_signal_gain(vin, vout, window=0.02):
    """Slope of vout against vin over |vin| <= window, and vout at vin = 0."""
    vin, vout = _checked(vin, vout)
    if np.any(np.diff(vin) <= 0):
        raise ValueError("vin must rise")
    near = np.abs(vin) <= window
    if near.sum() < 3:
        raise ValueError("too few points near zero input")
    slope, offset = np.polyfit(vin[near], vout[near], 1)
    return float(slope), float(offset)


def compression_point(vin, vout, db=1.0, window=0.02):
    """Smaller of the two input amplitudes (+ and - side) where the gain has fallen by `db`."""
    vin, vout = _checked(vin, vout)
    slope, offset = small_signal_gain(vin, vout, window)
    if slope == 0:
        raise ValueError("no small-signal gain")
    limit = 10 ** (-db / 20)
    sides = []
    for sign in (1, -1):
        pick = sign * vin > window
        x = np.abs(vin[pick])
        ratio = (vout[pick] - offset) / (slope * vin[pick])
        order = np.argsort(x)
        x, ratio = x[order], ratio[order]
        below = np.nonzero(ratio < limit)[0]
        if below.size == 0:
            raise ValueError(f"no {db} dB compression within the sweep")
        i = below[0]
        if i == 0:
            sides.append(x[0])
            continue
        x0, x1, r0, r1 = x[i - 1], x[i], ratio[i - 1], ratio[i]
        sides.append(x0 + (limit - r0) * (x1 - x0) / (r1 - r0))
    return float(min(sides))


def resistance(v_high, v_low, current):
    """Real part of (v_high - v_low) / current, for complex AC values."""
    if current == 0:
        raise ValueError("no current")
    z = (v_high - v_low) / current
    r = float(np.real(z))
    if not np.isfinite(r):
        raise ValueError("resistance is not finite")
    return r


def capacitance(freq, voltage, current):
    """Capacitance from the imaginary part of I/V at one frequency."""
    if freq <= 0 or voltage == 0:
        raise ValueError("need a positive frequency and a drive voltage")
    c = float(np.imag(current / voltage)) / (2 * np.pi * freq)
    if not np.isfinite(c) or c <= 0:
        raise ValueError("not a capacitance")
    return c


# ---------------------------------------------------------------------------
# testbenches
# ---------------------------------------------------------------------------

AC_NODES = ["srcp", "srcn", "xp", "xn", "padp", "padn", "vcm", "outp", "outn"]


def _corner(corner, workdir=None):
    c = block_corner(corner, "frontend", BLOCKS, workdir)
    spice.require_cells(c, BLOCKS)
    return c


def _ac(c):
    r = spice.run_deck(c, "frontend_ac", "frontend_ac",
                       {"ibench": IBIAS, "rsource": SOURCE_OHM})
    return r["frequency"], {node: r[f"v({node})"] for node in AC_NODES}, r["i(vpad)"]


def _dc(c):
    return spice.run_deck(c, "frontend_dc", "frontend_dc",
                          {"ibench": IBIAS, "vdmax": VD_MAX, "vdstep": VD_STEP})


def _off(c):
    return spice.run_deck(c, "frontend_off", "frontend_off", {"ibench": IBIAS})


def transfer_curve(corner, workdir=None):
    """(vin_diff, vout_diff) of the loaded ctle from a DC sweep at input common mode vcm."""
    r = _dc(_corner(corner, workdir))
    return r["v(inp_h)"] - r["v(inn_d)"], r["v(outp)"] - r["v(outn)"]


def ac_response(corner, workdir=None):
    """(freq, complex gain) from the pads to the ctle output, pads driven from 50 Ohm."""
    freq, v, _ = _ac(_corner(corner, workdir))
    return freq, (v["outp"] - v["outn"]) / (v["padp"] - v["padn"])


def measure(corner, workdir=None):
    c = _corner(corner, workdir)
    (freq, v, i_pad), dc, off = spice.parallel([lambda: _ac(c), lambda: _dc(c), lambda: _off(c)])
    out = {}

    # termination at the lowest frequency
    k = 0
    if freq[k] > 2 * F_TERM:
        raise spice.SimError("AC sweep starts too high for the termination")
    for side in "pn":
        current = (v["src" + side][k] - v["x" + side][k]) / SOURCE_OHM
        out[f"term_ohm_{side}"] = resistance(v["pad" + side][k], v["vcm"][k], current)

    # pad capacitance
    kp = int(np.argmin(np.abs(freq - F_PAD)))
    out["pad_cap_ff"] = capacitance(freq[kp], 1.0, -i_pad[kp]) * 1e15

    # ctle response, pads to output
    gain = (v["outp"] - v["outn"]) / (v["padp"] - v["padn"])
    if np.real(gain[0]) <= 0:
        raise spice.SimError("ctle output is inverted")
    f_peak, peak_db, dc_db = peaking(freq, gain)
    out["ctle_peak_ghz"] = f_peak / 1e9
    out["ctle_peaking_db"] = peak_db
    out["ctle_dc_gain_db"] = dc_db

    # DC sweep: compression, operating point, bias
    vin = dc["v(inp_h)"] - dc["v(inn_d)"]
    vout = dc["v(outp)"] - dc["v(outn)"]
    out["ctle_p1db_mvppd"] = 2 * compression_point(vin, vout) * 1e3
    z = int(np.argmin(np.abs(vin)))
    if abs(vin[z]) > VD_STEP / 2:
        raise spice.SimError("DC sweep misses zero input")
    out["ctle_vocm_v"] = float(0.5 * (dc["v(outp)"][z] + dc["v(outn)"][z]))
    out["ctle_power_mw"] = float(-dc["i(vdd_ctle)"][z] * c.vdd * 1e3)
    out["bias_power_mw"] = float((-dc["i(vdd_bias)"][z] - IBIAS) * c.vdd * 1e3)
    out["vcm_v"] = float(dc["v(vcm)"][z])
    out["vc_mid_v"] = float(dc["v(vc_mid)"][z])
    for name in ["ctle", "vco", "cp"]:
        out[f"ib_{name}_ua"] = float(dc[f"i(vm_{name})"][z] * 1e6)

    # bias disabled
    out["ib_off_ua"] = float(max(abs(off[f"i(vm_{name})"][0]) for name in ["ctle", "vco", "cp"]) * 1e6)
    out["vcm_off_v"] = float(off["v(vcm)"][0])
    return out


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="frontend")
