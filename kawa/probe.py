"""The probe block's off-pin check on its routed DEF, and its table of our cells against the kit's."""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import klayout.db as db

# Metal1 is not a signal routing layer of the probe, so any Metal1 that the router adds at our pins is an
# off-pin access.
PIN_METAL = "Metal1"
OURS = "kawa_"

# DEF orientation: KLayout rotation (quarter turns) and mirror in x before it
ORIENTATIONS = {
    "N": (0, False), "W": (1, False), "S": (2, False), "E": (3, False),
    "FS": (0, True), "FW": (1, True), "FN": (2, True), "FE": (3, True),
}

TOKENS = re.compile(r'"[^"]*"|#[^\n]*|[;()]|[^\s;()"]+')


class ProbeError(Exception):
    pass


@dataclasses.dataclass
class Macro:
    name: str
    width: int
    height: int
    origin: tuple
    pins: dict  # pin: merged Metal1 Region in the macro's own coordinates


@dataclasses.dataclass
class Net:
    name: str
    use: str
    pins: list  # (instance, pin)
    wires: list  # (layer, start, end)
    vias: list  # (via, x, y, orientation)


@dataclasses.dataclass
class Design:
    units: int
    vias: dict
    components: dict  # instance: (master, (x, y, orientation) or None)
    nets: list


@dataclasses.dataclass
class Finding:
    instance: str
    pin: str
    net: str
    shape: str

    def __str__(self):
        return f"{self.instance} {self.pin} (net {self.net}): {self.shape}"


class Tokens:
    def __init__(self, path):
        self.name = Path(path).name
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ProbeError(f"cannot read {path}: {error}")
        self.items = [token for token in TOKENS.findall(text) if not token.startswith("#")]
        self.index = 0

    def done(self):
        return self.index >= len(self.items)

    def peek(self):
        return self.items[self.index].upper() if self.index < len(self.items) else None

    def next(self):
        if self.done():
            raise ProbeError(f"{self.name} ends early")
        self.index += 1
        return self.items[self.index - 1]

    def expect(self, word):
        token = self.next()
        if token.upper() != word:
            raise ProbeError(f"{self.name}: '{token}' where {word} was due")

    def statement(self):
        """The words up to the next ';', which is used up."""
        words = []
        while (token := self.next()) != ";":
            words.append(token)
        return words

    def statements(self):
        """The statements of a block up to its END, which is used up."""
        while self.peek() != "END":
            yield self.statement()
        self.next()

    def block_end(self, name):
        token = self.next()
        if token != name:
            raise ProbeError(f"{self.name}: END {token} where END {name} was due")

    def skip_block(self, name):
        while not (self.next().upper() == "END" and self.items[self.index:self.index + 1] == [name]):
            pass
        self.next()


def database(words, units, where):
    """Microns, or DEF integers with units 1, as database units on the DEF's grid."""
    try:
        values = [float(word) * units for word in words]
        rounded = [round(value) for value in values]
    except (ValueError, OverflowError):
        raise ProbeError(f"{where}: '{' '.join(words)}' is not a list of numbers")
    if any(abs(value - whole) > 1e-6 for value, whole in zip(values, rounded)):
        raise ProbeError(f"{where}: '{' '.join(words)}' is off the database grid")
    return rounded


def polygon(words, units, where):
    """A RECT or POLYGON statement, with or without MASK and parentheses."""
    kind = words[0].upper()
    values = [word for word in words[1:] if word not in ("(", ")")]
    if values[:1] and values[0].upper() == "MASK":
        values = values[2:]
    points = database(values, units, where)
    if kind == "RECT" and len(points) == 4:
        box = db.Box(*points)
        if box.width() == 0 or box.height() == 0:
            raise ProbeError(f"{where}: an empty RECT {' '.join(values)}")
        return db.Polygon(box)
    if kind == "POLYGON" and len(points) >= 6 and len(points) % 2 == 0:
        return db.Polygon([db.Point(x, y) for x, y in zip(points[::2], points[1::2])])
    raise ProbeError(f"{where}: a garbled {kind} {' '.join(values)}")


