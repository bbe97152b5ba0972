"""Z3 placement width less the brute-force width, in um, for the specification rows."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kawa import cell, order, place, rules  # noqa: E402
from kawa.template import Template  # noqa: E402

FIGURES = {"xor2_gap": "kawa_xor2tg_1"}


def gap(name, template):
    values = cell.source(ROOT, name)
    subckt = cell.schematic(ROOT, name)
    placed = place.place(subckt, template, values["PLACE_LIMIT"], values.get("GROUPS"))
    best = order.search(subckt, template)
    return (placed.extent - best.extent) / 1000


def main():
    template = Template(rules.load())
    for figure, name in FIGURES.items():
        print(f"{figure} = {gap(name, template):.3f}")


if __name__ == "__main__":
    main()
