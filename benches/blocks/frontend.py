# ---------------------------------------------------------------------------
# frontend.py  rx_pad, term, ctle and bias testbenches
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from benches.blocks import block_corner
from okapi import spice

BLOCKS = ["rx_pad", "term", "ctle", "slicer", "bias"]

IBIAS = 50e-6
SOURCE_OHM = 50.0
SLICERS = 8
SLICER_PIN_CAP = 4e-15
SLICER_WIRE_CAP = 30e-15

F_TERM = 1e6
F_PAD = 1e9
VD_MAX = 0.8
VD_STEP = 0.005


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

def _corner(corner, workdir=None):
    return block_corner(corner, "frontend", BLOCKS, workdir)


def _has_slicer(c):
    return ".subckt slicer " in Path(c.netlist).read_text().lower()


def _load(c):
    """Route and eight slicer inputs on outp/outn, or their pin capacitance when no slicer exists yet."""
    wire = SLICER_WIRE_CAP * 1e15
    lines = [f"Cw_rp outp 0 {{wire*{wire:g}f}}", f"Cw_rn outn 0 {{wire*{wire:g}f}}"]
    if _has_slicer(c):
        lines += ["Vdd_slicer vdds 0 {vdd}", "Vclk_lo clk_lo 0 0"]
        for k in range(SLICERS):
            lines.append(f"Xsl{k} outp outn clk_lo q{k} qb{k} vdds 0 slicer")
    else:
        cap = SLICERS * SLICER_PIN_CAP
        lines += [f"Cl_p outp 0 {cap:.4g}", f"Cl_n outn 0 {cap:.4g}"]
    return "\n".join(lines)


def _supplies(enable=True):
    return f"""
Vdd_ctle vdd 0 {{vdd}}
Vdd_bias vddb 0 {{vdd}}
Ven en 0 {"{vdd}" if enable else 0}
Ibias vddb ibias {IBIAS}
Xbias ibias en ib_ctle_b ib_vco ib_cp vcm vc_mid vddb 0 bias
Vm_ctle ib_ctle_b ib_ctle 0
Vm_vco ib_vco ld_vco 0
Vm_cp ib_cp ld_cp 0
XMld_vco ld_vco ld_vco 0 0 sg13_lv_nmos w=2u l=1u ng=2
XMld_cp ld_cp ld_cp 0 0 sg13_lv_nmos w=2u l=1u ng=2
"""


def _ac_body(c):
    # pads from 50 Ohm per side through the board coupling capacitors
    return _supplies() + f"""
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp xp {SOURCE_OHM}
Rsn srcn xn {SOURCE_OHM}
Ccp xp padp 1u
Ccn xn padn 1u
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm 0 term
Xctle corep coren outp outn ib_ctle vdd 0 ctle
{_load(c)}
Vpad padc 0 dc {{2*vdd/3}} ac 1
Xpad padc core_open vdd 0 rx_pad
"""


def _ac(c):
    signals = []
    for node in ["padp", "padn", "xp", "xn", "vcm", "outp", "outn"]:
        signals += [f"vr({node})", f"vi({node})"]
    signals += ["vr(srcp)", "vi(srcp)", "vr(srcn)", "vi(srcn)", "real(i(Vpad))", "imag(i(Vpad))"]
    deck = c.deck("frontend ac", _ac_body(c), "ac dec 40 1e6 2e10", signals)
    r = spice.run(c, "frontend_ac", deck)
    v = {n: r[f"vr({n})"] + 1j * r[f"vi({n})"] for n in
         ["padp", "padn", "xp", "xn", "vcm", "outp", "outn", "srcp", "srcn"]}
    return r["frequency"], v, r["real(i(Vpad))"] + 1j * r["imag(i(Vpad))"]


def _dc_body(c):
    # inputs at vcm from the bias block, split by a floating differential source
    return _supplies() + f"""
Vdiff inp_d vcm dc 0
Ediff inn_d vcm vcm inp_d 0.5
Ehalf inp_h vcm inp_d vcm 0.5
Xctle inp_h inn_d outp outn ib_ctle vdd 0 ctle
{_load(c)}
"""


def _dc(c):
    signals = ["v(inp_h)", "v(inn_d)", "v(outp)", "v(outn)", "i(Vdd_ctle)", "i(Vdd_bias)",
               "i(Vm_ctle)", "i(Vm_vco)", "i(Vm_cp)", "v(vcm)", "v(vc_mid)"]
    analysis = f"dc Vdiff {-VD_MAX} {VD_MAX + VD_STEP / 2} {VD_STEP}"
    return spice.run(c, "frontend_dc", c.deck("frontend dc", _dc_body(c), analysis, signals))


def _off(c):
    body = _supplies(enable=False) + "XMld_ctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=2u l=1u ng=2\n"
    signals = ["i(Vm_ctle)", "i(Vm_vco)", "i(Vm_cp)", "v(vcm)", "v(vc_mid)"]
    return spice.run(c, "frontend_off", c.deck("bias off", body, "op", signals))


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
    freq, v, i_pad = _ac(c)
    dc = _dc(c)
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
    out["ctle_power_mw"] = float(-dc["i(Vdd_ctle)"][z] * c.vdd * 1e3)
    out["bias_power_mw"] = float((-dc["i(Vdd_bias)"][z] - IBIAS) * c.vdd * 1e3)
    out["vcm_v"] = float(dc["v(vcm)"][z])
    out["vc_mid_v"] = float(dc["v(vc_mid)"][z])
    for name in ["ctle", "vco", "cp"]:
        out[f"ib_{name}_ua"] = float(dc[f"i(Vm_{name})"][z] * 1e6)

    # bias disabled
    off = _off(c)
    out["ib_off_ua"] = float(max(abs(off[f"i(Vm_{name})"][0]) for name in ["ctle", "vco", "cp"]) * 1e6)
    out["vcm_off_v"] = float(off["v(vcm)"][0])
    return out


if __name__ == "__main__":
    from benches.blocks import hand_run

    hand_run(measure, label="frontend")
