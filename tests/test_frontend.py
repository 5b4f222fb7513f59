# ---------------------------------------------------------------------------
# test_frontend.py  front end measurements and netlist checks
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benches.blocks import frontend
from okapi import spice

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# peaking
# ---------------------------------------------------------------------------

def ctle_like(freq, dc=1.2, fz=0.25e9, fp1=0.45e9, fp2=1.6e9):
    s = 2j * np.pi * freq
    wz, wp1, wp2 = (2 * np.pi * f for f in (fz, fp1, fp2))
    return dc * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2) ** 2)


def exact_peak(**kw):
    fine = np.logspace(6, 10.3, 200001)
    mag = np.abs(ctle_like(fine, **kw))
    k = np.argmax(mag)
    return fine[k], 20 * np.log10(mag[k] / mag[0])


def test_peaking_matches_dense_grid():
    freq = np.logspace(6, np.log10(2e10), 171)
    f_peak, peak_db, dc_db = frontend.peaking(freq, ctle_like(freq))
    f_true, db_true = exact_peak()
    assert f_peak == pytest.approx(f_true, rel=0.03)
    assert peak_db == pytest.approx(db_true, abs=0.05)
    assert dc_db == pytest.approx(20 * np.log10(1.2), abs=0.01)


def test_peaking_follows_the_poles():
    freq = np.logspace(6, np.log10(2e10), 171)
    low = frontend.peaking(freq, ctle_like(freq, fp2=1.0e9))[0]
    high = frontend.peaking(freq, ctle_like(freq, fp2=2.0e9))[0]
    assert high > 1.3 * low


def test_peaking_sign_of_gain_does_not_matter():
    freq = np.logspace(6, np.log10(2e10), 171)
    assert frontend.peaking(freq, -ctle_like(freq)) == pytest.approx(
        frontend.peaking(freq, ctle_like(freq)))


def test_flat_response_has_no_peaking():
    freq = np.logspace(6, 10, 50)
    gain = 0.5 / (1 + 1j * freq / 1e9)
    f_peak, peak_db, dc_db = frontend.peaking(freq, gain)
    assert f_peak == freq[0]
    assert peak_db == 0
    assert dc_db == pytest.approx(-6.02, abs=0.01)


def test_peaking_rejects_bad_input():
    freq = np.logspace(6, 10, 50)
    with pytest.raises(ValueError):
        frontend.peaking(freq, 1 + 1j * freq / 1e9)          # still rising
    with pytest.raises(ValueError):
        frontend.peaking(freq[::-1], ctle_like(freq))
    with pytest.raises(ValueError):
        frontend.peaking(freq[:-1], ctle_like(freq))
    with pytest.raises(ValueError):
        frontend.peaking([], [])
    gain = ctle_like(freq)
    gain[7] = np.nan
    with pytest.raises(ValueError):
        frontend.peaking(freq, gain)


# ---------------------------------------------------------------------------
# compression
# ---------------------------------------------------------------------------

LIMIT = 10 ** (-1 / 20)
X1DB = brentq(lambda x: np.tanh(x) / x - LIMIT, 0.1, 2.0)


def tanh_curve(v_pos=0.3, v_neg=0.3, gain=1.5, offset=0.0, step=0.005):
    vin = np.arange(-0.8, 0.8 + step / 2, step)
    v0 = np.where(vin >= 0, v_pos, v_neg)
    return vin, offset + gain * v0 * np.tanh(vin / v0)


def test_compression_of_tanh():
    vin, vout = tanh_curve()
    assert frontend.compression_point(vin, vout) == pytest.approx(0.3 * X1DB, rel=0.02)


def test_compression_picks_the_worse_side_in_both_orders():
    vin, vout = tanh_curve(v_pos=0.2, v_neg=0.4)
    assert frontend.compression_point(vin, vout) == pytest.approx(0.2 * X1DB, rel=0.02)
    vin, vout = tanh_curve(v_pos=0.4, v_neg=0.2)
    assert frontend.compression_point(vin, vout) == pytest.approx(0.2 * X1DB, rel=0.02)


def test_compression_ignores_offset_and_sign():
    vin, vout = tanh_curve(offset=0.05)
    assert frontend.compression_point(vin, vout) == pytest.approx(0.3 * X1DB, rel=0.02)
    vin, vout = tanh_curve(gain=-0.8)
    assert frontend.compression_point(vin, vout) == pytest.approx(0.3 * X1DB, rel=0.02)


def test_small_signal_gain():
    vin, vout = tanh_curve(gain=1.5, offset=0.02)
    slope, offset = frontend.small_signal_gain(vin, vout)
    assert slope == pytest.approx(1.5, rel=0.01)
    assert offset == pytest.approx(0.02, abs=1e-4)


