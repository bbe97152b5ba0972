"""Z3 placement width less the brute-force width, in um, for the specification rows.

The extracted cell must hold the devices of its schematic, so that the figure belongs to the layout
that signoff judges.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawa import cell, extracted, order, place, rules  # noqa: E402
from kawa.template import Template  # noqa: E402

FIGURES = {"kawa_xor2tg_1": "xor2_gap"}


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    name = extracted.cell_name(netlist)
    if name not in FIGURES:
        sys.exit(f"no order figure for {name}")
    subckt = cell.schematic(ROOT, name)
    if extracted.devices(netlist) != extracted.schematic_devices(subckt):
        sys.exit(f"{name}: the extracted devices differ from the schematic's")
    template = Template(rules.load())
    values = cell.source(ROOT, name)
    placed = place.place(subckt, template, values["PLACE_LIMIT"], values.get("GROUPS"))
    best = order.search(subckt, template)
    print(f"{FIGURES[name]} = {(placed.extent - best.extent) / 1000:.3f}")


if __name__ == "__main__":
    main()
