"""Figures of the sign-off benches, each read from the extracted cell that signoff names."""

import os
from pathlib import Path

from . import cell, extracted, order, place, rules
from .netlist import NetlistError
from .place import PlaceError
from .template import Template, TemplateError

DEVICE_FIGURES = {"kawa_fa_1": "fa_mirror"}
ORDER_FIGURES = {"kawa_xor2tg_1": "xor2_gap"}


class BenchError(Exception):
    pass


def signoff_netlist():
    """The extracted netlist that signoff hands the bench in SIGNOFF_NETLIST."""
    value = os.environ.get("SIGNOFF_NETLIST")
    if not value:
        raise SystemExit("SIGNOFF_NETLIST is not set; signoff names the extracted netlist there")
    path = Path(value)
    if not path.is_file():
        raise SystemExit(f"SIGNOFF_NETLIST names {value}, which is not a file")
    return path


def matched_schematic(root, path, name):
    """The cell's schematic, once the extracted devices are found to be the schematic's."""
    subckt = cell.schematic(root, name)
    found, wanted = extracted.devices(path), extracted.schematic_devices(subckt)
    if found != wanted:
        differences = ", ".join(f"{model} w={w} l={l}: {found[model, w, l]} extracted, {wanted[model, w, l]} in the schematic"
                                for model, w, l in sorted(set(found) | set(wanted)) if found[model, w, l] != wanted[model, w, l])
        raise BenchError(f"{name}: the extracted devices differ from the schematic's ({differences})")
    return subckt


def device_figure(root, path):
    """Transistors of the schematic, one for each multiple of a device, however many fingers it has."""
    name = extracted.cell_name(path)
    if name not in DEVICE_FIGURES:
        raise BenchError(f"{path}: no device-count figure for {name}")
    subckt = matched_schematic(root, path, name)
    return DEVICE_FIGURES[name], subckt.transistors()


def order_figure(root, path):
    """Z3 placement extent less the brute-force extent, in um."""
    name = extracted.cell_name(path)
    if name not in ORDER_FIGURES:
        raise BenchError(f"{path}: no order figure for {name}")
    subckt = matched_schematic(root, path, name)
    template = Template(rules.load())
    values = cell.source(root, name)
    placed = place.place(subckt, template, values["PLACE_LIMIT"], values.get("GROUPS"))
    best = order.search(subckt, template)
    if best is None:
        raise BenchError(f"{name}: the brute-force search found no placement")
    return ORDER_FIGURES[name], (placed.extent - best.extent) / 1000


def main(root, figure):
    """Print the figure as signoff reads it, name = value, or end with the reason it can't be had."""
    path = signoff_netlist()
    try:
        name, value = figure(root, path)
    except (BenchError, NetlistError, PlaceError, rules.RuleError, cell.SourceError, TemplateError) as error:
        raise SystemExit(str(error)) from None
    text = f"{value:.3f}" if isinstance(value, float) else str(value)
    print(f"{name} = {text}")
