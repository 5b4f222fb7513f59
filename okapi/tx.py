# ---------------------------------------------------------------------------
# tx.py  bench transmitters and channel as SPICE text
# ---------------------------------------------------------------------------
import math
import re
from numbers import Integral, Real

from okapi import spice

CHANNEL = spice.ROOT / "channel" / "channel.sp"

# bench transmitter
SWING_VPPD  = 0.8       # differential, into a matched 100 ohm load
SOURCE_OHMS = 50.0      # per side
PAD_F       = 200e-15   # pad and ESD at each line end
AC_COUPLE_F = 10e-9     # per side, 1 us with 100 ohm around it
TERM_OHMS   = 50.0      # aggressor far end, per side
UI_S        = 500e-12
EDGE_S      = 30e-12    # 0 to 100 %

_NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\[\]:]*$")


def _check_bits(bits, name):
    if isinstance(bits, (str, bytes)) or not hasattr(bits, "__len__"):
        raise ValueError(f"{name} must be a sequence of 0 and 1, not {type(bits).__name__}")
    if len(bits) == 0:
        raise ValueError(f"{name} is empty")
    out = []
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or not isinstance(bit, Integral) or bit not in (0, 1):
            raise ValueError(f"{name}[{index}] is {bit!r}, not 0 or 1")
        out.append(int(bit))
    return out


def _check_time(value, name, low=0.0, allow_low=True):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number of seconds, not {value!r}")
    if value < low or (value == low and not allow_low):
        raise ValueError(f"{name} = {value:g} s is too small")
    return float(value)


def _check_node(node, name):
    if not isinstance(node, str) or not _NODE.match(node) or node == "0":
        raise ValueError(f"{name} must be a plain node name, not {node!r}")
    return node


def nrz_points(bits, delay_s, ui=UI_S, edge=EDGE_S):
    """Corner points (time, level) of an NRZ wave with levels -1 and +1.

    The wave sits at 0 until the first edge, so the operating point charges
    the coupling capacitors to the mean of the data. Each edge is a linear
    ramp of `edge` (0 to 100 %) centred on its bit boundary, so bit k holds
    its level between the 50 % crossings at delay_s + k*ui and
    delay_s + (k+1)*ui.
    """
    bits = _check_bits(bits, "bits")
    ui = _check_time(ui, "ui", 0.0, allow_low=False)
    edge = _check_time(edge, "edge", 0.0, allow_low=False)
    if edge >= ui:
        raise ValueError(f"edge {edge:g} s must be shorter than ui {ui:g} s")
    delay_s = _check_time(delay_s, "delay_s", edge / 2, allow_low=False)

    points = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = 1.0 if bit else -1.0
        if target != level:
            boundary = delay_s + k * ui
            points.append((boundary - edge / 2, level))
            points.append((boundary + edge / 2, target))
            level = target
    return points


def _pwl(points, offset, scale):
    pairs = [f"{t:.6e} {offset + scale * level:.6g}" for t, level in points]
    rows = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "PWL(\n+ " + "\n+ ".join(rows) + ")"


def _pair(label, points, cm_node, far_p, far_n):
    """Source, pads and coupling capacitors of one differential transmitter."""
    amplitude = SWING_VPPD / 2
    p, n = f"btx_{label}p", f"btx_{label}n"
    return [
        f"Vbtx_{label}p   {p}s  {cm_node}  {_pwl(points, 0.0, amplitude)}",
        f"Vbtx_{label}n   {n}s  {cm_node}  {_pwl(points, 0.0, -amplitude)}",
        f"Rbtx_{label}p   {p}s  {p}d  {SOURCE_OHMS:g}",
        f"Rbtx_{label}n   {n}s  {n}d  {SOURCE_OHMS:g}",
        f"Cbtx_pad{label}p {p}d  0  {PAD_F:g}",
        f"Cbtx_pad{label}n {n}d  0  {PAD_F:g}",
        f"Cbtx_ac{label}p  {p}d  {far_p}  {AC_COUPLE_F:g}",
        f"Cbtx_ac{label}n  {n}d  {far_n}  {AC_COUPLE_F:g}",
    ]


def bench_text(victim_bits, aggressor_bits, delay_s, rx_p="rxp", rx_n="rxn",
               ui=UI_S, edge=EDGE_S, vdd_node="vdd", aggressor_delay_s=None,
               channel=CHANNEL):
    """Element lines of both bench transmitters and the channel, ending at rx_p and rx_n.

    Victim bit k occupies [delay_s + k*ui, delay_s + (k+1)*ui) between the
    50 % crossings of its edges at the transmitter, and bit 1 drives rx_p
    above rx_n. Each side swings 0.8 Vpp open circuit behind 50 ohm, which is
    800 mVppd into a matched 100 ohm load. The source common mode is half of
    vdd_node (0 V when vdd_node is None), which the coupling capacitors block.
    The aggressor data starts at aggressor_delay_s, which defaults to
    delay_s. aggressor_bits None leaves the aggressor quiet but terminated.

    The text includes the channel file unless channel is None. Start the
    transient from its operating point, not with uic, because the 10 nF
    coupling capacitors would otherwise charge with a 1 us time constant.
    """
    rx_p = _check_node(rx_p, "rx_p")
    rx_n = _check_node(rx_n, "rx_n")
    if rx_p == rx_n:
        raise ValueError("rx_p and rx_n are the same node")
    victim = nrz_points(victim_bits, delay_s, ui, edge)
    if aggressor_bits is None:
        aggressor = [(0.0, 0.0)]
    else:
        start = delay_s if aggressor_delay_s is None else aggressor_delay_s
        aggressor = nrz_points(aggressor_bits, start, ui, edge)

    lines = ["* bench transmitters and channel"]
    if channel is not None:
        lines += [f".include {channel}"]
    lines += [""]
    if vdd_node is None:
        cm_node = "0"
    else:
        vdd_node = _check_node(vdd_node, "vdd_node")
        cm_node = "btx_cm"
        # The common mode follows vdd without loading it.
        lines += [f"Ebtx_cm    btx_cm  0  {vdd_node} 0  0.5", ""]

    lines += ["* victim"]
    lines += _pair("v", victim, cm_node, "btx_vpc", "btx_vnc")
    lines += ["", "* aggressor"]
    lines += _pair("a", aggressor, cm_node, "btx_apc", "btx_anc")
    lines += [
        "", "* channel",
        f"Xbtx_chan  btx_vpc btx_vnc {rx_p} {rx_n} btx_apc btx_anc btx_apo btx_ano channel",
        "", "* aggressor far end",
        f"Cbtx_farap btx_apo 0  {PAD_F:g}",
        f"Cbtx_faran btx_ano 0  {PAD_F:g}",
        f"Rbtx_farap btx_apo 0  {TERM_OHMS:g}",
        f"Rbtx_faran btx_ano 0  {TERM_OHMS:g}",
        "",
    ]
    return "\n".join(lines)
