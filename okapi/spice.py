# ---------------------------------------------------------------------------
# spice.py  ngspice runs at one corner
# ---------------------------------------------------------------------------
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# Leaf blocks in the order the netlist lists them; rx_lane only wires them
# and is included by the lane deck.
BLOCKS = ["rx_pad", "term", "ctle", "slicer", "retime", "bbpd", "demux",
          "pfd", "cp", "lf", "vco", "clkbuf", "div4", "refbuf", "bias"]

# Drawn blocks: hand runs take their extraction where `make extract` has written it
EXTRACTED = {"vco": ROOT / "build" / "extracted" / "vco.spice"}

# Hand runs use the same corners as the locked limits
CORNERS = {
    "tt":      dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ", wire=1.0),
    "ss_hot":  dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs", wire=1.1),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", wire=0.9),
}


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    wire: float
    header: Path
    netlist: Path
    workdir: Path
    seed: int = 0

    def deck(self, title, body, analysis, signals, output="out.txt", step_format=None):
        """Deck text: title, header, cells, body, and a control block that writes `signals`."""
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 body.strip(),
                 ".control",
                 "set num_threads=1",
                 "set wr_singlescale",
                 "set wr_vecnames",
                 "option numdgt=9",
                 analysis.strip(),
                 f"wrdata {output} " + " ".join(signals),
                 "quit",
                 ".endc",
                 ".end", ""]
        return "\n".join(lines)


def _hand_header(name, path, seed=None):
    c = CORNERS[name]
    res = "res_typ" if c["res"] == "typ" else f"res_{c['res']}"
    cap = "cap_typ" if c["cap"] == "typ" else f"cap_{c['cap']}"
    hbt = "hbt_typ" if c["hbt"] == "typ" else f"hbt_{c['hbt']}"
    mos = f"mos_{c['process']}"
    if seed:
        mos, res, cap = mos + "_mismatch", "res_typ_mismatch", "cap_typ_mismatch"
    text = [f"* {name} (hand run)",
            f".lib {MODELS}/cornerMOSlv.lib {mos}",
            f".lib {MODELS}/cornerMOShv.lib {mos}",
            f".lib {MODELS}/cornerRES.lib {res}",
            f".lib {MODELS}/cornerCAP.lib {cap}",
            f".lib {MODELS}/cornerHBT.lib {hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
            f".option seed={seed or 1}",
            f".temp {c['temp']}",
            f".param vdd={c['vdd']}",
            f".param wire={c['wire']}", ""]
    path.write_text("\n".join(text))


def _hand_netlist(path, blocks=None):
    parts = []
    for block in blocks or BLOCKS:
        source = ROOT / "spice" / f"{block}.sp"
        drawn = EXTRACTED.get(block)
        if drawn is not None and drawn.exists():
            source = drawn
        elif drawn is not None:
            print(f"note: hand run with the schematic of {block}, as {drawn} is missing "
                  f"(make extract)", file=sys.stderr)
        if source.exists():
            parts.append(source.read_text())
    path.write_text("\n".join(parts))


def with_fixtures(corner, blocks):
    """The corner with schematic fixtures added to its netlist: each block of `blocks`
    that the netlist does not define is appended from spice/, so that a bench on one
    drawn block can feed and load it as the lane does."""
    text = Path(corner.netlist).read_text()
    parts = [text]
    for block in blocks:
        if re.search(rf"^\s*\.subckt\s+{re.escape(block)}\s", text, re.M | re.I):
            continue
        source = ROOT / "spice" / f"{block}.sp"
        if not source.exists():
            raise SimError(f"no schematic {source} for fixture {block}")
        parts.append(source.read_text())
    path = Path(corner.workdir) / "cells_with_fixtures.spice"
    path.write_text("\n".join(parts))
    return dataclasses.replace(corner, netlist=path)


def corner_from_env(workdir=None, corner="tt", blocks=None, seed=None):
    """The corner that signoff hands a command bench, or a hand run of `corner`."""
    env = os.environ
    if env.get("SIGNOFF_HEADER"):
        work = Path(workdir or env["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        return Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), float(env.get("SIGNOFF_WIRE", "1.0")),
                      Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), work,
                      int(env.get("SIGNOFF_SEED") or 0))
    work = Path(workdir or ROOT / "build" / "hand" / corner)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = work / "header.spice", work / "cells.spice"
    _hand_header(corner, header, seed)
    _hand_netlist(netlist, blocks)
    c = CORNERS[corner]
    return Corner(corner, c["vdd"], c["temp"], c["wire"], header, netlist, work, seed or 0)


def _spiceinit(folder):
    source = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(source, folder / ".spiceinit")


ERROR_PATTERNS = re.compile(r"(^|\s)(error|fatal)\b|could not find|unknown subckt|"
                            r"timestep too small|singular matrix|no such vector|"
                            r"measure .* failed", re.I)


def run(corner, name, deck_text, output="out.txt"):
    """Run one deck in its own folder and return the columns of its wrdata file."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    (folder / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_PATTERNS.search(line)
           and "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {proc.returncode}): "
                       + "; ".join(bad[:5]) + f" -- see {folder}/ngspice.log")
    return read_wrdata(folder / output)


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"no output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"empty output {path}")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as err:
        raise SimError(f"unreadable output {path}: {err}") from err
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {data.shape[1]} columns for {len(names)} names")

    # a complex vector is written as two columns of one name, real then imaginary
    columns = {}
    i = 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            columns[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            if names[i] in columns:
                raise SimError(f"{path}: vector {names[i]} written twice")
            columns[names[i]] = data[:, i]
            i += 1
    return columns


def cpu_seconds():
    """CPU time of this process and its finished children."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system
