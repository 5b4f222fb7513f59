#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py  layout of the ring VCO with its band DAC
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "vco.sp"

# GDS layers of the kit (layer, datatype)
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

VIA_W = 0.19        # Via1..Via4 are fixed squares
PAD = 0.29          # via with 0.05 um of metal on every side (endcap rule)
RISER_W = 0.20      # Metal2 riser, minimum width
TRACK_W = 0.24      # Metal3 signal track
TRACK_PITCH = 0.60
PHASE_GAP = 1.50    # Metal4 space between phase tracks
POWER_W = 0.60      # Metal3 supply track
TRUNK_W = 0.30      # Metal4 signal trunk
POWER_TRUNK_W = 1.50
TRUNK_GAP = 0.50    # Metal4 space between trunks
SLOT_MARGIN = 0.70  # each device slot reaches this far beyond its diffusion
SUPPLIES = ("vdd", "vss")

# rppd lengths above this are drawn as equal segments in series
RES_SEGMENT_MAX = 40.0

# ring stage k drives o(k); the order along the row that makes the longest phase
# track span five stage pitches rather than seven
RING_ORDER = (0, 4, 1, 5, 3, 7, 2, 6)
# each starver sits under the device it feeds, the proportional starver beside the
# driver starver
RING_P = ((("XMSP",), "XMDP"), (("XMIP",),), (("XMLP",), "XMCP"))
RING_N = ((("XMPN", "XMSN"), "XMDN"), (("XMIN",),), (("XMLN",), "XMCN"))

DAC_P = ("XMPRF", "XMPFX", "XMP1", "XMP2A", "XMP2B", "XMP3", "XMP4A", "XMP4B", "XMPB",
         "XMPRV", "XMPVB", "XMPPN", "XMPDF", "XMPVR", "XMPVI", "XMPVM", "XMPMI", "XMPMM")
DAC_N = ("XMNIB", "XMNRF", "XMNRS", "XMNRV", "XMNVB", "XMKN0", "XMN0", "XMKN1A", "XMN1A",
         "XMKN1B", "XMN1B", "XMKN2", "XMN2", "XMKN3A", "XMN3A", "XMKN3B", "XMN3B", "XMNB",
         "XMN5", "XMNPN", "XMNVR", "XMNDM", "XMNVI", "XMNVS", "XMNMI", "XMNMS", "XMNMD", "XMNMM")
# the enable inverter, whose nets stay still, stands next to the vote slices
LEGS_P = ("XMPIB0", "XMPIB1", "XMPIB2", "XMPIB3", "XMP1G", "XMP2G", "XMP2O", "XMP3G",
          "XMP4G", "XMP4O", "XMPE0", "XMPE1", "XMPE2", "XMPE3", "XMPE4", "XMPE5", "XMPE6",
          "XMPIEN")
LEGS_N = ("XMNIB0", "XMNIB1", "XMNIB2", "XMNIB3", "XMN1G", "XMN1O", "XMN2G", "XMN3G",
          "XMN3O", "XMN4G", "XMNE0", "XMNE1", "XMNE2", "XMNE3", "XMNE4", "XMNIEN")
# one vote slice: its two inverters, then its up and dn legs; the pmos halves of the
# inverters stand over their slice so that the vote inputs stay short
SLICE_P = ("XMPIU", "XMPID")
SLICE_N = ("XMNIU", "XMNID", ("XMUC", "XMUS", "XMUD"), ("XMDC", "XMDS", "XMDD"))
SLICES = 4
# the nodes that the vote legs feed: shielded in every channel, and in the lanes nearest
# the legs so that every vote line's riser crosses them alike
VOTE_NODES = ("vr", "pn", "vdum")
# the vote lines and their complements, fenced off from the other tracks by a shield
VOTE_LINES = tuple(f"{sign}{k}" for sign in ("up", "upb", "dn", "dnb") for k in range(SLICES))
RESISTORS = ("XRIB", "XRVI", "XRMI")
TIE_EVERY = 12.0    # a substrate or well tie riser at least this often along a row


# ---------------------------------------------------------------------------
# The schematic: devices and ports
# ---------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    kind: str                 # "nmos", "pmos" or "rppd"
    nets: dict                # terminal -> net
    w: float                  # um, total
    l: float                  # um
    fingers: int = 1


def _um(text):
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not m:
        raise ValueError(f"unreadable size {text!r} in {SCHEMATIC}")
    return float(m.group(1)) * (1.0 if m.group(2) else 1e6)


