# ---------------------------------------------------------------------------
# test_channel.py  channel loss, crosstalk and pulse response
# ---------------------------------------------------------------------------
import importlib.util
import re

import numpy as np
import pytest

from okapi import spice

RUN_DIR = "/tmp/okapi_runs/channel/test"

_spec = importlib.util.spec_from_file_location("plot_loss", spice.ROOT / "channel" / "plot_loss.py")
plot_loss = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot_loss)

# pulse check, grid and tolerances
STEP_S        = 1e-12
WINDOW_POINTS = 20480
PULSE_START_S = 1e-9
PULSE_WIDTH_S = 500e-12
PULSE_EDGE_S  = 30e-12
AC_TOP_HZ     = 25e9
PEAK_TOL      = 0.03
RMS_TOL       = 0.01


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def trapezoid(t, start, width, edge):
    """Unit pulse whose 50 % points are `width` apart, with 0-100 % edges."""
    rise = np.clip((t - start + edge / 2) / edge, 0, 1)
    fall = np.clip((t - start - width + edge / 2) / edge, 0, 1)
    return rise - fall


def response_from_transfer(x, step, freqs, transfer):
    """Output of a linear system with `transfer` at `freqs` for the sampled input x.

    freqs must be the FFT bins k/(len(x)*step) for k = 1..K. The DC bin takes
    the magnitude of the first bin, and bins above K are zero.
    """
    x = np.asarray(x, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if x.ndim != 1 or x.size < 4 or freqs.shape != transfer.shape or freqs.size < 2:
        raise ValueError("input or transfer missing")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("garbled transfer")
    df = 1.0 / (x.size * step)
    bins = np.rint(freqs / df).astype(int)
    if not np.allclose(freqs, bins * df, rtol=1e-6) or np.any(np.diff(bins) != 1) or bins[0] != 1:
        raise ValueError("transfer is not on the FFT bins")
    spectrum = np.fft.rfft(x)
    if bins[-1] >= spectrum.size:
        raise ValueError("transfer runs past the Nyquist bin")
    h = np.zeros(spectrum.size, dtype=complex)
    h[0] = abs(transfer[0])
    h[bins] = transfer
    return np.fft.irfft(spectrum * h, n=x.size)


def compare(measured, reference):
    """Peak error and RMS error, both relative to the reference peak."""
    measured, reference = np.asarray(measured), np.asarray(reference)
    if measured.shape != reference.shape or measured.size == 0:
        raise ValueError("waveforms differ in length")
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("reference is flat")
    peak_error = abs(np.max(np.abs(measured)) - peak) / peak
    rms_error = np.sqrt(np.mean((measured - reference) ** 2)) / peak
    return peak_error, rms_error


# ---------------------------------------------------------------------------
# Helpers on synthetic signals
# ---------------------------------------------------------------------------
def test_delay_and_gain_come_back_from_transfer():
    t = np.arange(4096) * STEP_S
    x = trapezoid(t, 0.5e-9, PULSE_WIDTH_S, PULSE_EDGE_S)
    df = 1 / (t.size * STEP_S)
    freqs = np.arange(1, 2049) * df
    delay = 0.8e-9
    y = response_from_transfer(x, STEP_S, freqs, 0.5 * np.exp(-2j * np.pi * freqs * delay))
    expected = 0.5 * trapezoid(t, 0.5e-9 + delay, PULSE_WIDTH_S, PULSE_EDGE_S)
    assert np.max(np.abs(y - expected)) < 0.01
    assert y.max() == pytest.approx(0.5, abs=0.01)
    assert t[np.argmax(y > 0.25)] == pytest.approx(0.5e-9 + delay, abs=3e-12)


def test_transfer_off_the_bins_raises():
    x = np.zeros(1024)
    freqs = np.arange(1, 100) * 1.1e9
    with pytest.raises(ValueError):
        response_from_transfer(x, STEP_S, freqs, np.ones(freqs.size))
    with pytest.raises(ValueError):
        response_from_transfer(x, STEP_S, freqs[:3], np.ones(2))
    freqs = np.arange(1, 100) / (x.size * STEP_S)
    with pytest.raises(ValueError):
        response_from_transfer(x, STEP_S, freqs, np.full(freqs.size, np.nan))


def test_compare_catches_scale_and_shift():
    t = np.arange(2000) * STEP_S
    reference = trapezoid(t, 0.5e-9, PULSE_WIDTH_S, PULSE_EDGE_S)
    assert compare(reference, reference) == (0.0, 0.0)
    assert compare(0.5 * reference, reference)[0] == pytest.approx(0.5)
    assert compare(reference, 0.5 * reference)[0] == pytest.approx(1.0)
    assert compare(np.roll(reference, 100), reference)[1] > 0.3
    with pytest.raises(ValueError):
        compare(reference[:-1], reference)
    with pytest.raises(ValueError):
        compare(reference, np.zeros_like(reference))


def test_mixed_mode_reads_columns():
    columns = {"frequency": np.array([1e9, 2e9])}
    for key, expr in plot_loss._SIGNALS.items():
        scale = 0.5 if key == "sdd21" else 0.03
        columns[f"real({expr})"] = np.array([0.0, scale])
        columns[f"imag({expr})"] = np.array([-scale, 0.0])
    result = plot_loss.mixed_mode(columns)
    assert result["sdd21"][0] == pytest.approx(-0.5j)
    assert result["fext"][1] == pytest.approx(0.03)

    broken = dict(columns)
    broken.pop(f"imag({plot_loss._SIGNALS['fext']})")
    with pytest.raises(ValueError):
        plot_loss.mixed_mode(broken)
    broken = dict(columns)
    broken[f"real({plot_loss._SIGNALS['sdd21']})"] = np.array([np.nan, 1.0])
    with pytest.raises(ValueError):
        plot_loss.mixed_mode(broken)
    with pytest.raises(ValueError):
        plot_loss.mixed_mode({})


def test_value_at_frequency():
    freqs = np.logspace(7, 10, 31)
    value = 10 ** (-7.0 * np.sqrt(freqs / 1e9) / 20) * np.exp(-2j * np.pi * freqs * 0.6e-9)
    assert plot_loss.db(plot_loss.at(freqs, value, 1e9)) == pytest.approx(-7.0, abs=0.01)
    assert plot_loss.db(plot_loss.at(freqs, value, 4e9)) == pytest.approx(-14.0, abs=0.05)
    with pytest.raises(ValueError):
        plot_loss.at(freqs, value, 20e9)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def test_netlist_is_modest_and_corner_free():
    text = (spice.ROOT / "channel" / "channel.sp").read_text()
    assert ".subckt channel vp vn vop von ap an aop aon" in text
    assert "wire" not in re.sub(r"^\*.*$", "", text, flags=re.M)
    cell = re.search(r"^\.subckt chan_cell.*?^\.ends", text, re.M | re.S).group(0)
    top = re.search(r"^\.subckt channel .*?^\.ends", text, re.M | re.S).group(0)
    per_cell = len(re.findall(r"^[RLCK]\w*\s", cell, re.M))
    cells = len(re.findall(r"^X\w+\s.*\schan_cell\s*$", top, re.M))
    assert cells == 8
    assert per_cell * cells < 800


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_loss_and_fext_at_1ghz(corner):
    c = spice.corner_from_env(workdir=f"{RUN_DIR}/{corner}", corner=corner)
    result = plot_loss.channel_ac(c, "ac dec 20 100meg 5g")
    loss = plot_loss.db(plot_loss.at(result["f"], result["sdd21"], 1e9))
    fext = plot_loss.db(plot_loss.at(result["f"], result["fext"], 1e9))
    assert loss == pytest.approx(-7.0, abs=0.2)
    assert fext == pytest.approx(-30.0, abs=3.0)


def test_pulse_agrees_with_fft_of_s21():
    c = spice.corner_from_env(workdir=f"{RUN_DIR}/pulse", corner="tt")
    df = 1 / (WINDOW_POINTS * STEP_S)
    count = int(AC_TOP_HZ / df)
    result = plot_loss.channel_ac(c, f"ac lin {count} {df!r} {count * df!r}", name="dense")

    # Each side gets a unit pulse of opposite sign, so the differential
    # source is 2 V and the differential output is SDD21 times the pulse.
    t = np.arange(WINDOW_POINTS) * STEP_S
    edge = PULSE_EDGE_S
    flat = PULSE_WIDTH_S - edge
    start = PULSE_START_S - edge / 2
    body = f"""\
.include {plot_loss.CHANNEL}
Vp   sp  0  pulse(0 1 {start!r} {edge!r} {edge!r} {flat!r} 1)
Vn   sn  0  pulse(0 -1 {start!r} {edge!r} {edge!r} {flat!r} 1)
Rsp  sp  vp  50
Rsn  sn  vn  50
Rap  ap  0  50
Ran  an  0  50
Rvop vop 0  50
Rvon von 0  50
Raop aop 0  50
Raon aon 0  50
X1   vp vn vop von ap an aop aon channel
"""
    stop = (WINDOW_POINTS - 1) * STEP_S
    deck = c.deck("channel pulse", body, f"tran 2p {stop!r} 0 2p", ["v(vop)", "v(von)"])
    wave = spice.run(c, "pulse", deck)
    measured = np.interp(t, wave["time"], wave["v(vop)"] - wave["v(von)"])

    x = trapezoid(t, PULSE_START_S, PULSE_WIDTH_S, PULSE_EDGE_S)
    reference = response_from_transfer(x, STEP_S, result["f"], result["sdd21"])
    peak_error, rms_error = compare(measured, reference)
    assert peak_error < PEAK_TOL
    assert rms_error < RMS_TOL
