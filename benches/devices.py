"""Transistors of the extracted cell that signoff names, printed for the specification rows."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawa import extracted  # noqa: E402

FIGURES = {"kawa_fa_1": "fa_mirror"}


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    cell = extracted.cell_name(netlist)
    if cell not in FIGURES:
        sys.exit(f"no device-count figure for {cell}")
    print(f"{FIGURES[cell]} = {sum(extracted.devices(netlist).values())}")


if __name__ == "__main__":
    main()
