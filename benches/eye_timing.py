# ---------------------------------------------------------------------------
# eye_timing.py  slicer-input eye centre from the front end alone
# ---------------------------------------------------------------------------
from okapi import lane, measure, spice, tx

PRE_BITS = 96
DELAY    = 1e-9

# lane front end shared with benches/blocks/pulse.py
FRONT_END = "frontend_rx.spice"
DATA      = "eye_timing_data.spice"


def front_end_files():
    """The shared front end, written beside a deck that includes it."""
    return {FRONT_END: (spice.DECKS / FRONT_END).read_text()}


def stimulus_text(ui=lane.UI):
    victim, aggressor = lane.bits()
    return tx.bench_text(victim[:PRE_BITS], aggressor[:PRE_BITS], DELAY, rx_p="rxp", rx_n="rxn",
                         ui=ui, vdd_node=None)


def hand_files(ui=lane.UI):
    """Generated includes of the eye_timing deck for a run by hand."""
    return {DATA: stimulus_text(ui)}


def centre(corner, ui=lane.UI):
    """Eye centre at 0 V of the slicer input, in UI after the launch of the bit sampled, for
    data at this UI (lane.UI, or lane.HALF_UI at 1 Gb/s)."""
    victim, _ = lane.bits()
    tstop = DELAY + (PRE_BITS - 4) * ui
    files = {**front_end_files(), **hand_files(ui)}
    folder = "eye_timing" if ui == lane.UI else "eye_timing_half"
    data = spice.run_deck(corner, "eye_timing", "eye_timing", {"tstop": tstop}, files=files,
                          folder=folder)
    t, vs = data["time"], data["v(vs_p)"] - data["v(vs_n)"]

    # fold bits 16 to 79, after the settling and clear of the run's end at every latency
    skip = 16
    eye, latency = measure.find_eye(t, vs, victim[skip:PRE_BITS - 16], DELAY + skip * ui,
                                    ui, range(12))
    if eye.height <= 0:
        raise measure.MeasureError("front-end eye is closed")
    edges = eye.edges()
    if edges is None:
        raise measure.MeasureError("front-end eye is closed at 0 V")
    return float(latency + 0.5 * (edges[0] + edges[1]))
