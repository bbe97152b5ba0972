"""LEF abstract of a drawn cell, read back from its GDS."""

import klayout.db as db

from .draw import LAYERS

SITE = "CoreSite"
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
METALS = ("Metal1", "Metal2")


class AbstractError(Exception):
    pass


def um(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def rectangles(region):
    """A merged region as boxes, in a fixed order."""
    boxes = [polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def drawn_nets(layout, cell):
    """Nets of the drawn cell, named by their Metal1 labels, as KLayout's LayoutToNetlist traces them:
    {net: {name: region}} for the net's Metal1, Metal2, gate and diffusion."""
    layout_to_netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return layout_to_netlist.make_layer(layout.layer(*LAYERS[name]), name)

    activ, poly, contact = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    labels = layout_to_netlist.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "labels")
    gate = activ & poly
    diffusion = activ - poly
    layout_to_netlist.register(gate, "gate")
    layout_to_netlist.register(diffusion, "diffusion")
    for region in (gate, poly, diffusion, contact, metal1, via1, metal2):
        layout_to_netlist.connect(region)
    layout_to_netlist.connect(gate, poly)
    layout_to_netlist.connect(poly, contact)
    layout_to_netlist.connect(diffusion, contact)
    layout_to_netlist.connect(contact, metal1)
    layout_to_netlist.connect(metal1, via1)
    layout_to_netlist.connect(via1, metal2)
    layout_to_netlist.connect(metal1, labels)
    layout_to_netlist.extract_netlist()
    circuit = layout_to_netlist.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise AbstractError(f"{cell.name}: no circuit extracted")
    nets = {}
    for net in circuit.each_net():
        if net.name:
            nets[net.name] = {
                name: layout_to_netlist.shapes_of_net(net, region, True)
                for name, region in (("Metal1", metal1), ("Metal2", metal2), ("gate", gate), ("diffusion", diffusion))
            }
    return nets


def write(gds, cell_name, subckt, path, generator):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise AbstractError(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise AbstractError(f"{cell_name}: no prBoundary")
    size = boundary.bbox()
    nets = drawn_nets(layout, cell)
    missing = [port for port in subckt.ports if port not in nets]
    if missing:
        raise AbstractError(f"{cell_name}: no labelled Metal1 for {', '.join(missing)}")

    pin_metal = {layer: db.Region() for layer in METALS}
    lines = [f"# {generator}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {um(size.width(), dbu)} BY {um(size.height(), dbu)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in subckt.ports:
        shapes = nets[port]
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[subckt.directions[port]]} ;"]
        if port in SUPPLY_USE:
            lines += [f"    USE {SUPPLY_USE[port]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
            gate_area = shapes["gate"].area() * dbu * dbu
            diffusion_area = shapes["diffusion"].area() * dbu * dbu
            if gate_area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area:.4f} LAYER Metal1 ;"]
            if diffusion_area:
                lines.append(f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER Metal1 ;")
        lines.append("    PORT")
        for layer in METALS:
            metal = shapes[layer].merged()
            if metal.is_empty():
                continue
            pin_metal[layer] += metal
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;"
                      for box in rectangles(metal)]
        lines += ["    END", f"  END {port}"]

    # Metal of the inner nets only: a pin's own metal written as OBS would hide it from the block router.
    obstruction = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged() - pin_metal[layer]
                   for layer in METALS}
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for name, region in obstruction.items():
            if region.is_empty():
                continue
            lines.append(f"    LAYER {name} ;")
            lines += [f"      RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;"
                      for box in rectangles(region)]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