# LEF

def read_lef(path, units):
    """Routing layer widths, fixed vias ({via: {layer: Region}}) and macros of one LEF file, in the DEF's
    database units (units per micron)."""
    tokens = Tokens(path)
    name = tokens.name
    widths, vias, macros = {}, {}, {}
    while True:
        word = tokens.next()
        keyword = word.upper()
        if keyword == "END":
            tokens.expect("LIBRARY")
            return widths, vias, macros
        if keyword in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            tokens.skip_block(word)
        elif keyword == "LAYER":
            layer = tokens.next()
            fields = {}
            for words in tokens.statements():
                if len(words) >= 2:
                    fields.setdefault(words[0].upper(), words[1])
            tokens.block_end(layer)
            if fields.get("TYPE", "").upper() == "ROUTING":
                if "WIDTH" not in fields:
                    raise ProbeError(f"{name}: routing layer {layer} has no WIDTH")
                widths[layer] = database([fields["WIDTH"]], units, f"{name} layer {layer}")[0]
        elif keyword == "VIA":
            via = tokens.next()
            if tokens.peek() in ("DEFAULT", "GENERATED"):
                tokens.next()
            vias[via] = lef_via(tokens, via, units)
        elif keyword == "MACRO":
            macro = tokens.next()
            macros[macro] = lef_macro(tokens, macro, units)
        elif keyword in ("VIARULE", "SITE", "NONDEFAULTRULE", "ARRAY"):
            tokens.skip_block(tokens.next())
        else:
            tokens.statement()


def lef_via(tokens, via, units):
    layers, layer = {}, None
    where = f"{tokens.name} via {via}"
    for words in tokens.statements():
        keyword = words[0].upper() if words else ""
        if keyword == "LAYER" and len(words) == 2:
            layer = words[1]
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                raise ProbeError(f"{where} has a shape before its first LAYER")
            layers.setdefault(layer, db.Region()).insert(polygon(words, units, where))
        elif keyword in ("VIARULE", "CUTSIZE"):
            raise ProbeError(f"{where} is a rule via, which the check does not read from a LEF")
    tokens.block_end(via)
    return {layer: region.merged() for layer, region in layers.items()}


def lef_macro(tokens, macro, units):
    where = f"{tokens.name} macro {macro}"
    size, origin, pins = None, (0, 0), {}
    while tokens.peek() != "END":
        keyword = tokens.peek()
        if keyword == "PIN":
            tokens.next()
            pin = tokens.next()
            pins[pin] = lef_pin(tokens, pin, units, f"{where} pin {pin}")
        elif keyword == "OBS":
            tokens.next()
            for _ in tokens.statements():
                pass
        else:
            words = tokens.statement()
            if keyword == "SIZE":
                if len(words) != 4 or words[2].upper() != "BY":
                    raise ProbeError(f"{where} has a garbled SIZE")
                size = database([words[1], words[3]], units, where)
            elif keyword == "ORIGIN":
                origin = tuple(database(words[1:], units, where))
                if len(origin) != 2:
                    raise ProbeError(f"{where} has a garbled ORIGIN")
    tokens.next()
    tokens.block_end(macro)
    if size is None:
        raise ProbeError(f"{where} has no SIZE")
    return Macro(macro, size[0], size[1], origin, pins)


def lef_pin(tokens, pin, units, where):
    region = db.Region()
    while tokens.peek() != "END":
        if tokens.peek() != "PORT":
            tokens.statement()
            continue
        tokens.next()
        layer = None
        for words in tokens.statements():
            keyword = words[0].upper() if words else ""
            if keyword == "LAYER" and len(words) >= 2:
                layer = words[1]
            elif keyword in ("RECT", "POLYGON") and layer is not None:
                if layer == PIN_METAL:
                    region.insert(polygon(words, units, where))
            elif keyword != "CLASS":
                raise ProbeError(f"{where} has a PORT statement that the check does not read: {' '.join(words)}")
    tokens.next()
    tokens.block_end(pin)
    return region.merged()


# DEF

