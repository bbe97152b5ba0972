"""Figures of the kit's own cells, read from its shipped typical Liberty."""

import functools

from .char import library, spice

LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
WHERE = "the kit's typical Liberty"


class KitError(Exception):
    pass


@functools.cache
def typical():
    try:
        return library.read(spice.pdk_root() / LIBERTY)
    except (library.LibraryError, spice.SpiceError) as error:
        raise KitError(str(error)) from None


def pin_capacitance(cell, pin):
    """Capacitance of one input pin of a kit cell, in pF."""
    try:
        group = library.named(library.named(typical(), "cell", cell, WHERE), "pin", pin, f"{WHERE} {cell}")
        return library.number(group, "capacitance", f"{cell}/{pin}")
    except library.LibraryError as error:
        raise KitError(str(error)) from None


def wire_capacitance(fanout):
    """Wire capacitance in pF of a net with the given fanout under the Liberty's default wire load,
    its length taken between the two fanout_length points around the fanout."""
    parsed = typical()
    name = library.text_value(parsed.get("default_wire_load"))
    try:
        model = library.named(parsed, "wire_load", name, WHERE)
        per_length = library.number(model, "capacitance", f"wire load {name}")
    except library.LibraryError as error:
        raise KitError(str(error)) from None
    try:
        points = sorted((float(count), float(length)) for count, length in
                        (attribute.value for attribute in model.attributes if attribute.name == "fanout_length"))
    except (TypeError, ValueError):
        raise KitError(f"wire load {name} has a fanout_length that is not a fanout and a length") from None
    below = [point for point in points if point[0] <= fanout]
    above = [point for point in points if point[0] >= fanout]
    if not below or not above:
        raise KitError(f"wire load {name} has no fanout_length around a fanout of {fanout}")
    (low, short), (high, long) = below[-1], above[0]
    length = short if high == low else short + (fanout - low) / (high - low) * (long - short)
    return length * per_length
