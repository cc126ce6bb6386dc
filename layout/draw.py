#!/usr/bin/env python3
"""Write build/gds/CELL.gds for every drawn cell: python3 layout/draw.py build/gds [CELL ...]"""

import importlib
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
CELLS = ["lna", "ptat_bias"]


def load_kit():
    # the kit's PCells import pya and the cni shim from the kit's own tree
    sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401


def main(argv):
    if not argv:
        sys.exit("usage: draw.py OUTPUT_DIR [CELL ...]")
    output = Path(argv[0])
    output.mkdir(parents=True, exist_ok=True)

    # The kit's library writes each PCell module to one fixed name in the temp folder and
    # deletes it, so two drawings at once (fault builds run side by side) broke each
    # other. Each drawing gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="draw-") as folder:
        tempfile.tempdir = folder
        load_kit()
        draw(output, argv[1:] or CELLS)


def draw(output, names):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        importlib.import_module(name).draw(layout)
        top = layout.cell(name)
        if top is None:
            sys.exit(f"draw.py: {name} drew no top cell {name}")
        top.write(str(output / f"{name}.gds"))
        print(f"{output / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
