"""Transistors of an extracted SPICE netlist, as signoff writes it for a cell."""

import collections
import subprocess
from pathlib import Path

from .netlist import MOS_MODELS, NetlistError, logical_lines, read_text, value


class ExtractError(Exception):
    pass


def signoff_extract(root, config, names, logs, to=None):
    """Run signoff extract on the named cells of config with one job, its logs under logs."""
    command = ["signoff", "extract", config, *names, "-j", "1", "--out", str(logs)]
    if to is not None:
        command += ["--to", str(to)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("signoff is not on PATH") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ExtractError(f"{' '.join(command)} failed: {' / '.join(tail) or f'exit status {result.returncode}'}")


def cell_name(path):
    """The name of the netlist's first subcircuit."""
    path = Path(path)
    text = read_text(path)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1]
    raise NetlistError(f"{path}: no .subckt line")


def ports(path, cell):
    """Port order of subcircuit cell in the netlist."""
    path = Path(path)
    for _, line in logical_lines(read_text(path), path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise NetlistError(f"{path}: no subcircuit {cell}")


def devices(path, cell=None):
    """Counter of (model, w nm, l nm) in one subcircuit, each finger and multiplier counted once.

    Without a cell name the netlist must hold exactly one subcircuit.
    """
    path = Path(path)
    found = subcircuits(path)
    if cell is None:
        if len(found) > 1:
            raise NetlistError(f"{path}: {len(found)} subcircuits ({', '.join(found)}); name one")
        cell = next(iter(found))
    if cell not in found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not found[cell]:
        raise NetlistError(f"{path}: {cell} has no transistor")
    return found[cell]


def subcircuits(path):
    """Device counts of every subcircuit in the file, by name."""
    text = read_text(path)
    found, current = {}, None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] in found:
                raise NetlistError(f"{where}: a second subcircuit {words[1]}")
            current = words[1]
            found[current] = collections.Counter()
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif line.startswith("."):
            continue
        elif line[0] in "RrCc":
            if current is None:
                raise NetlistError(f"{where}: {words[0]} outside a subcircuit")
        elif line[0] in "XxMm":
            if current is None:
                raise NetlistError(f"{where}: device {words[0]} outside a subcircuit")
            key, count = transistor(words, where)
            found[current][key] += count
        else:
            raise NetlistError(f"{where}: unexpected element {words[0]}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no subcircuit")
    return found


def transistor(words, where):
    """One device line: its (model, finger w nm, l nm) and how many fingers and multiples it stands for."""
    models = [word for word in words if word in MOS_MODELS]
    if len(models) != 1:
        raise NetlistError(f"{where}: {words[0]} is not one of our transistors")
    parameters = {}
    for word in words[words.index(models[0]) + 1:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: parameter {word!r} has no value")
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: {words[0]} has no w or l")
    numbers = {}
    for key in ("m", "ng" if "ng" in parameters else "nf"):
        number = value(parameters.get(key, "1"), where)
        if number != int(number) or number < 1:
            raise NetlistError(f"{where}: {key} of {words[0]} must be a positive whole number")
        numbers[key] = int(number)
    fingers = numbers.get("ng", numbers.get("nf"))

    # w is the total of all fingers, so each finger is counted at its own width
    finger = round(value(parameters["w"], where) * 1e9 / fingers)
    return (models[0], finger, round(value(parameters["l"], where) * 1e9)), numbers["m"] * fingers


def schematic_devices(subckt):
    found = collections.Counter()
    for device in subckt.devices:
        found[device.model, device.w // device.ng, device.l] += device.ng * device.m
    return found
