# ---------------------------------------------------------------------------
# eye_timing.py  slicer-input eye centre from the front end alone
# ---------------------------------------------------------------------------

from okapi import lane, measure, spice, tx

PRE_BITS = 96
DELAY = 1e-9

FRONT_END = """
* supply and bias as in the lane
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.1
Ibench vdd ibias 50u
Rbench vdd ibias 2Meg
Ven en_src 0 {vdd}
Ren en_src en 100
Xbias ibias en ib_ctle ib_vco ib_cp vcm vc_mid vdd 0 bias
Rvco ib_vco 0 25k
Rcp ib_cp 0 25k

* pads, termination, ctle
Xpadp rxp rxp_core vdd 0 rx_pad
Xpadn rxn rxn_core vdd 0 rx_pad
Xterm rxp_core rxn_core vcm 0 term
Xctle rxp_core rxn_core vs_p vs_n ib_ctle vdd 0 ctle

* eight slicers resting in reset as the load
Vclk clk 0 0
"""


def deck_body(victim, aggressor):
    loads = "\n".join(f"Xslicer{k} vs_p vs_n clk q{k} qb{k} vdd 0 slicer" for k in range(8))
    return "\n".join([FRONT_END, loads,
                      tx.bench_text(victim, aggressor, DELAY, rx_p="rxp", rx_n="rxn", ui=lane.UI,
                                    vdd_node=None)])


def centre(corner):
    """Eye centre at 0 V of the slicer input, in UI after the launch of the bit sampled."""
    victim, aggressor = lane.bits()
    victim, aggressor = victim[:PRE_BITS], aggressor[:PRE_BITS]
    tstop = DELAY + (PRE_BITS - 4) * lane.UI
    deck = corner.deck("okapi-lock front-end eye timing", deck_body(victim, aggressor),
                       f"tran 2p {tstop:.4e} 0 20p", ["v(vs_p)", "v(vs_n)"])
    data = spice.run(corner, "eye_timing", deck)
    t, vs = data["time"], data["v(vs_p)"] - data["v(vs_n)"]
    skip = 16
    eye, latency = measure.find_eye(t, vs, victim[skip:PRE_BITS - 16], DELAY + skip * lane.UI,
                                    lane.UI, range(12))
    if eye.height <= 0:
        raise measure.MeasureError("front-end eye is closed")
    edges = eye.edges()
    return float(latency + 0.5 * (edges[0] + edges[1]))
