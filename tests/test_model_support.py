# ---------------------------------------------------------------------------
# test_model_support.py  synthetic model parameters for the tests
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model.params import BANDS, PHASES, TEMPERATURES, Params

UI = 500e-12
STEP_DT = 5e-12
STEP_LENGTH = 10e-9
VOLTS = [round(0.35 + 0.05 * k, 3) for k in range(11)]


def first_order_step(swing=0.84, delay=0.6e-9, tau=80e-12):
    t = np.arange(int(STEP_LENGTH / STEP_DT)) * STEP_DT
    return np.where(t > delay, swing * (1 - np.exp(-(t - delay) / tau)), 0.0)


def two_tap_step(main=0.6, post=0.2, delay=0.6e-9, edge=10e-12):
    """Step of a pulse response that holds `main` for one UI and `post` for the next."""
    t = np.arange(int(STEP_LENGTH / STEP_DT)) * STEP_DT
    first = np.clip((t - delay) / edge, 0, 1)
    second = np.clip((t - delay - UI) / edge, 0, 1)
    return main * first + post * second


def curves(kvco_per_hz=0.5, band_ratio=1.055, centre_band=6, temperature_shift=0.02):
    out = {}
    for temperature, shift in zip(TEMPERATURES, (1.0, 1 - temperature_shift, 1 + temperature_shift)):
        out[temperature] = []
        for band in range(BANDS):
            f_mid = shift * 500e6 * band_ratio ** (band - centre_band)
            out[temperature].append({"vctrl": list(VOLTS),
                                     "f": [f_mid * (1 + kvco_per_hz * (v - 0.6)) for v in VOLTS],
                                     "source": "measured" if band == centre_band else "extension"})
    return out


def synthetic_params(**changes):
    """A tt-like Params: first-order front end, 250 MHz/V VCO, block figures of the datasheet."""
    step = first_order_step()
    values = dict(
        corner="tt", vdd=1.2, ui=UI, step_dt=STEP_DT,
        victim_step=list(step), aggressor_step=[0.0] * 16,
        level_zero=0.0, level_low=-step[-1] / 2, level_high=step[-1] / 2,
        aperture=32e-12, clkbuf_delay=273e-12, phase_delays=[305e-12] * PHASES,
        slicer_offsets=[0.0] * PHASES, divider_delay=200e-12, refbuf_delay=100e-12,
        vco_start=28e-9, latency_ui=6.6, up_step=0.0071, dn_step=-0.0071, random_offset=0.0,
        f0=500e6, pump_vote_up=1.0e-6, pump_vote_dn=1.0e-6, pump_pfd_up=94e-6,
        pump_pfd_dn=96e-6, pfd_reset=423e-12, r_filter=5.1e3, c1=23.2e-12, c2=1.22e-12,
        vc_mid=0.6, band=6, vctrl_500=0.6, curves=curves())
    values.update(changes)
    return Params(**values)


def test_synthetic_params_hold_500_mhz_at_vc_mid():
    params = synthetic_params()
    assert params.frequency(6, 0.6) == 500e6
    assert params.vctrl_for(6, 510e6) == pytest.approx(0.64)
