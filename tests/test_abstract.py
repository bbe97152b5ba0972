import klayout.db as db
import pytest

from kawa import abstract, draw
from kawa.__main__ import cell_names
from kawa.abstract import AbstractError
from kawa.cell import GENERATOR
from kawa.draw import LAYERS
from kawa.template import RAIL_HALF, ROW_HEIGHT

from conftest import FAULTS, ROOT, patched_module

DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@pytest.fixture(scope="module")
def inverter(routed, template, tmp_path_factory):
    """The inverter drawn to GDS and abstracted: (subckt, placement, gds, lef)."""
    subckt, placement, routing = routed("inv")
    folder = tmp_path_factory.mktemp("inv")
    gds = folder / "inv.gds"
    draw.draw(placement, routing, template, subckt, gds)
    lef = folder / "inv.lef"
    abstract.write(gds, "inv", subckt, lef, GENERATOR)
    return subckt, placement, gds, lef


def nm(text):
    return round(float(text) * 1000)


def read_lef(text):
    """Size, site, pins and obstructions of a single-macro LEF, with RECTs in nm."""
    macro = {"pins": {}, "obs": []}
    rects, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"rects": []}
            rects = pin["rects"]
        elif words[0] in ("DIRECTION", "USE", "SHAPE"):
            pin[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            rects = macro["obs"]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.append((layer, tuple(nm(word) for word in words[1:5])))
    return macro


def test_lef_contents(inverter):
    subckt, placement, _, lef = inverter
    text = lef.read_text()
    assert text.splitlines()[0] == f"# {GENERATOR}"

    macro = read_lef(text)
    assert macro["size"] == (placement.width, ROW_HEIGHT)
    assert macro["site"] == "CoreSite"
    assert list(macro["pins"]) == subckt.ports
    assert text.count("  PIN ") == len(subckt.ports)
    for name, pin in macro["pins"].items():
        assert pin["direction"] == DIRECTIONS[name]
        assert pin["rects"], name
    assert (macro["pins"]["VDD"]["use"], macro["pins"]["VDD"]["shape"]) == ("POWER", "ABUTMENT")
    assert (macro["pins"]["VSS"]["use"], macro["pins"]["VSS"]["shape"]) == ("GROUND", "ABUTMENT")
    assert macro["pins"]["A"]["use"] == macro["pins"]["Y"]["use"] == "SIGNAL"


def test_lef_rects_inside_cell(inverter):
    _, _, _, lef = inverter
    macro = read_lef(lef.read_text())
    width, height = macro["size"]
    listed = [(name, rect) for name, pin in macro["pins"].items() for rect in pin["rects"]]
    listed += [("OBS", rect) for rect in macro["obs"]]
    for name, (layer, (x0, y0, x1, y1)) in listed:
        # The rails are centred on the row edges and shared with the next row, as in the kit's own cells.
        overhang = RAIL_HALF if name in ("VDD", "VSS") else 0
        assert 0 <= x0 < x1 <= width, (name, layer, x0, y0, x1, y1)
        assert -overhang <= y0 < y1 <= height + overhang, (name, layer, x0, y0, x1, y1)


def test_pin_metal_not_obstruction(inverter):
    _, _, _, lef = inverter
    macro = read_lef(lef.read_text())
    pin_rects = {item for pin in macro["pins"].values() for item in pin["rects"]}
    assert not pin_rects & set(macro["obs"])


def test_pin_metal2_is_port(inverter, tmp_path):
    """Metal2 on a via over pin Y's Metal1 belongs to pin Y and is no obstruction. The router joins the
    inverter on Metal1 alone, so the via and its Metal2 are drawn into a copy here."""
    subckt, _, built, lef = inverter
    x0, y0, x1, y1 = max((rect for layer, rect in read_lef(lef.read_text())["pins"]["Y"]["rects"] if layer == "Metal1"),
                         key=lambda rect: (rect[2] - rect[0]) * (rect[3] - rect[1]))
    x, y = (x0 + x1) // 2, (y0 + y1) // 2
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell("inv")
    cell.shapes(layout.layer(*LAYERS["Via1"])).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(x - 100, y - 300, x + 100, y + 300))
    gds = tmp_path / "inv.gds"
    layout.write(str(gds))
    abstract.write(gds, "inv", subckt, tmp_path / "inv.lef", GENERATOR)
    macro = read_lef((tmp_path / "inv.lef").read_text())
    assert ("Metal2", (x - 100, y - 300, x + 100, y + 300)) in macro["pins"]["Y"]["rects"]
    assert not any(layer == "Metal2" for layer, _ in macro["obs"])


