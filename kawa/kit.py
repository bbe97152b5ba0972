"""Figures of the kit's own cells, read from its shipped typical Liberty."""

import functools

from .char import library, spice

LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class KitError(Exception):
    pass


@functools.cache
def typical():
    try:
        return library.read(spice.pdk_root() / LIBERTY)
    except (library.LibraryError, spice.SpiceError) as error:
        raise KitError(str(error)) from None


def named(groups, kind, name):
    found = [group for group in groups.get_groups(kind) if library.text_value(group.args[0]) == name]
    if len(found) != 1:
        raise KitError(f"the kit's typical Liberty has {len(found)} {kind} groups {name}")
    return found[0]


def number(group, key, where):
    value = group.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where} has no number {key}")
    return float(value)


def pin_capacitance(cell, pin):
    """Capacitance of one input pin of a kit cell, in pF."""
    return number(named(named(typical(), "cell", cell), "pin", pin), "capacitance", f"{cell}/{pin}")


def wire_capacitance(fanout):
    """Wire capacitance in pF of a net with the given fanout under the Liberty's default wire load,
    its length taken between the two fanout_length points around the fanout."""
    parsed = typical()
    name = library.text_value(parsed.get("default_wire_load"))
    model = named(parsed, "wire_load", name)
    points = sorted((float(count), float(length)) for count, length in
                    (attribute.value for attribute in model.attributes if attribute.name == "fanout_length"))
    below = [point for point in points if point[0] <= fanout]
    above = [point for point in points if point[0] >= fanout]
    if not below or not above:
        raise KitError(f"wire load {name} has no fanout_length around a fanout of {fanout}")
    (low, short), (high, long) = below[-1], above[0]
    length = short if high == low else short + (fanout - low) / (high - low) * (long - short)
    return length * number(model, "capacitance", f"wire load {name}")
