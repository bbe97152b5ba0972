"""Drawing a placed and routed cell into GDS with klayout.db, from our own shapes only."""

import klayout.db as db

from .geometry import Box
from .template import (NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP, PSD_BOTTOM, PSD_OVERHANG, PSD_TOP, ROW_HEIGHT,
                       TAP_ACTIV_HALF, TAP_OFFSET, TAP_PITCH, TAP_PSD_HALF)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
DBU = 0.001  # um per database unit, so coordinates are nm


class DrawError(Exception):
    pass


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def klayout_box(box):
    return db.Box(box.x0, box.y0, box.x1, box.y1)


def template_shapes(width, rules):
    """Boundary, wells, implant, taps and rails of a single-height cell."""
    contact = rules.nm("Cnt_a")
    shapes = [
        ("prBoundary", Box(0, 0, width, ROW_HEIGHT)),
        ("NWell", Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)),
        ("pSD", Box(-PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, PSD_TOP)),
        ("pSD", Box(-PSD_OVERHANG, -TAP_PSD_HALF, width + PSD_OVERHANG, TAP_PSD_HALF)),
        ("Activ", Box(0, -TAP_ACTIV_HALF, width, TAP_ACTIV_HALF)),
        ("Activ", Box(0, ROW_HEIGHT - TAP_ACTIV_HALF, width, ROW_HEIGHT + TAP_ACTIV_HALF)),
    ]
    for x in range(TAP_OFFSET, width, TAP_PITCH):
        for y in (0, ROW_HEIGHT):
            shapes.append(("Cont", Box.around(x, y, contact, contact)))
    return shapes


def device_shapes(placement, template):
    """Activ of each device, out to its contact or to its share of a diffusion. Gate poly comes with the routing."""
    rules = template.rules
    devices = {device.name: device for device in placement.devices}
    ends = {}
    for junction in placement.junctions:
        if junction.left and junction.right:
            left, right = devices[junction.left], devices[junction.right]
            ends[left.name, "right"], ends[right.name, "left"] = shared_ends(left, right, junction.x, rules)
    shapes = []
    for device in placement.devices:
        end = device.length // 2 + rules.nm("Cnt_f") + rules.nm("Cnt_a") + rules.nm("Cnt_c")
        x0 = ends.get((device.name, "left"), device.x - end)
        x1 = ends.get((device.name, "right"), device.x + end)
        bottom, top = template.activ(device.kind, device.width)
        shapes.append(("Activ", Box(x0, bottom, x1, top)))
    return shapes


def shared_ends(left, right, middle, rules):
    """Where the Activ of two devices ends inside the diffusion that they share, as (left end, right end).

    Equal widths meet in the middle. Where the widths differ, the wider Activ reaches at least Act.c past
    its gate edge, because the deck measures Act.c from every gate edge to the Activ edge facing it,
    and the step must keep Gat.d from the narrower gate.
    """
    if left.width == right.width:
        return middle, middle
    if left.width > right.width:
        step = max(middle, left.x + left.length // 2 + rules.nm("Act_c"))
        room = right.x - right.length // 2 - step
    else:
        step = min(middle, right.x - right.length // 2 - rules.nm("Act_c"))
        room = step - (left.x + left.length // 2)
    if room < rules.nm("Gat_d"):
        raise DrawError(f"{left.name} and {right.name} are {right.x - left.x} nm apart, too close for their width step")
    return (step, middle) if left.width > right.width else (middle, step)


def draw(placement, routing, template, subckt, path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(placement.cell)
    width = placement.width
    regions = {}

    def put(name, box):
        regions.setdefault(name, db.Region()).insert(klayout_box(box))

    for name, box in template_shapes(width, template.rules) + device_shapes(placement, template):
        put(name, box)
    nets = {}
    for name, box, net in routing.shapes:
        put(name, box)
        if name == "Metal1":
            nets.setdefault(net, db.Region()).insert(klayout_box(box))

    for name, region in regions.items():
        cell.shapes(layer(layout, name)).insert(region.merged())

    ports = [port for port in subckt.ports]
    text_layer, pin_layer = layer(layout, "Metal1.text"), layer(layout, "Metal1.pin")
    for port in ports:
        if port not in nets:
            raise DrawError(f"{placement.cell}: port {port} has no Metal1")
        metal = nets[port].merged()
        cell.shapes(pin_layer).insert(metal)
        if port in ("VDD", "VSS"):
            y = ROW_HEIGHT if port == "VDD" else 0
            point = (width // 2, y)
        else:
            point = routing.pins[port][0]
            point = ((point.x0 + point.x1) // 2, (point.y0 + point.y1) // 2)
        cell.shapes(text_layer).insert(db.Text(port, db.Trans(db.Vector(*point))))
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return layout
