"""Device counts of the cells' schematics, printed for the specification rows."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawa import netlist  # noqa: E402

FIGURES = {"fa_mirror": "kawa_fa_1"}


def main():
    for figure, name in FIGURES.items():
        subckt = netlist.read(ROOT / "cells" / name / f"{name}.cdl", name)
        print(f"{figure} = {subckt.count()}")


if __name__ == "__main__":
    main()
