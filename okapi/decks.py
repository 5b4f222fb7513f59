# ---------------------------------------------------------------------------
# decks.py  hand-run folder for the plain decks
# ---------------------------------------------------------------------------
"""python3 -m okapi.decks CORNER FOLDER

Writes FOLDER/header.spice and FOLDER/cells.spice for CORNER as the benches' hand runs build them,
the kit's .spiceinit, and the default stimulus that the decks of benches/decks include.
"""
import importlib
import sys
from pathlib import Path

from okapi import spice

# modules whose decks include generated stimulus; each gives its defaults with hand_files()
STIMULUS = ["benches.blocks.frontend", "benches.blocks.pulse", "benches.eye_timing",
            "benches.blocks.slicer", "benches.blocks.digital", "benches.blocks.loop",
            "benches.blocks.vco", "benches.blocks.phase_loop", "benches.blocks.balance",
            "benches.offsets"]


def prepare(corner, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c = spice.corner_from_env(workdir=folder, corner=corner)
    spice._spiceinit(folder)
    written = {}
    for name in STIMULUS:
        module = importlib.import_module(name)
        files = getattr(module, "hand_files", None)
        if files is None:
            continue
        for file_name, text in files().items():
            if file_name in written:
                raise spice.SimError(f"{name} and {written[file_name]} both write {file_name}")
            (folder / file_name).write_text(text)
            written[file_name] = name
    return c, sorted(written)


def main(argv):
    if len(argv) != 3 or argv[1] not in spice.CORNERS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    c, files = prepare(argv[1], argv[2])
    print(f"{c.workdir}: header.spice, cells.spice and {len(files)} stimulus files for {c.name}")
    print(f"run a deck there with: PDK=ihp-sg13g2 ngspice -b {spice.DECKS}/NAME.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
