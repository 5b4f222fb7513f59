# ---------------------------------------------------------------------------
# scenario.py  parameter edits and VCO look-ups for the cases
# ---------------------------------------------------------------------------
import copy
import os

from model.params import Params

F_TARGET     = 500e6
VC_LO, VC_HI = 0.35, 0.85


def load_params():
    path = os.environ.get("OKAPI_LOGIC_PARAMS", "tests/cases/nominal_params.json")
    params = Params.load(path)
    if os.environ.get("OKAPI_LOGIC_DEAD_LOOP") == "1":
        params = dead_phase_loop(params)
    return params


def dead_phase_loop(params):
    """The vote gain at zero: no proportional step, no integral pump, no random-vote offset."""
    params = copy.deepcopy(params)
    params.up_step = 0.0
    params.dn_step = 0.0
    params.random_offset = 0.0
    params.vote_up = params.vote_dn = params.vote_change = 0.0
    params.pump_vote_up = 0.0
    params.pump_vote_dn = 0.0
    return params


def scale_vco(params, factor):
    """Every band curve at every temperature multiplied by `factor`."""
    params = copy.deepcopy(params)
    params.f_scale *= factor
    return params


def frequency(params, band, vctrl, temperature="corner"):
    return params.frequency(band, vctrl, temperature)


def band_position(params, band, temperature="corner"):
    """(500 MHz - f_lo) / (f_hi - f_lo) over the fine range."""
    low = frequency(params, band, VC_LO, temperature)
    high = frequency(params, band, VC_HI, temperature)
    return (F_TARGET - low) / (high - low)


def vc_mid(params):
    return params.vc_mid