DEF_SKIPPED = ("PINS", "SPECIALNETS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS", "NONDEFAULTRULES",
               "PINPROPERTIES", "SCANCHAINS", "STYLES", "SLOTS", "PROPERTYDEFINITIONS")


def read_def(path):
    tokens = Tokens(path)
    name = tokens.name
    units, vias, components, nets = None, {}, None, None
    while True:
        word = tokens.next().upper()
        if word == "END":
            tokens.expect("DESIGN")
            break
        if word == "UNITS":
            words = tokens.statement()
            if [word.upper() for word in words[:2]] != ["DISTANCE", "MICRONS"] or len(words) != 3 \
                    or not words[2].isdigit():
                raise ProbeError(f"{name}: garbled UNITS")
            units = int(words[2])
        elif word == "VIAS":
            vias = {words[0]: def_via(words, name) for words in section(tokens, "VIAS")}
        elif word == "COMPONENTS":
            components = {}
            for words in section(tokens, "COMPONENTS"):
                instance, placed = component(words, name)
                if instance in components:
                    raise ProbeError(f"{name}: component {instance} twice")
                components[instance] = placed
        elif word == "NETS":
            nets = [net(words, name) for words in section(tokens, "NETS")]
        elif word in DEF_SKIPPED:
            tokens.skip_block(word)
        else:
            tokens.statement()
    for part, found in (("UNITS", units), ("COMPONENTS", components), ("NETS", nets)):
        if found is None:
            raise ProbeError(f"{name} has no {part}")
    return Design(units, vias, components, nets)


def section(tokens, keyword):
    """The items of a DEF section, each without its leading '-'."""
    tokens.statement()
    items = []
    while (token := tokens.next()) != "END":
        if token != "-":
            raise ProbeError(f"{tokens.name}: '{token}' in {keyword}, where an item or END was due")
        items.append(tokens.statement())
    tokens.expect(keyword)
    return items


def fields(words, where):
    """[(KEY, [values])] of an item's '+ KEY values' fields."""
    found = []
    for word in words:
        if word == "+":
            found.append(None)
        elif found and found[-1] is None:
            found[-1] = (word.upper(), [])
        elif found:
            found[-1][1].append(word)
        else:
            raise ProbeError(f"{where}: '{word}' before the first +")
    if None in found:
        raise ProbeError(f"{where}: a + without a keyword")
    return found


def def_via(words, name):
    """A DEF via as ('shapes', {layer: [words]}) or ('rule', {KEY: values}), read once the units are known."""
    via = words[0]
    where = f"{name} via {via}"
    parts = fields(words[1:], where)
    if any(key == "VIARULE" for key, _ in parts):
        return "rule", dict(parts)
    layers = {}
    for key, values in parts:
        if key not in ("RECT", "POLYGON") or not values:
            raise ProbeError(f"{where} has + {key}, which the check does not read")
        layers.setdefault(values[0], []).append([key, *values[1:]])
    return "shapes", layers


def component(words, name):
    if len(words) < 2:
        raise ProbeError(f"{name}: a garbled component {' '.join(words)}")
    instance, master, placed = words[0], words[1], None
    for key, values in fields(words[2:], f"{name} component {instance}"):
        if key in ("PLACED", "FIXED", "COVER"):
            if len(values) != 5 or values[0] != "(" or values[3] != ")" or values[4] not in ORIENTATIONS:
                raise ProbeError(f"{name}: component {instance} has a garbled placement")
            x, y = database(values[1:3], 1, f"{name} component {instance}")
            placed = x, y, values[4]
    return instance, (master, placed)


NET_FIELDS = ("USE", "SOURCE", "WEIGHT", "NONDEFAULTRULE", "ORIGINAL", "PATTERN", "ESTCAP", "FIXEDBUMP",
              "FREQUENCY", "PROPERTY", "XTALK", "SHIELDNET")
WIRING = ("ROUTED", "FIXED", "COVER", "NOSHIELD")