def read_schematic(path=SCHEMATIC):
    """Ports and devices of the subcircuit vco; wire-load capacitors are skipped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "vco":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("X"):
            params = dict(w.split("=") for w in words if "=" in w)
            model = [w for w in words[1:] if "=" not in w][-1]
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                kind = "nmos" if model.endswith("nmos") else "pmos"
                d, g, s, _b = nodes
                dev = Device(words[0], kind, {"d": d, "g": g, "s": s},
                             _um(params["w"]), _um(params["l"]), int(params.get("ng", 1)))
            elif model == "rppd":
                a, b, _sub = nodes
                dev = Device(words[0], "rppd", {"a": a, "b": b},
                             _um(params["w"]), _um(params["l"]))
            else:
                raise ValueError(f"{words[0]}: no drawing for model {model}")
            devices[dev.name] = dev
        elif inside and words[0].upper().startswith("C"):
            continue
        elif inside:
            raise ValueError(f"unreadable line in {path}: {line}")
    if ports is None:
        raise ValueError(f"{path} holds no subcircuit vco")
    return ports, devices


# ---------------------------------------------------------------------------
# The kit's device cells
# ---------------------------------------------------------------------------
class Kit:
    """PCells of SG13_dev, made by the klayout module and read into gdstk."""

    def __init__(self, folder):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        if not kit.is_dir():
            raise SystemExit(f"the kit's klayout python folder is missing: {kit}")
        sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
        import klayout.db as db
        try:
            import pya  # noqa: F401  the kit's PCells call pya.Logger, which klayout.db lacks
        except ImportError:
            sys.modules["pya"] = db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.layout = db.Layout()
        self.names = {}
        self.folder = Path(folder)

    def cell(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key not in self.names:
            text = {k: (f"{v:g}u" if isinstance(v, float) else str(v)) for k, v in params.items()}
            c = self.layout.create_cell(kind, "SG13_dev", text)
            if c is None:
                raise SystemExit(f"the kit has no PCell {kind}")
            name = f"{kind}_" + "_".join(f"{k}{text[k]}" for k in sorted(text)).replace(".", "p")
            c.name = name
            self.names[key] = name
        return self.names[key]

    def library(self):
        """Write the device cells and read them back as gdstk cells (flattened)."""
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / "vco_devices.gds"
        top = self.layout.create_cell("vco_devices")
        for name in self.names.values():
            top.insert(self.db.CellInstArray(self.layout.cell(name).cell_index(), self.db.Trans()))
        self.layout.write(str(path))
        lib = gdstk.read_gds(str(path))
        cells = {c.name: c for c in lib.cells}
        out = {}
        for name in self.names.values():
            flat = cells[name].copy(name).flatten()
            # the PCells' own labels and pins say nothing to LVS here
            pins = [p for p in flat.polygons if p.datatype == 2]
            if pins:
                flat.remove(*pins)
            if flat.labels:
                flat.remove(*flat.labels)
            out[name] = flat
        return out


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, n, x, y, pads=(True, True)):
    """Via n (1..4) at (x, y) with square pads on the metals below and above where
    asked; a Metal3 track already encloses a via by its width and length."""
    h = VIA_W / 2
    rect(cell, VIA[n], x - h, y - h, x + h, y + h)
    for m, pad in zip((n, n + 1), pads):
        if pad:
            rect(cell, METAL[m], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# ---------------------------------------------------------------------------
# One device in its slot, drawn with the channel above (+y); a pmos row mirrors it
# ---------------------------------------------------------------------------
def draw_mos(c, kit, dev, x0, y0, to_strip, tapped=("s", "g", "d")):
    """One MOS device in cell c, its diffusion's lower left at (x0, y0), channel side up:
    source bar below the diffusion (or source stripes left to run down into the tie
    strip), gate strap and drain bar on the channel side. Returns the taps of the
    terminals in tapped, the source stripes that run down and the diffusion's right edge."""
    nf = dev.fingers
    wf = round(dev.w / nf, 3)
    pitch = dev.l + 0.38              # the PCell's finger pitch
    pcell = kit.cell(dev.kind, w=round(dev.w, 3), l=dev.l, ng=nf)   # the PCell's w is the total
    c.add(gdstk.Reference(pcell, (x0, y0)))
    right = x0 + nf * pitch + 0.30    # diffusion's right edge
    stripe = [(x0 + i * pitch + 0.07, x0 + i * pitch + 0.23) for i in range(nf + 1)]
    down = []
    if to_strip:
        down = [stripe[i] for i in range(0, nf + 1, 2)]
    else:
        # source bar below the diffusion, from the tap at the left to the last source
        rect(c, METAL[1], x0 - 0.545, y0 - 0.50, stripe[-1 if nf % 2 == 0 else -2][1], y0 - 0.21)
        for i in range(0, nf + 1, 2):
            rect(c, METAL[1], stripe[i][0], y0 - 0.21, stripe[i][1], y0)
    # gate strap on the channel side, contacted over the first source stripe
    poly_r = x0 + 0.34 + (nf - 1) * pitch + dev.l
    rect(c, GATPOLY, x0, y0 + wf + 0.18, poly_r, y0 + wf + 0.48)
    gx = x0 + 0.15
    rect(c, CONT, gx - 0.08, y0 + wf + 0.25, gx + 0.08, y0 + wf + 0.41)
    # drain bar beyond the gate strap, from the first drain to the tap at the right
    rect(c, METAL[1], stripe[1][0], y0 + wf + 0.66, right + 0.545, y0 + wf + 0.95)
    for i in range(1, nf + 1, 2):
        rect(c, METAL[1], stripe[i][0], y0 + wf, stripe[i][1], y0 + wf + 0.66)
    taps = [("s", x0 - 0.40, y0 - 0.355), ("g", gx, y0 + wf + 0.33), ("d", right + 0.40, y0 + wf + 0.805)]
    taps = [t for t in taps if t[0] in tapped and not (t[0] == "s" and to_strip)]
    for t, x, y in taps:
        rect(c, VIA[1], x - VIA_W / 2, y - VIA_W / 2, x + VIA_W / 2, y + VIA_W / 2)
        # the gate pad stands alone: 0.34 wide for Metal1's least area
        grow = 0.025 if t == "g" else 0.0
        rect(c, METAL[1], x - PAD / 2 - grow, y - PAD / 2, x + PAD / 2 + grow, y + PAD / 2)
        rect(c, METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    return [(dev.nets[t], x, y, (dev.name, t)) for t, x, y in taps], down, right, wf


def mos_slot(kit, dev, supply=None):
    """A MOS device in its slot. Returns the slot cell, its width, its top (the
    channel side), its taps (net, x, y, (device, terminal)), its bottom and the source
    stripes that run straight down into the row's tie strip. A device whose source is
    the row's supply has no source bar and no source riser, and its slot starts closer
    to its diffusion."""
    c = gdstk.Cell(f"slot_{dev.name}")
    to_strip = dev.nets["s"] == supply
    m = 0.35 if to_strip else SLOT_MARGIN
    taps, down, right, wf = draw_mos(c, kit, dev, m, 0.0, to_strip)
    return c, right + SLOT_MARGIN, wf + 0.95, taps, (0.0 if to_strip else -0.50), down


def stack_slot(kit, lowers, uppers, supply, shielded=False):
    """Current sources side by side under the devices they feed, in one slot: their
    drain bars and the upper source bars are one piece of Metal1, so their node has no
    riser and no track. The sources' gate risers pass up beside the devices above, which
    start 0.6 um right of the last one so that the gate risers keep their distance.
    A shielded slot puts a grounded Metal2 riser beside every riser of the slot, so that
    a vote line couples into no node of its neighbours."""
    for lower in lowers:
        for upper in uppers:
            if lower.nets["d"] != upper.nets["s"] or lower.nets["s"] != supply:
                raise SystemExit(f"{lower.name} and {upper.name} do not stack")
    c = gdstk.Cell("slot_" + "_".join(d.name for d in list(lowers) + list(uppers)))
    m = 0.75 if shielded else 0.35
    wf = max(round(d.w / d.fingers, 3) for d in lowers)
    taps, down, x = [], [], m
    for lower in lowers:
        # a narrower source is raised so that every gate strap and drain bar lines up
        raised = wf - round(lower.w / lower.fingers, 3)
        lower_taps, lower_down, right, _wf = draw_mos(c, kit, lower, x, raised, True, tapped=("g",))
        for a, b in lower_down:
            if raised > 0:
                rect(c, METAL[1], a, 0.0, b, raised)
        taps += lower_taps
        down += lower_down
        gate_x = x + 0.15
        x = right + 0.75
    rect(c, METAL[1], m, wf + 0.66, right + 0.545, wf + 0.95)
    y_up = wf + 0.95 + 0.50           # the upper source bars sit on the drain bar
    x_up, top = gate_x + 0.6 + 0.2, 0.0
    shields = [gate_x - 0.475, gate_x + 0.475]
    for upper in uppers:
        up_taps, _down, up_right, up_wf = draw_mos(c, kit, upper, x_up, y_up, False,
                                                   tapped=("g", "d"))
        taps += up_taps
        top = max(top, y_up + up_wf + 0.95)
        right = max(right, up_right)
        gate, drain = up_taps[0][1], up_taps[1][1]
        shields += [(gate + drain) / 2, drain + 0.5]
        x_up = up_right + (1.25 if shielded else 0.75)
    if shielded:
        taps += [(supply, x, wf + 0.1, "shield") for x in shields[:-1]]
    return c, right + SLOT_MARGIN, top, taps, 0.0, down


def rppd_slot(kit, name, w, l, a, b):
    """One rppd segment, standing, with its taps at both heads."""
    pcell = kit.cell("rppd", w=w, l=l, b=0)
    c = gdstk.Cell(f"slot_{name}")
    m = 0.5
    c.add(gdstk.Reference(pcell, (m, 0)))
    # bottom head tap over the body's axis; top head reaches right to its own tap
    xb, xt = m + w / 2, m + w / 2 + 0.6
    rect(c, METAL[1], m + 0.02, l + 0.13, xt + PAD / 2, l + 0.43)
    taps = [(a, xb, -0.28, None), (b, xt, l + 0.28, None)]
    for _n, x, y, _r in taps:
        rect(c, VIA[1], x - VIA_W / 2, y - VIA_W / 2, x + VIA_W / 2, y + VIA_W / 2)
        rect(c, METAL[1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        rect(c, METAL[2], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    return c, xt + PAD / 2 + 0.7, l + 0.43, taps, -0.43, []


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    kind: str                 # "nmos", "pmos" or "rppd"
    cell: gdstk.Cell
    width: float
    depth: float              # from the channel line down to the row's far edge
    taps: list                # (net, x, y) in the row frame: channel line at y=0, row below
    at: dict                  # left edge of every slot, by its cell's name


def build_row(kit, name, kind, slots, tie_net, pad_to=0.0):
    """Slots side by side, tops aligned under the channel line (y=0), with a tie
    strip along the far edge and a tie riser at least every TIE_EVERY um. A number
    among the slots moves the next slot right to that x."""
    row = gdstk.Cell(name)
    x, taps, bottom = 0.0, [], 0.0
    since_tie = TIE_EVERY
    tie_x, downs, at = [], [], {}
    for entry in slots:
        if isinstance(entry, float):
            since_tie += max(0.0, entry - x)
            x = max(x, entry)
            continue
        c, width, top, staps, low, down = entry
        if tie_net and since_tie >= TIE_EVERY:
            tie_x.append(x + 0.5)
            x += 1.0
            since_tie = 0.0
        y0 = -0.4 - top                       # every slot's top 0.4 below the line
        row.add(gdstk.Reference(c, (x, y0)))
        at[c.name] = x
        for net, tx, ty, ref in staps:
            taps.append((net, x + tx, y0 + ty, ref))
        bottom = min(bottom, y0 + low)
        downs += [(x + a, x + b, y0) for a, b in down]
        x += width
        since_tie += width
    if tie_net:
        if since_tie > TIE_EVERY / 2:
            tie_x.append(x + 0.5)
            x += 1.0
        x = max(x, pad_to)
        ytop = bottom - 0.6
        strip = (ytop - 1.0, ytop)
        rect(row, METAL[1], 0, strip[0], x, strip[1])
        for a, b, yb in downs:
            rect(row, METAL[1], a, strip[1], b, yb)
        tap = kit.cell("ptap1" if kind == "nmos" else "ntap1", w=round(x, 2), l=1.0)
        row.add(gdstk.Reference(tap, (0, strip[0])))
        yt = (strip[0] + strip[1]) / 2
        for tx in tie_x:
            via(row, 1, tx, yt)
            taps.append((tie_net, tx, yt, None))
        bottom = strip[0] - (0.3 if kind == "pmos" else 0.0)
        if kind == "pmos":
            rect(row, NWELL, -0.3, bottom, x + 0.3, 0.0 - 0.4 + 0.31)
    return Row(name, kind, row, x, -bottom, taps, at)



# ---------------------------------------------------------------------------
# Channels: one Metal3 track for each net, risers from the row's taps
# ---------------------------------------------------------------------------
@dataclass
class Track:
    net: str
    x0: float
    x1: float
    width: float
    y: float = 0.0            # centre, from the channel's row edge outwards


def assign_tracks(spans, quiet=(), near=(), guarded=(), fenced=(), shield_reach=0.0):
    """Greedy left-edge packing: supply tracks first and alone, then the nets of near
    alone in that order, then signal tracks sharing a lane where their spans are apart,
    then the nets of fenced sharing lanes among themselves, then the nets of quiet (the
    ring's phases), in that order, farthest from the row and PHASE_GAP apart. Every net
    of guarded has a lane of its own between two grounded shield tracks, and a shield
    track stands between the fenced nets and the rest. Shields run on to shield_reach."""
    lanes = []                # [width, [(x0, x1)], [tracks], gap]
    rank = {n: i for i, n in enumerate(quiet)}
    first = {n: i for i, n in enumerate(near)}
    alone = set(quiet) | set(near) | set(guarded)

    def order(t):
        return (t.net in rank, rank.get(t.net, 0), t.net in fenced, t.net not in SUPPLIES,
                t.net not in first, first.get(t.net, 0), t.x0)

    for t in sorted(spans, key=order):
        placed = False
        if t.net not in SUPPLIES and t.net not in alone:
            for lane in lanes:
                if lane[0] == TRACK_W and lane[2][0].net not in alone and \
                        (lane[2][0].net in fenced) == (t.net in fenced) and \
                        all(t.x1 + 0.6 < a or t.x0 - 0.6 > b for a, b in lane[1]):
                    lane[1].append((t.x0, t.x1))
                    lane[2].append(t)
                    placed = True
                    break
        if not placed:
            gap = PHASE_GAP if t.net in quiet else TRACK_PITCH - TRACK_W
            lanes.append([t.width, [(t.x0, t.x1)], [t], gap])

    def shield(x0):
        t = Track(f"shield{len(spans)}", x0 - 0.3, shield_reach, TRACK_W)
        spans.append(t)
        return [TRACK_W, [(t.x0, t.x1)], [t], TRACK_PITCH - TRACK_W]

    # shields on both sides of every guarded lane, one between two guarded lanes, and
    # one ahead of the fenced lanes
    shielded = []
    fence = [t.x0 for lane in lanes for t in lane[2] if t.net in fenced]
    for lane in lanes:
        net = lane[2][0].net
        if net in guarded:
            if not shielded or not shielded[-1][2][0].net.startswith("shield"):
                shielded.append(shield(lane[2][0].x0))
            shielded += [lane, shield(lane[2][0].x0)]
        else:
            if net in fenced and fence:
                if not shielded[-1][2][0].net.startswith("shield"):
                    shielded.append(shield(min(fence)))
                fence = []
            shielded.append(lane)
    lanes = shielded

    y, last_gap = 0.5, 0.0
    for width, _spans, tracks, gap in lanes:
        y += max(gap, last_gap) if last_gap else 0.0
        y += width / 2
        for t in tracks:
            t.y = y
        y += width / 2
        last_gap = gap
    return y + max(last_gap, 0.5)


# ---------------------------------------------------------------------------
# The block
# ---------------------------------------------------------------------------
def build(out):
    ports, devices = read_schematic()
    kit = Kit(Path(out).parent)
    top = gdstk.Cell("vco")

    def slot(name):
        dev = devices[name]
        return mos_slot(kit, dev, supply="vdd" if dev.kind == "pmos" else "vss")

    # -- ring stage: one cell, stepped eight times
    def ring_slot(group, supply):
        lowers, uppers = group[0], group[1:]
        if not uppers:
            return slot(f"{lowers[0]}0")
        return stack_slot(kit, [devices[f"{n}0"] for n in lowers],
                          [devices[f"{n}0"] for n in uppers], supply)

    stage_p = [ring_slot(n, "vdd") for n in RING_P]
    stage_n = [ring_slot(n, "vss") for n in RING_N]

    rows = {}
    rows["ring_p"] = build_row(kit, "ring_stage_p", "pmos", stage_p, "vdd")
    rows["ring_n"] = build_row(kit, "ring_stage_n", "nmos", stage_n, "vss")
    stage_w = max(rows["ring_p"].width, rows["ring_n"].width)
    # the stage's tie strips and well run its whole pitch, so neighbours abut
    rows["ring_p"] = build_row(kit, "ring_stage_p", "pmos", stage_p, "vdd", stage_w)
    rows["ring_n"] = build_row(kit, "ring_stage_n", "nmos", stage_n, "vss", stage_w)

    # -- other rows
    rows["dac_p"] = build_row(kit, "dac_p", "pmos", [slot(n) for n in DAC_P], "vdd")
    rows["dac_n"] = build_row(kit, "dac_n", "nmos", [slot(n) for n in DAC_N], "vss")
    def slice_slot(entry, i):
        # a vote leg's current source under its two steering switches
        if isinstance(entry, str):
            return slot(f"{entry}{i}")
        return stack_slot(kit, [devices[f"{entry[0]}{i}"]], [devices[f"{n}{i}"] for n in entry[1:]], "vss",
                          shielded=True)

    legs_n = [slot(n) for n in LEGS_N]
    for i in range(SLICES):
        legs_n += [slice_slot(n, i) for n in SLICE_N]
    rows["legs_n"] = build_row(kit, "legs_n", "nmos", legs_n, "vss")
    legs_p = [slot(n) for n in LEGS_P]
    for i in range(SLICES):
        legs_p.append(float(rows["legs_n"].at[f"slot_{SLICE_N[0]}{i}"]))
        legs_p += [slot(f"{n}{i}") for n in SLICE_P]
    rows["legs_p"] = build_row(kit, "legs_p", "pmos", legs_p, "vdd")
    res_slots = []
    for name in RESISTORS:
        dev = devices[name]
        count = max(1, int(-(-dev.l // RES_SEGMENT_MAX)))
        seg = round(dev.l / count, 3)
        nodes = [dev.nets["a"]] + [f"{name}_{i}" for i in range(1, count)] + [dev.nets["b"]]
        for i in range(count):
            res_slots.append(rppd_slot(kit, f"{name}_{i}", dev.w, seg, nodes[i], nodes[i + 1]))
    rows["res"] = build_row(kit, "res", "rppd", res_slots, None)

    drawn = {n for lowers, *uppers in RING_P + RING_N for n in list(lowers) + uppers}
    listed = {n for n in devices if any(n.startswith(p) and n[len(p):].isdigit() for p in drawn)}
    listed |= set(DAC_P + DAC_N + LEGS_P + LEGS_N + RESISTORS)
    slice_names = [n for entry in SLICE_P + SLICE_N for n in ([entry] if isinstance(entry, str) else entry)]
    listed |= {f"{n}{i}" for n in slice_names for i in range(SLICES)}
    if listed != set(devices):
        raise SystemExit(f"devices of {SCHEMATIC} not placed: {sorted(set(devices) - listed)}; "
                         f"placed but not in it: {sorted(listed - set(devices))}")

    # -- the ring rows: eight instances of the stage, with each stage's nets
    order_x = {k: i * stage_w for i, k in enumerate(RING_ORDER)}
    for key in ("ring_p", "ring_n"):
        taps = []
        for k in RING_ORDER:
            for net, x, y, ref in rows[key].taps:
                if ref:
                    name, term = ref
                    net = devices[name[:-1] + str(k)].nets[term]
                taps.append((net, order_x[k] + x, y, ref))
        rows[key].taps = taps
        rows[key].width = 8 * stage_w

    # -- channels
    pairs = {"ring": ("ring_n", "ring_p"), "dac": ("dac_n", "dac_p"), "legs": ("legs_n", "legs_p"),
             "res": ("res", None)}
    pair_of = {}
    for pair, keys in pairs.items():
        for key in keys:
            if key:
                for net, *_ in rows[key].taps:
                    pair_of.setdefault(net, set()).add(pair)
    phases = [p for p in ports if re.fullmatch(r"o[0-7]", p)]
    trunked = sorted(n for n in pair_of if len(pair_of[n]) > 1)
    missing = [p for p in ports if p not in pair_of]
    if missing:
        raise SystemExit(f"ports with no device in the layout: {missing}")
    block_w = max(r.width for r in rows.values())
    # the vote nodes' trunks stand between grounded shield trunks, next to the supplies
    trunk_x, shield_x, x = {}, [], block_w + 1.5
    guarded = [n for n in VOTE_NODES if n in trunked]
    order = [n for n in trunked if n not in guarded and n not in SUPPLIES]
    for net in guarded:
        order += [None, net]
    order += [None] + [n for n in trunked if n in SUPPLIES]
    for net in order:
        w = POWER_TRUNK_W if net in SUPPLIES else TRUNK_W
        if net is None:
            shield_x.append(x + w / 2)
        else:
            trunk_x[net] = x + w / 2
        x += w + TRUNK_GAP + 0.3
    right_edge = x

    channels = {}
    for key, row in rows.items():
        spans = {}
        for net, tx, *_ in row.taps:
            a, b = spans.get(net, (tx, tx))
            spans[net] = (min(a, tx), max(b, tx))
        for net in spans:
            if net in trunk_x:
                reach = trunk_x[net] + (0.6 if net in SUPPLIES else 0.0)
                spans[net] = (spans[net][0], reach)
        channels[key] = spans

    # jumpers join a net's two tracks of one pair, where no trunk does
    jumpers = {}
    for pair, (kn, kp) in pairs.items():
        if not kp:
            continue
        used = []
        for net in sorted(set(channels[kn]) & set(channels[kp])):
            if net in trunk_x:
                continue
            a = max(channels[kn][net][0], channels[kp][net][0])
            b = min(channels[kn][net][1], channels[kp][net][1])
            if net in phases:
                # the same place in every stage: over the stage's own output column
                k = int(net[1:])
                a = b = order_x[k] + 0.15
            cand = a
            while any(abs(cand - u) < TRUNK_W + TRUNK_GAP + 0.3 for u in used):
                cand += 0.05
            used.append(cand)
            jumpers[(pair, net)] = cand
            for key in (kn, kp):
                x0, x1 = channels[key][net]
                channels[key][net] = (min(x0, cand), max(x1, cand))

    # every phase track as long as the longest, in each ring channel
    for key in ("ring_n", "ring_p"):
        longest = max(channels[key][p][1] - channels[key][p][0] for p in phases)
        for p in phases:
            x0, x1 = channels[key][p]
            channels[key][p] = (x0, x0 + longest)

    heights, tracks = {}, {}
    for key, spans in channels.items():
        # a track is at least 0.8 um long, for Metal3's least area
        tlist = [Track(n, min(a - PAD / 2, (a + b) / 2 - 0.4), max(b + PAD / 2, (a + b) / 2 + 0.4),
                       POWER_W if n in SUPPLIES else TRACK_W)
                 for n, (a, b) in spans.items()]
        # the ring's two channels take the phases in opposite orders, so that every
        # phase has the same sum of riser lengths and the same jumper length
        quiet = [f"o{k}" for k in range(8)] if key.startswith("ring") else []
        near = VOTE_NODES if key == "legs_n" else ()
        heights[key] = assign_tracks(tlist, quiet=quiet[::-1] if key == "ring_p" else quiet, near=near,
                                     guarded=VOTE_NODES, fenced=VOTE_LINES,
                                     shield_reach=trunk_x["vss"] + 0.6)
        tracks[key] = {t.net: t for t in tlist}

    # -- stack: res row, legs pair, dac pair, ring pair, each row's channel beside it
    # A row's frame has the channel line at y=0 and the row below; nmos rows keep it,
    # pmos rows are mirrored so that their channel lies below them.
    origin, y = {}, 0.0
    for pair in ("res", "legs", "dac", "ring"):
        kn, kp = pairs[pair]
        y += rows[kn].depth
        origin[kn] = (y, +1)              # channel line, direction of the channel
        y += heights[kn]
        if kp:
            y += heights[kp] + 0.6
            origin[kp] = (y, -1)
            y += rows[kp].depth
        y += 2.5
    block_h = y

    # -- draw rows
    for key, row in rows.items():
        y0, s = origin[key]
        if key.startswith("ring"):
            for k in RING_ORDER:
                top.add(gdstk.Reference(row.cell, (order_x[k], y0), x_reflection=(s < 0)))
        else:
            top.add(gdstk.Reference(row.cell, (0, y0), x_reflection=(s < 0)))

    # -- risers, tracks, jumpers and trunks
    def track_y(key, net):
        y0, s = origin[key]
        return y0 + s * tracks[key][net].y

    # The phases run on Metal4, in lanes next to their row where no Metal3 track lies,
    # so that the other nets' risers cross them two levels below; their two tracks of
    # a ring are joined by a Metal5 jumper. Every other net runs on Metal3.
    for key, row in rows.items():
        y0, s = origin[key]
        landings = {}
        for net, tx, ty, ref in row.taps:
            yt = y0 + s * ty
            yk = track_y(key, net)
            # a shield reaches past the lanes of the vote nodes
            reach = max([yk] + [track_y(key, n) for n in VOTE_NODES if n in tracks[key]]) \
                if ref == "shield" else yk
            rect(top, METAL[2], tx - RISER_W / 2, yt, tx + RISER_W / 2, reach)
            via(top, 2, tx, yk, pads=(True, False))
            if net in phases:
                via(top, 3, tx, yk, pads=(False, False))
                landings.setdefault(yk, []).append(tx)
        # Metal3 landings under the phase tracks: 0.5 um long for Metal3's least
        # area, and merged where two would stand closer than Metal3's space
        for yk, xs in landings.items():
            xs = sorted(xs)
            runs = [[xs[0] - 0.25, xs[0] + 0.25]]
            for x in xs[1:]:
                if x - 0.25 - runs[-1][1] < 0.25:
                    runs[-1][1] = x + 0.25
                else:
                    runs.append([x - 0.25, x + 0.25])
            for a, b in runs:
                rect(top, METAL[3], a, yk - PAD / 2, b, yk + PAD / 2)
        for net, t in tracks[key].items():
            yk = track_y(key, net)
            rect(top, METAL[4 if net in phases else 3], t.x0, yk - t.width / 2, t.x1, yk + t.width / 2)
            if net in trunk_x:
                via(top, 3, trunk_x[net], yk, pads=(False, True))
            elif net.startswith("shield"):
                for dx in (-0.45, 0.45):
                    via(top, 3, trunk_x["vss"] + dx, yk, pads=(False, True))
                for sx in shield_x:
                    via(top, 3, sx, yk, pads=(False, True))

    for (pair, net), jx in jumpers.items():
        kn, kp = pairs[pair]
        ya, yb = track_y(kn, net), track_y(kp, net)
        if net in phases:
            via(top, 4, jx, ya, pads=(False, True))
            via(top, 4, jx, yb, pads=(False, True))
            rect(top, METAL[5], jx - TRUNK_W / 2, ya, jx + TRUNK_W / 2, yb)
        else:
            via(top, 3, jx, ya, pads=(False, True))
            via(top, 3, jx, yb, pads=(False, True))
            rect(top, METAL[4], jx - TRUNK_W / 2, ya, jx + TRUNK_W / 2, yb)

    shield_ys = [track_y(k, n) for k in rows for n in tracks[k] if n.startswith("shield")]
    for sx in shield_x:
        rect(top, METAL[4], sx - TRUNK_W / 2, min(shield_ys) - PAD / 2, sx + TRUNK_W / 2, max(shield_ys) + PAD / 2)
    for net, tx in trunk_x.items():
        ys = [track_y(k, net) for k in rows if net in tracks[k]]
        if net == "vss":
            ys += shield_ys
        w = POWER_TRUNK_W if net in SUPPLIES else TRUNK_W
        rect(top, METAL[4], tx - w / 2, min(ys) - PAD / 2, tx + w / 2, max(ys) + PAD / 2)
        if net in SUPPLIES:
            for yk in ys:
                for dx in (-0.45, 0.45):
                    via(top, 3, tx + dx, yk, pads=(False, True))

    # -- ports: on the trunk's top end, or on the net's track in its pair's nmos channel
    for net in ports:
        if net in trunk_x:
            w = POWER_TRUNK_W if net in SUPPLIES else TRUNK_W
            ys = [track_y(k, net) for k in rows if net in tracks[k]]
            xl, yl, m = trunk_x[net], max(ys), 4
            rect(top, PIN[4], xl - w / 2, yl - 0.5, xl + w / 2, yl + PAD / 2)
        else:
            key = next(k for k in ("ring_n", "dac_n", "legs_n", "res", "ring_p", "dac_p", "legs_p")
                       if net in tracks[k])
            t = tracks[key][net]
            xl, yl = (t.x0 + t.x1) / 2, track_y(key, net)
            m = 4 if net in phases else 3
            rect(top, PIN[m], t.x0, yl - t.width / 2, t.x1, yl + t.width / 2)
        top.add(gdstk.Label(net, (xl, yl), layer=TEXT[m][0], texttype=TEXT[m][1]))

    lib = gdstk.Library("okapi_vco", unit=1e-6, precision=5e-9)
    lib.add(top, *top.dependencies(True))
    names = {c.name for c in lib.cells}
    lib.add(*[c for n, c in kit.library().items() if n not in names])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"vco layout {right_edge:.1f} x {block_h:.1f} um written to {out}")
    return right_edge, block_h


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build" / "gds" / "vco.gds"))
    args = ap.parse_args()
    build(args.out)


if __name__ == "__main__":
    main()
