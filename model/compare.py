# ---------------------------------------------------------------------------
# compare.py  the lane's figures on the model
# ---------------------------------------------------------------------------
import numpy as np

from model import waveform
from model.link import Controls, Link
from okapi import measure

F_TARGET = 500e6
SENT_TAIL_BITS = 8
CENTRE_SKIP = 16
CENTRE_BITS = 64
CENTRE_DELAY = 1e-9


def data_ui(params, half_rate=False):
    """The data's unit interval: params.ui at full rate, twice it at half rate."""
    return 2 * params.ui if half_rate else params.ui


def eye_centre(params, victim, aggressor, half_rate=False):
    """Eye centre in UI after a bit's launch, as benches/eye_timing.py finds it on the lane."""
    ui = data_ui(params, half_rate)
    bits = CENTRE_SKIP + CENTRE_BITS + 16
    times, values = waveform.burst(params, victim[:bits], aggressor[:bits], CENTRE_DELAY, ui,
                                   CENTRE_DELAY + bits * ui)
    eye, latency = measure.find_eye(times, values, victim[CENTRE_SKIP:CENTRE_SKIP + CENTRE_BITS],
                                    CENTRE_DELAY + CENTRE_SKIP * ui, ui, waveform.LATENCIES)
    edges = eye.edges()
    if eye.height <= 0 or edges is None:
        raise measure.MeasureError("the model's front-end eye is closed")
    return latency + 0.5 * (edges[0] + edges[1])


def data_delay(params, centre, start_phase_ui, half_rate=False):
    """Launch delay of the data, as okapi.lane.data_delay, with the ring's ph0 crossing at t = 0
    before clkbuf; the first data sample falls phase_delays[0] after it."""
    ui = data_ui(params, half_rate)
    sample = params.phase_delays[0]
    delay = sample - (centre + start_phase_ui) * ui
    while delay < 1e-9:
        delay += ui
    return delay


def lane_run(params, victim, aggressor, start_phase_ui, band=None, half_rate=False):
    """The lane's 200 bits on the model from the lane's start: waveform, sampling record, delay."""
    ui = data_ui(params, half_rate)
    victim = np.asarray(victim, dtype=int)
    aggressor = np.asarray(aggressor, dtype=int)
    if victim.shape != aggressor.shape or victim.ndim != 1:
        raise ValueError("victim and aggressor bits differ in shape")
    centre = eye_centre(params, victim, aggressor, half_rate)
    delay = data_delay(params, centre, start_phase_ui, half_rate)
    stop = delay + (victim.size - SENT_TAIL_BITS) * ui

    times, values = waveform.burst(params, victim, aggressor, delay, ui, stop + 2 * ui)
    wave = waveform.Waveform(values, waveform.PER_UI, ui, 0.0, centre)

    band = params.band if band is None else int(band)
    vctrl = params.vctrl_for(band, F_TARGET / (1 + params.random_offset))
    link = Link(params, wave)
    link.preset(band, vctrl)
    link.record = {"instants": [], "ph0": []}
    controls = Controls(en=True, div_rst=False, band=band, fa_sel=False, vc_hold=False,
                        half_rate=half_rate)
    while link.time < stop:
        link.step(controls)
    return times, values, link.record, delay


def lane_figures(params, victim, aggressor, start_phase_ui, settle=32, check=127, band=None,
                 half_rate=False):
    """The lane's figures (architecture Section 7) on the model, noise off, for the same bits."""
    ui = data_ui(params, half_rate)
    times, values, record, delay = lane_run(params, victim, aggressor, start_phase_ui, band,
                                            half_rate)
    checked = np.asarray(victim)[settle:settle + check]
    eye, latency = measure.find_eye(times, values, checked, delay + settle * ui, ui,
                                    waveform.LATENCIES)
    eye_first = delay + (settle + latency) * ui
    track = measure.sampling_track(eye, np.asarray(record["instants"]), eye_first, ui, check)

    ph0 = np.asarray(record["ph0"])
    inside = ph0[(ph0 >= eye_first - settle * ui) & (ph0 <= eye_first)]
    if inside.size < 2:
        raise measure.MeasureError("too few ph0 edges in the settling bits")
    f = (inside.size - 1) / (inside[-1] - inside[0])
    return {"eye_height_mv": 1e3 * eye.height,
            "eye_width_ui": eye.width,
            "sampling_margin_ui": track["margin"],
            "phase_error_bit32_ui": track["first_error"],
            "dither_uipp": track["wander"],
            "lock_point_ui": track["mean"],
            "walk_ui": track["mean"] - start_phase_ui,
            "freq_error_bits0_31_ppm": float(1e6 * (f / F_TARGET - 1))}


def start_sweep(params, victim, aggressor, start_phase_ui=0.0, offsets=(-0.25, 0, 0.25),
                settle=32, check=127, band=None):
    """Phase error at bit 32 for starts offset from start_phase_ui, keyed by offset."""
    return {offset: lane_figures(params, victim, aggressor, start_phase_ui + offset, settle, check,
                                 band)["phase_error_bit32_ui"]
            for offset in offsets}