def net(words, name):
    if not words or words[0] in ("(", "+"):
        raise ProbeError(f"{name}: a net without a name")
    found = Net(words[0], "SIGNAL", [], [], [])
    where = f"{name} net {found.name}"
    index = 1

    # connections
    while index < len(words) and words[index] == "(":
        end = words.index(")", index) if ")" in words[index:] else len(words)
        inner = words[index + 1:end]
        if end == len(words) or len(inner) < 2 or inner[2:] not in ([], ["+", "SYNTHESIZED"]):
            raise ProbeError(f"{where} has a garbled connection")
        found.pins.append((inner[0], inner[1]))
        index = end + 1

    while index < len(words):
        if words[index] != "+" or index + 1 == len(words):
            raise ProbeError(f"{where} has '{words[index]}' where + was due")
        key = words[index + 1].upper()
        index += 2
        if key in WIRING:
            index = wiring(words, index, found, where)
        elif key in NET_FIELDS:
            if key == "USE":
                found.use = words[index].upper() if index < len(words) else ""
            while index < len(words) and words[index] != "+":
                index += 1
        else:
            raise ProbeError(f"{where} has + {key}, which the check does not read")
    return found


def wiring(words, index, found, where):
    """One routing field into the net's wires and vias; returns the index after it. A layer after a via
    is kept as ('after', via, layer before) until the vias are known."""
    def garbled(near):
        return ProbeError(f"{where} has a garbled route near '{near}'")

    def values(start, count):
        inner = words[start + 1:start + 1 + count]
        if words[start:start + 1] != ["("] or words[start + 1 + count:start + 2 + count] != [")"] or \
                len(inner) != count:
            raise garbled(" ".join(words[start:start + 2 + count]))
        return inner

    if index >= len(words):
        raise garbled("the end")
    layer, last = words[index], None
    index += 1
    while index < len(words) and words[index] != "+":
        word = words[index]
        keyword = word.upper()
        if word == "(":
            count = 3 if words[index + 3:index + 4] != [")"] else 2
            inner = values(index, count)
            try:
                point = tuple(last[axis] if value == "*" and last else int(value)
                              for axis, value in enumerate(inner[:2]))
                extension = int(inner[2]) if count == 3 else None
            except (ValueError, TypeError):
                raise garbled(" ".join(inner))
            if last is not None:
                found.wires.append((layer, last, (*point, extension)))
            last = (*point, extension)
            index += count + 2
        elif keyword == "NEW":
            if index + 1 == len(words):
                raise garbled(word)
            layer, last = words[index + 1], None
            index += 2
        elif keyword == "RECT":
            try:
                deltas = [int(value) for value in values(index + 1, 4)]
            except ValueError:
                raise garbled(" ".join(words[index:index + 7]))
            if last is None:
                raise garbled(word)
            found.wires.append((layer, last, ("RECT", *deltas)))
            index += 7
        elif keyword == "VIRTUAL":
            inner = values(index + 1, 2)
            if last is None:
                raise garbled(word)
            try:
                last = (*(last[axis] if value == "*" else int(value) for axis, value in enumerate(inner)), None)
            except ValueError:
                raise garbled(" ".join(inner))
            index += 5
        elif keyword in ("MASK", "STYLE", "TAPERRULE"):
            index += 2
        elif keyword == "TAPER":
            index += 1
        else:
            if last is None:
                raise garbled(word)
            orientation = "N"
            if words[index + 1:index + 2] and words[index + 1] in ORIENTATIONS:
                orientation = words[index + 1]
                index += 1
            found.vias.append((word, last[0], last[1], orientation))
            layer = ("after", word, layer)
            last = (last[0], last[1], None)
            index += 1
    return index


