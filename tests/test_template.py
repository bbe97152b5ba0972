import klayout.db as db
import pytest

from kawa import draw
from kawa.draw import LAYERS
from kawa.rules import Rules, kit_root
from kawa.template import RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, Template, TemplateError


def changed(rules, key, value):
    return Template(Rules({**rules.values, key: value}))


def test_kit_template(template):
    assert template.n_top == 1410
    assert template.max_width("n") == 930
    assert template.max_width("p") == 1240


# the rows that doc/template.md gives
def test_routing_rows(template):
    assert template.rows() == [520, 920, 1260, 1680, 2100, 2470, 2810, 3150]
    assert template.pin_rows == [1260, 1680, 2100]
    assert template.p_top == 3300


# NMOS top against the NWell (NW_d) and against the poly contact row (Cnt_e), in um
@pytest.mark.parametrize("key, limit", [("NW_d", 0.34), ("Cnt_e", 0.19)])
def test_n_top_at_limit(rules, key, limit):
    assert changed(rules, key, limit).n_top == 1410


@pytest.mark.parametrize("key, value, message", [
    ("NW_d", 0.341, "closer than NW_d to the NWell"),
    ("NW_d", 0.6, "closer than NW_d to the NWell"),
    ("Cnt_e", 0.191, "closer than Cnt_e to the poly contacts"),
])
def test_n_top_past_limit_fails(rules, key, value, message):
    with pytest.raises(TemplateError, match=message):
        changed(rules, key, value).n_top


@pytest.mark.parametrize("kind, width", [("n", 930), ("p", 1240), ("n", 1), ("p", 1)])
def test_widths_accepted(template, kind, width):
    bottom, top = template.activ(kind, width)
    assert top - bottom == width


@pytest.mark.parametrize("kind, width", [("n", 931), ("n", 935), ("p", 1241), ("p", 1245)])
def test_too_wide_fails(template, kind, width):
    with pytest.raises(TemplateError, match=f"{kind}MOS width {width} nm is over"):
        template.activ(kind, width)


def test_too_wide_is_a_value_error(template):
    with pytest.raises(ValueError):
        template.activ("n", 931)


# the template's rails, wells, implant and taps are the kit's own
@pytest.fixture(scope="module")
def kit_cells():
    layout = db.Layout()
    layout.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    return layout


def boxes(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1"])
def test_template_is_the_kit_cells(kit_cells, rules, name):
    cell = kit_cells.cell(name)
    width = cell.bbox_per_layer(kit_cells.layer(*LAYERS["prBoundary"])).width()
    assert width % SITE_WIDTH == 0
    assert boxes(kit_cells, cell, "prBoundary") == [(0, 0, width, ROW_HEIGHT)]

    ours = {}
    for layer, box in draw.template_shapes(width, rules):
        ours.setdefault(layer, []).append((box.x0, box.y0, box.x1, box.y1))
    assert boxes(kit_cells, cell, "NWell") == sorted(ours["NWell"])
    assert boxes(kit_cells, cell, "pSD") == sorted(ours["pSD"])
    activ = boxes(kit_cells, cell, "Activ")
    assert set(ours["Activ"]) <= set(activ)
    taps = [box for box in boxes(kit_cells, cell, "Cont") if box[1] in (-80, ROW_HEIGHT - 80)]
    assert taps == sorted(ours["Cont"])

    metal = db.Region(cell.begin_shapes_rec(kit_cells.layer(*LAYERS["Metal1"]))).bbox()
    assert (metal.bottom, metal.top) == (-RAIL_HALF, ROW_HEIGHT + RAIL_HALF)