def test_loose_metal2_is_obstruction(inverter, tmp_path):
    subckt, _, built, _ = inverter
    layout = db.Layout()
    layout.read(str(built))
    layout.cell("inv").shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(100, 400, 400, 600))
    gds = tmp_path / "inv.gds"
    layout.write(str(gds))
    abstract.write(gds, "inv", subckt, tmp_path / "inv.lef", GENERATOR)
    macro = read_lef((tmp_path / "inv.lef").read_text())
    assert [rect for layer, rect in macro["obs"] if layer == "Metal2"] == [(100, 400, 400, 600)]
    assert (macro["pins"]["Y"]["rects"]) == read_lef(inverter[3].read_text())["pins"]["Y"]["rects"]


def test_written_twice_identical(inverter, tmp_path):
    subckt, _, gds, lef = inverter
    again = tmp_path / "inv.lef"
    abstract.write(gds, "inv", subckt, again, GENERATOR)
    assert again.read_bytes() == lef.read_bytes()


# broken GDS
def test_gds_without_cell(inverter, tmp_path):
    subckt = inverter[0]
    layout = db.Layout()
    layout.create_cell("other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    with pytest.raises(AbstractError, match="no cell inv"):
        abstract.write(gds, "inv", subckt, tmp_path / "inv.lef", GENERATOR)


def test_gds_without_boundary(inverter, tmp_path):
    subckt, _, built, _ = inverter
    layout = db.Layout()
    layout.read(str(built))
    layout.clear_layer(layout.layer(*LAYERS["prBoundary"]))
    gds = tmp_path / "inv.gds"
    layout.write(str(gds))
    with pytest.raises(AbstractError, match="prBoundary"):
        abstract.write(gds, "inv", subckt, tmp_path / "inv.lef", GENERATOR)


# every piece of a pin's metal in the drawn GDS is among the pin's PORT shapes
def pin_metal_errors(gds, name, lef_text):
    """(pin, layer, kind, box) of pin metal that no PORT shape covers ("uncovered") and of PORT shapes on
    no metal of the pin ("not pin metal")."""
    layout = db.Layout()
    layout.read(str(gds))
    assert layout.dbu == pytest.approx(0.001)
    nets = abstract.drawn_nets(layout, layout.cell(name))
    pins = read_lef(lef_text)["pins"]
    errors = []
    for pin, shapes in pins.items():
        for layer in abstract.METALS:
            ports = db.Region([db.Box(*rect) for on, rect in shapes["rects"] if on == layer])
            metal = nets[pin][layer]
            errors += [(pin, layer, "uncovered", polygon.bbox()) for polygon in (metal - ports).each()]
            errors += [(pin, layer, "not pin metal", polygon.bbox()) for polygon in (ports - metal).each()]
    return errors


@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_pin_metal_in_committed_ports(name, library_cell):
    subckt, _, gds, _ = library_cell(name)
    lef = (ROOT / "cells" / name / f"{name}.lef").read_text()
    assert set(read_lef(lef)["pins"]) == set(subckt.ports)
    assert pin_metal_errors(gds, name, lef) == []


@pytest.mark.parametrize("name", cell_names(ROOT))
def test_writer_that_drops_a_port_rectangle_is_caught(name, library_cell, tmp_path):
    subckt, _, gds, _ = library_cell(name)
    broken = patched_module(FAULTS / "abstract_drops_port_rectangle.patch", "kawa.abstract", tmp_path / "copy")
    lef = tmp_path / f"{name}.lef"
    broken.write(gds, name, subckt, lef, GENERATOR)
    errors = pin_metal_errors(gds, name, lef.read_text())
    outputs = sorted(pin for pin in subckt.ports if subckt.directions[pin] == "output")
    assert sorted(pin for pin, *_ in errors) == outputs
    assert {(layer, kind) for _, layer, kind, _ in errors} == {("Metal1", "uncovered")}
