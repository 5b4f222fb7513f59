# ---------------------------------------------------------------------------
# lane.py  transistor lane deck and its figures
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from okapi import measure, prbs, spice, tx

UI = 500e-12
HALF_UI = 2 * UI
PERIOD = 4 * UI
SETTLE_BITS = 32
CHECK_BITS = 127
PIPELINE_BITS = 16      # slicer to demux word; the last checked bit's word ends 11.6 UI after it
FIRST_PERIODS = 8
SENT_BITS = 200
VICTIM_SEED = 0x5A
AGGRESSOR_SEED = 0x13
LANE_FILE = spice.ROOT / "spice" / "rx_lane.sp"


@dataclass
class StartState:
    """What the block runs hand the lane: band, C1 voltage, ring .ic and sampling timing."""
    band: int
    vctrl: float
    ic: dict = field(default_factory=dict)
    clock_delay: float = 0.0      # first ph0 rising crossing at the slicer pins after t = 0
    aperture: float = 0.0         # slicer aperture delay
    eye_centre: float = 0.5       # eye centre at 0 V, in UI after the bit's launch plus latency
    sample_phase: float = 0.0     # data sampling phase from the eye centre, in UI, late positive
    source: str = "logic on the model"
    half_rate: bool = False       # 1 Gb/s, eye centre and phase in its 1 ns UI

    @property
    def ui(self):
        return HALF_UI if self.half_rate else UI


def bits(victim_seed=VICTIM_SEED, aggressor_seed=AGGRESSOR_SEED):
    victim = prbs.prbs7(SENT_BITS, seed=victim_seed)
    aggressor = prbs.prbs7(SENT_BITS, seed=aggressor_seed)
    return np.asarray(victim, dtype=int), np.asarray(aggressor, dtype=int)


# ---------------------------------------------------------------------------
# Bench around rx_lane
# ---------------------------------------------------------------------------

def controls(band, fa_sel=0, vc_hold=0, half_rate=0):
    """Logic-level controls as the logic would drive them: 100 ohm source, 50 ps edges."""
    lines = []
    levels = {f"b{k}": (band >> k) & 1 for k in range(4)}
    levels.update(en=1, fa_sel=fa_sel, vc_hold=vc_hold, half_rate=half_rate)
    for name, level in levels.items():
        lines.append(f"Vctl_{name} ctl_{name} 0 {{{level}*vdd}}")
        lines.append(f"Rctl_{name} ctl_{name} {name} 100")
    # rst is held for the first 2 ns so div4 starts from a known state
    lines.append("Vctl_rst ctl_rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)")
    lines.append("Rctl_rst ctl_rst rst 100")
    return "\n".join(lines)


def bench_sources():
    return "\n".join([
        "* supply through the bench's source resistance",
        "Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 0.1",
        "* bias current from the bench",
        "Ibench vdd ibias 50u",
        "Rbench vdd ibias 2Meg",
        "* 125 MHz reference, 50 ohm and 100 ps edges",
        "Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)",
        "Rref ref_src ref_in 50",
    ])


def lane_body(state, delay, victim, aggressor):
    text = [f".include {LANE_FILE}",
            bench_sources(),
            controls(state.band, half_rate=int(state.half_rate)),
            tx.bench_text(victim, aggressor, delay, rx_p="rxp", rx_n="rxn", ui=state.ui,
                          vdd_node=None),
            "Xlane rxp rxn ref_in ibias en rst fa_sel vc_hold half_rate b0 b1 b2 b3 "
            + " ".join(f"rx_data{k}" for k in range(8))
            + " div2 rx_clk vdd 0 rx_lane"]
    ics = [f"v(xlane.vctrl)={state.vctrl:.6f}"]
    ics += [f"v(xlane.{node})={value:.6f}" for node, value in state.ic.items()]
    text.append(".ic " + " ".join(ics))
    return "\n".join(text)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def received_bits(data, vdd):
    """rx_data0..7 sampled at each rising edge of div2, in time order."""
    edges = measure.crossings(data["time"], data["v(div2)"], vdd / 2, "rise")
    words = [measure.sample_logic(data["time"], data[f"v(rx_data{k})"], edges, vdd)
             for k in range(8)]
    return np.stack(words, axis=1).reshape(-1), edges


def data_bits(received, half_rate):
    """The data bits of the demux's byte stream: every bit at 2 Gb/s, and bits 0, 2, 4 and 6
    of each byte (d0 and d2 of two ring cycles) at 1 Gb/s."""
    received = np.asarray(received, dtype=int)
    if received.ndim != 1 or received.size % 8:
        raise measure.MeasureError(f"{received.shape} received bits are not whole bytes")
    if not half_rate:
        return received
    return received.reshape(-1, 8)[:, 0::2].reshape(-1)


def data_phases(half_rate):
    """Ring phases whose slicers sample data."""
    return (0, 4) if half_rate else (0, 2, 4, 6)


