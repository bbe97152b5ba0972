"""Transistors of an extracted SPICE netlist, as signoff writes it for a cell."""

import collections
from pathlib import Path

from .netlist import MOS_MODELS, NetlistError, logical_lines, read_text, value


def cell_name(path):
    """The name of the netlist's first subcircuit."""
    path = Path(path)
    text = read_text(path)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1]
    raise NetlistError(f"{path}: no .subckt line")


def devices(path):
    """Counter of (model, w nm, l nm), each finger and multiplier counted once."""
    path = Path(path)
    text = read_text(path)
    found = collections.Counter()
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        if not line or line.startswith("*") or line[0] in "RrCc" or line.startswith("."):
            continue
        if line[0] not in "XxMm":
            raise NetlistError(f"{where}: unexpected element {line.split()[0]}")
        words = line.split()
        models = [word for word in words if word in MOS_MODELS]
        if len(models) != 1:
            raise NetlistError(f"{where}: {words[0]} is not one of our transistors")
        params = {}
        for word in words[words.index(models[0]) + 1:]:
            key, equals, text_value = word.partition("=")
            if not equals:
                raise NetlistError(f"{where}: parameter {word!r} has no value")
            params[key.lower()] = text_value
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{where}: {words[0]} has no w or l")
        count = int(value(params.get("m", "1"), where)) * int(value(params.get("ng", params.get("nf", "1")), where))
        found[models[0], round(value(params["w"], where) * 1e9), round(value(params["l"], where) * 1e9)] += count
    if not found:
        raise NetlistError(f"{path}: no transistor")
    return found


def schematic_devices(subckt):
    found = collections.Counter()
    for device in subckt.devices:
        found[device.model, device.w, device.l] += device.ng * device.m
    return found
