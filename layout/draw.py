#!/usr/bin/env python3
"""Write the GDS of every drawn cell: python3 layout/draw.py OUTPUT_FOLDER"""

import importlib
import pathlib
import sys

CELLS = ["ptat_bias"]


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    for name in CELLS:
        layout = importlib.import_module(name).draw()
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