def figures(data, corner, state, delay, victim):
    t = data["time"]
    vdd = corner.vdd
    ui = state.ui
    out = {}

    # bits
    received, _ = received_bits(data, vdd)
    received = data_bits(received, state.half_rate)
    errors, checked, _ = measure.compare_bits(victim, received, SETTLE_BITS, CHECK_BITS, 24)
    out["bit_errors"] = errors
    out["bits_checked"] = checked

    # eye over the checked bits at the slicer input
    vs = data["v(xlane.vs_p)"] - data["v(xlane.vs_n)"]
    checked_bits = victim[SETTLE_BITS:SETTLE_BITS + CHECK_BITS]
    eye, latency = measure.find_eye(t, vs, checked_bits, delay + SETTLE_BITS * ui, ui, range(12))
    eye_first = delay + (SETTLE_BITS + latency) * ui
    out["eye_height_mv"] = 1e3 * eye.height
    out["eye_width_ui"] = eye.width

    # sampling instants of the data slicers at the pins plus aperture
    instants = np.sort(np.concatenate([
        measure.crossings(t, data[f"v(xlane.ph{k})"], vdd / 2, "rise")
        for k in data_phases(state.half_rate)]))
    track = measure.sampling_track(eye, instants + state.aperture, eye_first, ui, CHECK_BITS)
    out["sampling_margin_ui"] = track["margin"]
    out["phase_error_bit32_ui"] = track["first_error"]
    out["dither_uipp"] = track["wander"]
    out["lock_point_ui"] = track["mean"]
    out["walk_ui"] = track["mean"] - state.sample_phase

    # frequency at bit 32, and its mean over bits 0 to 31
    t32 = eye_first
    f = measure.frequency_at(t, data["v(xlane.ph0)"], vdd / 2, t32, cycles=4)
    out["freq_error_bit32_ppm"] = 1e6 * (f / 500e6 - 1)
    f = measure.mean_frequency(t, data["v(xlane.ph0)"], vdd / 2, t32 - SETTLE_BITS * ui, t32)
    out["freq_error_bits0_31_ppm"] = 1e6 * (f / 500e6 - 1)

    # start in equilibrium: the first ph0 periods and the drift of C1
    out["first_periods_ppm"] = first_periods_ppm(t, data["v(xlane.ph0)"], vdd)
    out["c1_move_mv"] = c1_move_mv(t, data["v(xlane.xlf.nc1)"])

    # energy over the checked bits, supply current out of Vsup
    span = (eye_first, eye_first + CHECK_BITS * ui)
    energy = measure.energy_per_bit(t, -data["i(vsup)"], vdd, span[0], span[1], CHECK_BITS)
    out["energy_pj_per_bit"] = 1e12 * energy
    return out


def first_periods_ppm(t, clock, vdd, periods=FIRST_PERIODS):
    """Mean frequency error of the first `periods` rising-edge periods of clock against
    500 MHz, in ppm."""
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    if edges.size < periods + 1:
        raise measure.MeasureError(f"only {edges.size} rising edges, need {periods + 1}")
    return 1e6 * (periods * PERIOD / (edges[periods] - edges[0]) - 1)


def c1_move_mv(t, c1):
    """Change of the C1 voltage from the first to the last time point, in mV."""
    _, c1 = measure.check_wave(t, c1)
    return 1e3 * (c1[-1] - c1[0])


SIGNALS = (["v(div2)", "v(rx_clk)", "i(vsup)", "v(xlane.vs_p)", "v(xlane.vs_n)", "v(xlane.vctrl)",
            "v(xlane.xlf.nc1)"]
           + [f"v(rx_data{k})" for k in range(8)]
           + [f"v(xlane.ph{k})" for k in range(8)])


def run_folder(half_rate):
    return "lane_half" if half_rate else "lane"


def run(corner, state, step="2p", max_step="20p", seeds=(VICTIM_SEED, AGGRESSOR_SEED)):
    victim, aggressor = bits(*seeds)
    delay = data_delay(state)
    tstop = delay + simulated_bits() * state.ui
    body = "\n".join([lane_body(state, delay, victim, aggressor), ".save " + " ".join(SIGNALS)])
    title = "okapi-lock transistor lane" + (" at 1 Gb/s" if state.half_rate else "")
    deck = corner.deck(title, body, f"tran {step} {tstop:.4e} 0 {max_step}", SIGNALS)
    data = spice.run(corner, run_folder(state.half_rate), deck)
    return data, figures(data, corner, state, delay, victim)


def supply_drop(corner, band, vctrl):
    """Drop of the lane's supply below the corner's at the start of its transient, from the
    operating point with the ring held in its kick."""
    kick = {f"o{k}": (0.0 if k < 4 else corner.vdd) for k in range(8)}
    state = StartState(band=band, vctrl=vctrl, ic=kick)
    victim, aggressor = bits()
    body = "\n".join([lane_body(state, data_delay(state), victim, aggressor), ".save v(vdd)"])
    deck = corner.deck("okapi-lock lane supply at the start", body, "tran 1p 2p", ["v(vdd)"])
    data = spice.run(corner, "lane_supply", deck)
    return check_drop(corner.vdd, data["v(vdd)"])


def check_drop(vdd, supply):
    """vdd less the supply's first value; the drop must lie between 0 and 20 mV."""
    supply = np.asarray(supply, dtype=float)
    if supply.ndim != 1 or supply.size == 0 or not np.isfinite(supply[0]):
        raise spice.SimError("no supply voltage at the operating point")
    drop = float(vdd - supply[0])
    if not 0 <= drop < 0.02:
        raise spice.SimError(f"supply drop of {1e3 * drop:.3f} mV at the start is not plausible")
    return drop


def simulated_bits():
    """Bits from the first launch to the transient's end: the check's, and the demux's latency.
    At 1 Gb/s the same count of 1 ns bits leaves twice the demux's latency in time."""
    return SETTLE_BITS + CHECK_BITS + PIPELINE_BITS


def data_delay(state):
    """Launch delay that puts the first data sampling instant at its phase from the eye centre,
    both in the state's UI."""
    ui = state.ui
    sample = state.clock_delay + state.aperture
    delay = sample - (state.eye_centre + state.sample_phase) * ui
    while delay < 1e-9:
        delay += ui
    return delay
