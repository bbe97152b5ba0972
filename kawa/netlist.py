"""CDL reader: the devices, nets and ports of one subcircuit."""

import dataclasses
import re
from pathlib import Path

import networkx as nx

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: int  # nm
    l: int  # nm
    ng: int = 1
    m: int = 1

    @property
    def kind(self):
        return MOS_MODELS[self.model]


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    directions: dict
    devices: list

    @property
    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        return found

    def graph(self):
        """Devices and nets as a bipartite graph, with the terminal on each edge."""
        graph = nx.MultiGraph()
        for device in self.devices:
            graph.add_node(device.name, kind="device")
            for terminal in ("drain", "gate", "source"):
                net = getattr(device, terminal)
                graph.add_node(net, kind="net")
                graph.add_edge(device.name, net, terminal=terminal)
        return graph

    def count(self):
        """Devices, counting each finger and multiplier."""
        return sum(device.ng * device.m for device in self.devices)

    def transistors(self):
        """Transistors as the papers count them: one for each multiple, however many fingers it has."""
        return sum(device.m for device in self.devices)

    def fingers(self, grid):
        """The same subcircuit with a single-finger device for each finger, named NAME.1 to NAME.K.
        The CDL's w is the total width of all fingers, as the kit writes it."""
        devices = []
        for device in self.devices:
            if device.ng == 1:
                devices.append(device)
                continue
            if device.w % (device.ng * grid):
                raise NetlistError(f"{self.name}: {device.name} has w={device.w} nm in {device.ng} fingers, "
                                   f"which is not a whole number of {grid} nm steps each")
            devices += [dataclasses.replace(device, name=f"{device.name}.{finger}", w=device.w // device.ng, ng=1)
                        for finger in range(1, device.ng + 1)]
        return dataclasses.replace(self, devices=devices)

    def finger_names(self, name):
        """Names that the fingers of a device take in fingers()."""
        device = next((device for device in self.devices if device.name == name), None)
        if device is None or device.ng == 1:
            return [name]
        return [f"{name}.{finger}" for finger in range(1, device.ng + 1)]


def folded_parent(name):
    """The schematic device of a finger that fingers() named NAME.K, or None."""
    parent, dot, finger = name.rpartition(".")
    return parent if dot and finger.isdigit() else None


def value(text, where):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: can't read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text, path):
    """Lines with their '+' continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from None


def read(path, cell=None):
    path = Path(path)
    return parse(read_text(path), path, cell)


def parse(text, path="netlist", cell=None):
    found = {}
    current = None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        if not line:
            continue
        upper = line.upper()
        if upper.startswith("*.PININFO"):
            if current is None:
                raise NetlistError(f"{where}: PININFO outside a subcircuit")
            for word in line.split()[1:]:
                name, _, direction = word.partition(":")
                if direction.upper() not in DIRECTIONS or name not in current.ports:
                    raise NetlistError(f"{where}: bad PININFO entry {word!r}")
                current.directions[name] = DIRECTIONS[direction.upper()]
            continue
        if line.startswith("*"):
            continue
        words = line.split()
        if upper.startswith(".SUBCKT"):
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:], {}, [])
        elif upper.startswith(".ENDS"):
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            found[current.name] = current
            current = None
        elif upper.startswith(".") :
            raise NetlistError(f"{where}: unexpected control line {words[0]}")
        elif upper.startswith("M"):
            if current is None:
                raise NetlistError(f"{where}: device outside a subcircuit")
            current.devices.append(mos(words, where))
        else:
            raise NetlistError(f"{where}: can't read the line {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ENDS")
    if not found:
        raise NetlistError(f"{path}: no subcircuit")
    if cell is None:
        if len(found) > 1:
            raise NetlistError(f"{path}: several subcircuits; name one")
        return check(next(iter(found.values())), path)
    if cell not in found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return check(found[cell], path)


def mos(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MOS_MODELS:
        raise NetlistError(f"{where}: unknown model {model}")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: parameter {word!r} has no value")
        parameters[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}")
    sizes = {key: round(parameters[key] * 1e9) for key in ("w", "l")}
    for key, nm in sizes.items():
        if nm < 1:
            raise NetlistError(f"{where}: {key} of {name} must be at least 1 nm")
    for key in ("ng", "m"):
        number = parameters.get(key, 1)
        if number != int(number) or number < 1:
            raise NetlistError(f"{where}: {key} of {name} must be a positive whole number")
    return Mos(name, drain, gate, source, bulk, model, sizes["w"], sizes["l"],
               int(parameters.get("ng", 1)), int(parameters.get("m", 1)))


def check(subckt, path):
    names = [device.name for device in subckt.devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise NetlistError(f"{path}: {subckt.name} names {twice[0]} twice")
    for supply in SUPPLIES:
        if supply not in subckt.ports:
            raise NetlistError(f"{path}: {subckt.name} has no port {supply}")
    for port in subckt.ports:
        if port not in subckt.directions:
            raise NetlistError(f"{path}: {subckt.name} port {port} has no PININFO direction")
    used = {net for device in subckt.devices for net in (device.drain, device.gate, device.source)}
    for port in subckt.ports:
        if port not in SUPPLIES and port not in used:
            raise NetlistError(f"{path}: {subckt.name} port {port} reaches no device")
    for device in subckt.devices:
        wanted = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != wanted:
            raise NetlistError(f"{path}: {device.name} bulk is {device.bulk}, not {wanted}")
    return subckt