def rule_via(parameters, where):
    """{layer: Region} of a DEF via that gives its rule's parameters."""
    if "PATTERN" in parameters:
        raise ProbeError(f"{where} has a cut PATTERN, which the check does not read")
    try:
        rule = {key: [int(value) for value in values] for key, values in parameters.items()
                if key not in ("VIARULE", "LAYERS")}
        bottom, _, top = parameters["LAYERS"]
        cut_width, cut_height = rule["CUTSIZE"]
        space_x, space_y = rule["CUTSPACING"]
        bottom_x, bottom_y, top_x, top_y = rule["ENCLOSURE"]
        rows, columns = rule.get("ROWCOL", [1, 1])
        origin_x, origin_y = rule.get("ORIGIN", [0, 0])
        bottom_dx, bottom_dy, top_dx, top_dy = rule.get("OFFSET", [0, 0, 0, 0])
    except (KeyError, ValueError):
        raise ProbeError(f"{where} has garbled rule parameters")
    width = columns * cut_width + (columns - 1) * space_x
    height = rows * cut_height + (rows - 1) * space_y
    layers = {}
    for layer, enclosure_x, enclosure_y, dx, dy in ((bottom, bottom_x, bottom_y, bottom_dx, bottom_dy),
                                                    (top, top_x, top_y, top_dx, top_dy)):
        left = origin_x + dx - width // 2 - enclosure_x
        low = origin_y + dy - height // 2 - enclosure_y
        layers[layer] = db.Region(db.Box(left, low, left + width + 2 * enclosure_x, low + height + 2 * enclosure_y))
    return layers


# shapes on the block

def turn(orientation):
    if orientation not in ORIENTATIONS:
        raise ProbeError(f"unknown orientation {orientation}")
    return db.Trans(*ORIENTATIONS[orientation], 0, 0)


def placement(macro, orientation, x, y):
    """Macro coordinates onto the block: the placed outline has its lower-left corner at (x, y)."""
    turned = turn(orientation)
    outline = db.Box(0, 0, macro.width, macro.height).transformed(turned)
    return db.Trans(db.Vector(x - outline.left, y - outline.bottom)) * turned * db.Trans(db.Vector(*macro.origin))


def outline(macro, trans):
    return db.Box(-macro.origin[0], -macro.origin[1], macro.width - macro.origin[0],
                  macro.height - macro.origin[1]).transformed(trans)


def wire_box(start, end, width, where):
    """The rectangle of one path segment or RECT patch."""
    if end[0] == "RECT":
        return db.Box(start[0] + end[1], start[1] + end[2], start[0] + end[3], start[1] + end[4])
    (x0, y0, extension0), (x1, y1, extension1) = start, end
    half = width // 2
    extension0 = half if extension0 is None else extension0
    extension1 = half if extension1 is None else extension1
    if y0 == y1:
        if x1 < x0:
            x0, x1, extension0, extension1 = x1, x0, extension1, extension0
        return db.Box(x0 - extension0, y0 - half, x1 + extension1, y0 + half)
    if x0 == x1:
        if y1 < y0:
            y0, y1, extension0, extension1 = y1, y0, extension1, extension0
        return db.Box(x0 - half, y0 - extension0, x0 + half, y1 + extension1)
    raise ProbeError(f"{where} has a diagonal wire")


def um(value, units):
    return f"{value / units:.3f}"


def box_text(box, units):
    return f"({um(box.left, units)} {um(box.bottom, units)} {um(box.right, units)} {um(box.top, units)})"


