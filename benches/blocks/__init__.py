# ---------------------------------------------------------------------------
# __init__.py  block benches and their hand runs
# ---------------------------------------------------------------------------
import sys

from okapi import spice


def hand_run(measure, corners=None):
    """Run a block's measure() by hand at the corners named on the command line."""
    for name in corners or sys.argv[1:] or list(spice.CORNERS):
        start = spice.cpu_seconds()
        figures = measure(name)
        print(f"{name}  ({spice.cpu_seconds() - start:.1f} CPU s)")
        for key, value in figures.items():
            print(f"  {key:<22s} {value:10.4g}")
