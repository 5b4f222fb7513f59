# ---------------------------------------------------------------------------
# __init__.py  block benches and their hand runs
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from okapi import spice


def hand_run(measure, corners=None, label="block"):
    """Run a block's measure() at the corner signoff hands over, or by hand at the corners named."""
    if os.environ.get("SIGNOFF_HEADER"):
        start = spice.cpu_seconds()
        for key, value in measure(spice.corner_from_env()).items():
            print(f"{key} = {value:.6g}")
        print(f"cpu_{label}_s = {spice.cpu_seconds() - start:.1f}")
        return
    for name in corners or sys.argv[1:] or list(spice.CORNERS):
        start = spice.cpu_seconds()
        figures = measure(name)
        print(f"{name}  ({spice.cpu_seconds() - start:.1f} CPU s)")
        for key, value in figures.items():
            print(f"  {key:<22s} {value:10.4g}")


def block_corner(corner, bench, blocks, workdir=None):
    """The corner a block bench runs in: as given, or a hand run in its own folder."""
    if isinstance(corner, spice.Corner):
        return corner
    if workdir is None:
        base = os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "hand" / corner
        workdir = Path(base) / bench
    return spice.corner_from_env(workdir=workdir, corner=corner, blocks=blocks)