def off_pin_accesses(def_path, tech_lef, cell_lefs):
    """Every Metal1 wire of a signal net at one of our pins, and every Via1 there whose Metal1 is not
    wholly on the pin's own merged Metal1: ([Finding], number of our instances)."""
    design = read_def(def_path)
    units = design.units
    widths, vias, _ = read_lef(tech_lef, units)
    if PIN_METAL not in widths:
        raise ProbeError(f"{Path(tech_lef).name} has no routing layer {PIN_METAL}")
    for via, (kind, parameters) in design.vias.items():
        where = f"{Path(def_path).name} via {via}"
        if kind == "rule":
            vias[via] = rule_via(parameters, where)
        else:
            vias[via] = {layer: db.Region([polygon(words, 1, where) for words in shapes]).merged()
                         for layer, shapes in parameters.items()}
    macros = {}
    for lef in cell_lefs:
        for name, macro in read_lef(lef, units)[2].items():
            if name in macros:
                raise ProbeError(f"macro {name} is defined twice")
            macros[name] = macro

    # our instances, placed
    placed = {}
    for instance, (master, position) in design.components.items():
        if not master.startswith(OURS):
            continue
        if master not in macros:
            raise ProbeError(f"instance {instance} is a {master}, which no cell LEF defines")
        if position is None:
            raise ProbeError(f"instance {instance} is not placed")
        trans = placement(macros[master], position[2], position[0], position[1])
        placed[instance] = macros[master], trans
    if not placed:
        raise ProbeError(f"{Path(def_path).name} has no instance of our cells")
    if not any(net.wires or net.vias for net in design.nets):
        raise ProbeError(f"{Path(def_path).name} has no routed net")

    def layer_of(layer, where):
        """The layer after a via: the via's routing layer that the route did not arrive on."""
        if isinstance(layer, str):
            return layer
        _, via, before = layer
        before = layer_of(before, where)
        if via not in vias:
            raise ProbeError(f"{where} uses via {via}, which neither the DEF nor the LEF defines")
        after = [name for name in vias[via] if name in widths and name != before]
        if before not in vias[via] or len(after) != 1:
            raise ProbeError(f"{where} leaves via {via} on no single layer from {before}")
        return after[0]

    findings = []
    for net in design.nets:
        if net.use in ("POWER", "GROUND"):
            continue
        where = f"net {net.name}"
        ours = []
        for instance, pin in net.pins:
            if instance in placed:
                macro, trans = placed[instance]
                if pin not in macro.pins:
                    raise ProbeError(f"{where} connects pin {pin} of {instance}, which {macro.name} lacks")
                ours.append((instance, pin, macro.pins[pin].transformed(trans), outline(macro, trans)))

        # Metal1 wires at our pins
        for layer, start, end in net.wires:
            if layer_of(layer, where) != PIN_METAL:
                continue
            wire = wire_box(start, end, widths[PIN_METAL], where)
            for instance, pin, region, box in ours:
                if region.interacting(db.Region(wire)).count() or box.overlaps(wire):
                    findings.append(Finding(instance, pin, net.name, f"{PIN_METAL} wire {box_text(wire, units)}"))

        # Via1 enclosures off the pin's merged Metal1
        for via, x, y, orientation in net.vias:
            if via not in vias:
                raise ProbeError(f"{where} uses via {via}, which neither the DEF nor the LEF defines")
            if PIN_METAL not in vias[via]:
                continue
            enclosure = vias[via][PIN_METAL].transformed(db.Trans(db.Vector(x, y)) * turn(orientation))
            near = [entry for entry in ours
                    if entry[2].interacting(enclosure).count() or entry[3].overlaps(enclosure.bbox())]
            if any((enclosure - region).is_empty() for _, _, region, _ in near):
                continue
            for instance, pin, region, _ in near:
                off = (enclosure - region).area() / units ** 2
                findings.append(Finding(instance, pin, net.name,
                                        f"{via} at ({um(x, units)}, {um(y, units)}), {PIN_METAL} "
                                        f"{box_text(enclosure.bbox(), units)} with {off:.4f} um2 off the pin"))
    return findings, len(placed)


def off_pin_report(findings, instances):
    pins = {(finding.instance, finding.pin) for finding in findings}
    lines = [f"off-pin access: {finding}" for finding in findings]
    lines.append(f"off-pin accesses: {len(findings)} shapes at {len(pins)} pins of {instances} instances of our cells")
    return "\n".join(lines)


# comparison table

NUMBER = (int, float)
SUMMARY_FIELDS = {"cells": str, "target_utilisation": int, "utilisation": NUMBER, "wire_length_um": NUMBER,
                  "place_to_route_s": NUMBER, "drt_iteration_violations": list}


def read_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ProbeError(f"cannot read {path}: {error}")
    if not isinstance(summary, dict):
        raise ProbeError(f"{path} is not a JSON object")
    for field, kind in SUMMARY_FIELDS.items():
        value = summary.get(field)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ProbeError(f"{path} has no {field} of the right kind")
    counts = summary["drt_iteration_violations"]
    if not counts or any(not isinstance(count, int) or isinstance(count, bool) or count < 0 for count in counts):
        raise ProbeError(f"{path} has garbled drt_iteration_violations")
    if summary["cells"] not in ("kawa", "kit"):
        raise ProbeError(f"{path} names cells '{summary['cells']}'")
    return summary


