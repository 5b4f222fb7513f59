# ---------------------------------------------------------------------------
# plot_loss.py  channel SDD21 and FEXT from ngspice AC
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from okapi import spice  # noqa: E402

CHANNEL = spice.ROOT / "channel" / "channel.sp"
FIGURE = spice.ROOT / "doc" / "channel_loss.png"
RUN_DIR = "/tmp/okapi_runs/channel"

PORT_OHMS = 50.0
MARK_HZ = 1e9

# Two copies of the channel between 50 ohm ports. Copy s has its victim pair
# driven and gives SDD21, copy x has its aggressor pair driven and gives FEXT.
# Each pair is driven by +1 V and -1 V behind 50 ohm, so the open-circuit
# differential source is 2 V and Sdd21 = 2 * vd_out / 2 = vd_out.
_TEMPLATE = """\
.include {channel}
Vs_p   s_sp  0  dc 0 ac 1
Vs_n   s_sn  0  dc 0 ac 1 180
Rs_sp  s_sp  s_vp  {r}
Rs_sn  s_sn  s_vn  {r}
Rs_ap  s_ap  0  {r}
Rs_an  s_an  0  {r}
Rs_vop s_vop 0  {r}
Rs_von s_von 0  {r}
Rs_aop s_aop 0  {r}
Rs_aon s_aon 0  {r}
Xs     s_vp s_vn s_vop s_von s_ap s_an s_aop s_aon channel

Vx_p   x_sp  0  dc 0 ac 1
Vx_n   x_sn  0  dc 0 ac 1 180
Rx_sp  x_sp  x_ap  {r}
Rx_sn  x_sn  x_an  {r}
Rx_vp  x_vp  0  {r}
Rx_vn  x_vn  0  {r}
Rx_vop x_vop 0  {r}
Rx_von x_von 0  {r}
Rx_aop x_aop 0  {r}
Rx_aon x_aon 0  {r}
Xx     x_vp x_vn x_vop x_von x_ap x_an x_aop x_aon channel
"""

_SIGNALS = {
    "sdd21": "v(s_vop)-v(s_von)",
    "fext":  "v(x_vop)-v(x_von)",
}


def ac_body(channel=CHANNEL):
    return _TEMPLATE.format(channel=channel, r=PORT_OHMS)


def mixed_mode(columns):
    """Complex SDD21 and FEXT from the real and imaginary columns of a run."""
    if "frequency" not in columns:
        raise ValueError("no frequency column")
    result = {"f": np.asarray(columns["frequency"], dtype=float)}
    for key, expr in _SIGNALS.items():
        try:
            re, im = columns[f"real({expr})"], columns[f"imag({expr})"]
        except KeyError as err:
            raise ValueError(f"missing column {err}") from err
        value = np.asarray(re, dtype=float) + 1j * np.asarray(im, dtype=float)
        if value.shape != result["f"].shape or not np.all(np.isfinite(value)):
            raise ValueError(f"garbled {key} column")
        result[key] = value
    return result


def channel_ac(corner, analysis="ac dec 50 10meg 5g", name="ac"):
    """SDD21 and FEXT of the channel between 50 ohm ports."""
    signals = []
    for expr in _SIGNALS.values():
        signals += [f"real({expr})", f"imag({expr})"]
    deck = corner.deck("channel AC between 50 ohm ports", ac_body(), analysis, signals)
    return mixed_mode(spice.run(corner, name, deck))


def db(value):
    return 20 * np.log10(np.abs(value))


def at(freqs, value, f0):
    """Value at f0, interpolated on log frequency in dB and in phase."""
    freqs = np.asarray(freqs, dtype=float)
    if not freqs[0] <= f0 <= freqs[-1]:
        raise ValueError(f"{f0:g} Hz outside the sweep")
    x = np.log(freqs)
    mag = np.interp(np.log(f0), x, db(value))
    phase = np.interp(np.log(f0), x, np.unwrap(np.angle(value)))
    return 10 ** (mag / 20) * np.exp(1j * phase)


def plot(result, path=FIGURE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result["f"]
    loss = abs(at(f, result["sdd21"], MARK_HZ))
    fext = abs(at(f, result["fext"], MARK_HZ))

    fig, ax = plt.subplots(figsize=(6.4, 3.9), dpi=90)
    ax.semilogx(f, db(result["sdd21"]), label="SDD21 victim")
    ax.semilogx(f, db(result["fext"]), label="FEXT aggressor to victim")
    ax.axvline(MARK_HZ, color="0.6", lw=0.8, ls="--")
    ax.plot([MARK_HZ] * 2, db(np.array([loss, fext])), "ko", ms=4)
    ax.annotate(f"{db(loss):.2f} dB", (MARK_HZ, db(loss)), xytext=(6, 6),
                textcoords="offset points", fontsize=8)
    ax.annotate(f"{db(fext):.1f} dB", (MARK_HZ, db(fext)), xytext=(6, 6),
                textcoords="offset points", fontsize=8)
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-70, 2)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dB, 50 ohm ports")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower left", fontsize=8)
    fig.text(0.01, 0.01, "Made by channel/plot_loss.py from ngspice AC of channel/channel.sp",
             fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return db(loss), db(fext)


def main():
    corner = spice.corner_from_env(workdir=f"{RUN_DIR}/plot", corner="tt")
    result = channel_ac(corner, "ac dec 100 10meg 5g")
    loss, fext = plot(result)
    print(f"SDD21 at 1 GHz {loss:.2f} dB, FEXT at 1 GHz {fext:.1f} dB, wrote {FIGURE}")


if __name__ == "__main__":
    main()