def test_compression_rejects_bad_input():
    vin = np.linspace(-0.8, 0.8, 321)
    with pytest.raises(ValueError):
        frontend.compression_point(vin, 1.2 * vin)            # never compresses
    with pytest.raises(ValueError):
        frontend.compression_point(vin, np.zeros_like(vin))
    vin, vout = tanh_curve()
    with pytest.raises(ValueError):
        frontend.compression_point(vin[::-1], vout[::-1])
    with pytest.raises(ValueError):
        frontend.compression_point(vin, vout[:-3])
    with pytest.raises(ValueError):
        frontend.compression_point(np.linspace(0.1, 0.8, 50), np.linspace(0.1, 0.8, 50))
    vout = vout.copy()
    vout[100] = np.inf
    with pytest.raises(ValueError):
        frontend.compression_point(vin, vout)


# ---------------------------------------------------------------------------
# termination and pad
# ---------------------------------------------------------------------------

def test_resistance_and_capacitance():
    assert frontend.resistance(0.5 + 0j, 0.0, 0.01) == pytest.approx(50)
    assert frontend.resistance(0.0, 0.5, -0.01) == pytest.approx(50)
    f = 1e9
    current = 2j * np.pi * f * 200e-15 * 0.3
    assert frontend.capacitance(f, 0.3, current) == pytest.approx(200e-15)


def test_resistance_and_capacitance_reject_bad_input():
    with pytest.raises(ValueError):
        frontend.resistance(0.5, 0.0, 0)
    with pytest.raises(ValueError):
        frontend.capacitance(1e9, 1.0, -1j * 1e-3)            # inductive
    with pytest.raises(ValueError):
        frontend.capacitance(0, 1.0, 1j * 1e-3)
    with pytest.raises(ValueError):
        frontend.capacitance(1e9, 0, 1j * 1e-3)


# ---------------------------------------------------------------------------
# load and netlists
# ---------------------------------------------------------------------------

def test_loaded_decks_hold_eight_slicers():
    for name in ["frontend_ac", "frontend_dc"]:
        text = spice.deck_text(name)
        slicers = re.findall(r"^Xsl\d+ outp outn clk_lo \S+ \S+ vdds 0 slicer$", text, re.M)
        assert len(slicers) == 8, name
        assert "Cw_rp outp 0 {wire*30f}" in text and "Cw_rn outn 0 {wire*30f}" in text


def test_deck_defaults_match_the_bench():
    text = spice.deck_text("frontend_dc")
    assert ".param ibench=50u vdmax=0.8 vdstep=5m" in text
    assert frontend.IBIAS == 50e-6 and frontend.VD_MAX == 0.8 and frontend.VD_STEP == 0.005
    assert ".param ibench=50u rsource=50" in spice.deck_text("frontend_ac")
    assert frontend.SOURCE_OHM == 50
    text = spice.deck_text("frontend_dc", {"ibench": 40e-6, "vdmax": 0.5, "vdstep": 0.01})
    assert ".param ibench=4e-05 vdmax=0.5 vdstep=0.01" in text
    with pytest.raises(spice.SimError):
        spice.deck_text("frontend_off", {"rsource": 50})


def test_missing_slicer_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\n.ends\n" for block in PORTS))
    corner = spice.Corner("tt", 1.2, 27, 1.0, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(spice.SimError, match="slicer"):
        frontend.measure(corner)


def test_measure_at_tt(tmp_path):
    out = frontend.measure("tt", tmp_path)
    assert out["term_ohm_p"] == pytest.approx(50, rel=0.1)
    assert out["term_ohm_n"] == pytest.approx(50, rel=0.1)
    assert 100 < out["pad_cap_ff"] < 400
    assert 0.5 < out["ctle_peak_ghz"] < 2 and out["ctle_peaking_db"] > 1
    assert out["ib_ctle_ua"] == pytest.approx(20, rel=0.1)
    assert out["vcm_v"] == pytest.approx(2 / 3 * 1.2, rel=0.02)
    assert out["ib_off_ua"] < 0.1 and abs(out["vcm_off_v"]) < 0.01


PORTS = {
    "rx_pad": "pad core vdd vss",
    "term": "inp inn vcm vss",
    "ctle": "inp inn outp outn ib_ctle vdd vss",
    "bias": "ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd vss",
}


@pytest.mark.parametrize("block", sorted(PORTS))
def test_block_netlist(block):
    text = (ROOT / "spice" / f"{block}.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ---") and lines[1].startswith(f"* {block}.sp ")
    assert f".subckt {block} {PORTS[block]}" in text
    body = text.split(f".subckt {block}", 1)[1].split(f".ends {block}", 1)[0]
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line[0] in "*+.":
            continue
        assert line[0].upper() in "XC", f"{block}: '{line}' is not a kit device or wire load"
        if line[0].upper() == "C":
            assert re.search(r"\{wire\*[\d.]+f\}", line), f"{block}: '{line}'"
        else:
            assert re.search(r"sg13_lv_[np]mos|rppd|cap_cmim|diodev(dd|ss)_2kv", line)