def ratio(ours, kit, what):
    if kit <= 0:
        raise ProbeError(f"the kit-only run has no {what} to compare with")
    return ours / kit


def comparison(paths):
    """Ours against kit-only at each target utilisation, lowest first."""
    runs = {}
    for path in paths:
        summary = read_summary(path)
        key = summary["target_utilisation"], summary["cells"]
        if key in runs:
            raise ProbeError(f"two runs of {key[1]} cells at {key[0]}%")
        runs[key] = summary
    rows = []
    for target in sorted({target for target, _ in runs}):
        missing = [cells for cells in ("kawa", "kit") if (target, cells) not in runs]
        if missing:
            raise ProbeError(f"no run of {' or '.join(missing)} cells at {target}%")
        ours, kit = runs[target, "kawa"], runs[target, "kit"]
        rows.append({
            "target_utilisation": target,
            "utilisation": (ours["utilisation"], kit["utilisation"]),
            "wire_length_um": (ours["wire_length_um"], kit["wire_length_um"]),
            "wire_length_ratio": ratio(ours["wire_length_um"], kit["wire_length_um"], "wire length"),
            "place_to_route_s": (ours["place_to_route_s"], kit["place_to_route_s"]),
            "place_to_route_ratio": ratio(ours["place_to_route_s"], kit["place_to_route_s"], "place-to-route time"),
            "violations_by_iteration": (ours["drt_iteration_violations"], kit["drt_iteration_violations"]),
        })
    return rows


def iterations(counts):
    """Violation counts by iteration, a run of three or more equal counts as count*iterations."""
    runs = []
    for count in counts:
        if runs and runs[-1][0] == count:
            runs[-1][1] += 1
        else:
            runs.append([count, 1])
    words = []
    for count, repeats in runs:
        words.extend([f"{count}*{repeats}"] if repeats > 2 else [str(count)] * repeats)
    return " ".join(words)


def table(rows):
    lines = [("target", "utilisation", "wire um", "ratio", "place to route s", "ratio", "violations by iteration")]
    for row in rows:
        ours, kit = row["violations_by_iteration"]
        lines.append((
            f"{row['target_utilisation']}%",
            "{:.3f} / {:.3f}".format(*row["utilisation"]),
            "{:g} / {:g}".format(*row["wire_length_um"]),
            f"{row['wire_length_ratio']:.2f}",
            "{:.1f} / {:.1f}".format(*row["place_to_route_s"]),
            f"{row['place_to_route_ratio']:.2f}",
            f"{iterations(ours)} / {iterations(kit)}",
        ))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(["Probe block, our cells / kit cells only", *text,
                      "(n*k: n violations after each of k iterations in a row)"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kawa.probe")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("off-pin", help="off-pin accesses at our pins in a routed DEF")
    check.add_argument("def_path", metavar="DEF")
    check.add_argument("--tech", required=True, help="the technology LEF")
    check.add_argument("lefs", metavar="LEF", nargs="+", help="our cells' LEFs")
    check.add_argument("--output", help="a copy of the report")
    compare = commands.add_parser("table", help="our cells against kit cells only, from the runs' summaries")
    compare.add_argument("summaries", metavar="JSON", nargs="+")
    compare.add_argument("--output", required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "off-pin":
            findings, instances = off_pin_accesses(options.def_path, options.tech, options.lefs)
            report = off_pin_report(findings, instances)
            if options.output:
                Path(options.output).write_text(f"Written by make probe (python -m kawa.probe off-pin)\n{report}\n")
            print(report)
            return 1 if findings else 0
        text = table(comparison(options.summaries))
        Path(options.output).write_text(f"Written by make probe (python -m kawa.probe table)\n{text}\n")
        print(text)
        return 0
    except ProbeError as error:
        print(f"{options.command} failed: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
