"""Pin access of one cell: at how many places OpenROAD finds access points on each signal pin, on our block tracks,
and at how many of them the access via lands wholly on the pin's own metal."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
TRACKS = ROOT / "flow" / "make_tracks.tcl"
PLATFORM_LEF = Path("platforms") / "ihp-sg13g2" / "lef"
ORIENTATIONS = ("R0", "MX")
LEAST = 2

# The ihp-sg13g2 platform's config.mk routes signals on Metal2 to Metal5.
ROUTING_LAYERS = "Metal2-Metal5"

INSTANCE = "u0"
TOP = "kawa_access"

# One run of OpenROAD. The settings arrive in KAWA_* environment variables, so no path needs Tcl quoting.
SCRIPT = r"""# Written by kawa.access for one pin access run
set cell $::env(KAWA_CELL)
set orientation $::env(KAWA_ORIENTATION)

read_lef $::env(KAWA_TECH_LEF)
read_lef $::env(KAWA_SITE_LEF)

# The LEF reader only warns about a shape on an unknown layer and drops it, so any warning fails the run.
utl::redirectStringBegin
set failed [catch {read_lef $::env(KAWA_CELL_LEF)} message]
set log [utl::redirectStringEnd]
puts -nonewline $log
if {$failed || [regexp {\[(WARNING|ERROR) } $log]} {
  error "the cell's LEF reads with warnings or errors"
}

read_verilog access.v
link_design kawa_access

# floorplan of two rows, R0 and MX
set db [ord::get_db]
set master [$db findMaster $cell]
if {$master eq "NULL"} { error "no macro $cell" }
set site [$master getSite]
if {$site eq "NULL" || [$site getName] ne "CoreSite"} { error "$cell does not sit on CoreSite" }
set dbu [[$db getTech] getDbUnitsPerMicron]
set site_width [$site getWidth]
set width [expr {double([$master getWidth] + 4 * $site_width) / $dbu}]
set height [expr {2.0 * [$site getHeight] / $dbu}]
initialize_floorplan -site CoreSite -die_area [list 0 0 $width $height] -core_area [list 0 0 $width $height]
source $::env(KAWA_TRACKS)

# placement
set block [ord::get_db_block]
set inst [$block findInst u0]
set row NULL
foreach candidate [$block getRows] {
  if {[$candidate getOrient] eq $orientation} {
    set row $candidate
    break
  }
}
if {$row eq "NULL"} { error "no $orientation row" }
lassign [$row getOrigin] x y
$inst setOrient $orientation
$inst setLocation [expr {$x + 2 * $site_width}] $y
$inst setPlacementStatus PLACED
check_placement
puts "kawa-access placed [$inst getOrient]"

set signal {}
foreach iterm [$inst getITerms] {
  if {[$iterm getSigType] ni {POWER GROUND}} {
    lappend signal [[$iterm getMTerm] getName]
  }
}

# pin access
# OpenROAD stops at the first pin without an access point (DRT-0073). We take that pin off its net and run
# again, at most once per pin, so that the other pins are still counted.
set_routing_layers -signal $::env(KAWA_LAYERS)
set unreachable {}
for {set round 0} {1} {incr round} {
  utl::redirectStringBegin
  set failed [catch {pin_access} message]
  set log [utl::redirectStringEnd]
  if {!$failed} {
    puts -nonewline $log
    break
  }
  if {$round >= [llength $signal] || ![regexp {No access point for u0/(\S+) \(} $log -> pin]
      || $pin ni $signal || $pin in $unreachable} {
    puts -nonewline $log
    error "pin access failed: $message"
  }
  lappend unreachable $pin
  puts "kawa-access unreachable $pin"
  [$inst findITerm $pin] disconnect
}

# access points of each signal pin, counted by place: a point on Metal1 and one on Metal2 at the same x and y
# are lost together when a neighbour's wire covers that place
if {[llength $unreachable] < [llength $signal] && [$inst getPinAccessIdx] < 0} {
  error "pin access left $cell without a pin access pattern"
}
foreach name $signal { set places($name) {} }
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL" || [[$mpin getMaster] getName] ne $cell} {
    error "an access point that is not on a pin of $cell"
  }
  set name [[$mpin getMTerm] getName]
  if {![info exists places($name)]} { error "an access point on $name, which is not a signal pin" }
  dict set places($name) [$point getPoint] 1
}
foreach name $signal {
  puts "kawa-access pin $name [dict size $places($name)]"
}
"""

# The run is a Python script in OpenROAD around the Tcl one, because from Python we can read the vias that pin
# access records for each access point (with ctypes, see below).
DRIVER = r"""# Written by kawa.access for one pin access run
import ctypes
import sys

import odb
import openroad

tech = openroad.Tech()
design = openroad.Design(tech)

# evalTclString returns a Tcl error as its result and carries on, so the script runs under catch.
if design.evalTclString("catch {source access.tcl}") != "0":
    design.evalTclString("flush stdout")
    print("Error: " + design.evalTclString("set ::errorInfo"), flush=True)
    sys.exit(1)
design.evalTclString("flush stdout")

block = design.getBlock()
inst = block.findInst("u0")
signal = [mterm for mterm in inst.getMaster().getMTerms() if mterm.getSigType() not in ("POWER", "GROUND")]

# pin shapes
for mterm in signal:
    for mpin in mterm.getMPins():
        for box in mpin.getGeometry():
            if box.isVia():
                sys.exit(f"Error: pin {mterm.getName()} has a via in its ports")
            print(f"kawa-access shape {mterm.getName()} {box.getTechLayer().getName()} "
                  f"{box.xMin()} {box.yMin()} {box.xMax()} {box.yMax()}")

# back to the cell's frame
# Pin access keeps an access point relative to the instance's location, the lower left corner of the placed
# cell, with the orientation already applied. The location goes back on before the inverse transform.
location = inst.getLocation()
to_cell = inst.getTransform()
to_cell.invert()


def cell_point(x, y):
    point = odb.Point(location[0] + x, location[1] + y)
    to_cell.apply(point)
    return point.x(), point.y()


# vias of an access point
# Neither binding converts what dbAccessPoint::getVias returns, a std::vector of std::vector<dbObject*> with one
# list for each number of cuts. We read the libstdc++ vectors (begin and end pointers) in place and look the
# entries up among the addresses of the technology's and the block's vias.
WORD = ctypes.sizeof(ctypes.c_void_p)
vias = {int(via.this): via for via in list(openroad.get_db_tech().getVias()) + list(block.getVias())}


def vector(address, size):
    begin, end = (ctypes.c_void_p.from_address(address + offset).value or 0 for offset in (0, WORD))
    if end < begin or (end - begin) % size or (end - begin) // size > 64:
        sys.exit(f"Error: cannot read a via list at {address:#x}")
    return range(begin, end, size)


def first_via(point):
    # The copy has no destructor in the binding, and disowning it keeps SWIG from warning about the leak.
    record = point.getVias()
    record.disown()
    by_cuts = vector(int(record), 3 * WORD)
    if not by_cuts:
        return None
    single = vector(by_cuts[0], WORD)
    if not single:
        sys.exit("Error: an access point has vias but no single-cut one")
    address = ctypes.c_void_p.from_address(single[0]).value
    if address not in vias:
        sys.exit(f"Error: an access point names a via at {address:#x}, which is not in the database")
    return vias[address]


# access points
# A point's landing is the metal, on the point's layer, of the first single-cut via that pin access lists for it
# (the one it ranks first). A point with planar access only lands on itself.
for point in block.getAccessPoints():
    pin = point.getMPin().getMTerm().getName()
    layer = point.getLayer().getName()
    x, y = point.getPoint()
    via = first_via(point)
    if via is None:
        name, corners = "none", [(x, y), (x, y)]
    else:
        if via.getBottomLayer().getName() != layer:
            sys.exit(f"Error: via {via.getName()} of an access point on {layer} does not start on {layer}")
        boxes = [box for box in via.getBoxes() if box.getTechLayer().getName() == layer]
        if len(boxes) != 1:
            sys.exit(f"Error: via {via.getName()} has {len(boxes)} shapes on {layer}")
        name = via.getName()
        corners = [(x + boxes[0].xMin(), y + boxes[0].yMin()), (x + boxes[0].xMax(), y + boxes[0].yMax())]
    (x0, y0), (x1, y1) = (cell_point(*corner) for corner in corners)
    print("kawa-access point {} {} {} {} {} {} {} {} {}".format(pin, layer, *cell_point(x, y), name,
                                                               min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
print(f"kawa-access end {len(signal)}", flush=True)
"""

NUMBER = r"(-?\d+)"
LINES = (
    ("placed", re.compile(r"kawa-access placed (\S+)")),
    ("unreachable", re.compile(r"kawa-access unreachable (\S+)")),
    ("pin", re.compile(r"kawa-access pin (\S+) (\d+)")),
    ("shape", re.compile(r"kawa-access shape (\S+) (\S+)" + f" {NUMBER}" * 4)),
    ("point", re.compile(r"kawa-access point (\S+) (\S+)" + f" {NUMBER}" * 2 + r" (\S+)" + f" {NUMBER}" * 4)),
    ("end", re.compile(r"kawa-access end (\d+)")),
)


class AccessError(Exception):
    pass


class Access(NamedTuple):
    """Access places of one pin: all of them, and those whose landing lies wholly on the pin's metal."""
    places: int
    on_pin: int


def inside(box, rectangles):
    """Whether the box (x0, y0, x1, y1) lies within the union of the rectangles, edges included."""
    x0, y0, x1, y1 = box
    xs = sorted({x0, x1} | {x for rectangle in rectangles for x in rectangle[0::2] if x0 < x < x1})
    ys = sorted({y0, y1} | {y for rectangle in rectangles for y in rectangle[1::2] if y0 < y < y1})

    # No rectangle edge crosses a grid line's segment or a cell between the lines, so each of them is covered
    # wholly or not at all, and one sample of each tells. Coordinates are doubled to keep the middles whole.
    def samples(values):
        return [2 * value for value in values] + [low + high for low, high in zip(values, values[1:])]

    return all(any(2 * left <= x <= 2 * right and 2 * bottom <= y <= 2 * top
                   for left, bottom, right, top in rectangles)
               for x in samples(xs) for y in samples(ys))


def signal_pins(lef, cell):
    """The signal pins of the cell's macro, in LEF order; a pin without USE is a signal pin."""
    try:
        text = Path(lef).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read {lef}: {error}")
    pins, use = {}, {}
    found = inside = False
    pin = None
    for line in text.splitlines():
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if len(words) < 2:
            continue
        if words[0] == "MACRO":
            inside = words[1] == cell
            if inside and found:
                raise AccessError(f"{Path(lef).name} defines {cell} twice")
            found = found or inside
        elif not inside:
            continue
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = True
        elif words[0] == "USE" and pin:
            use[pin] = words[1]
        elif words[0] == "END" and words[1] == pin:
            pin = None
        elif words[0] == "END" and words[1] == cell:
            inside = False
    if not found:
        raise AccessError(f"{Path(lef).name} has no macro {cell}")
    names = [name for name in pins if use.get(name, "SIGNAL") not in ("POWER", "GROUND")]
    if not names:
        raise AccessError(f"{cell} in {Path(lef).name} has no signal pin")
    return names


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def netlist(cell, pins):
    wires = ", ".join(f"n{index}" for index in range(len(pins)))
    ports = ", ".join(f".{verilog_name(pin)}(n{index})" for index, pin in enumerate(pins))
    return f"module {TOP} ();\n  wire {wires};\n  {verilog_name(cell)} {INSTANCE} ({ports});\nendmodule\n"


def read_counts(log, pins, orientation):
    """Access places of each pin from the run's log: {pin: Access}. Every kawa-access line must parse, and every
    pin must be counted exactly once."""
    if any(line.startswith("[ERROR") for line in log.splitlines()):
        raise AccessError("OpenROAD reported an error:\n" + tail(log))
    counts, unreachable, placed, end = {}, [], [], []
    shapes, points = {}, []
    for line in log.splitlines():
        if not line.startswith("kawa-access"):
            continue
        if end:
            raise AccessError(f"a line after the end of the counts: {line!r}")
        for kind, pattern in LINES:
            match = pattern.fullmatch(line.rstrip())
            if match:
                break
        else:
            raise AccessError(f"cannot parse {line!r}")
        if kind == "placed":
            placed.append(match[1])
        elif kind == "unreachable":
            unreachable.append(match[1])
        elif kind == "pin":
            if match[1] in counts:
                raise AccessError(f"pin {match[1]} is counted twice")
            counts[match[1]] = int(match[2])
        elif kind == "shape":
            rectangle = tuple(int(value) for value in match.groups()[2:])
            if rectangle[0] >= rectangle[2] or rectangle[1] >= rectangle[3]:
                raise AccessError(f"an empty shape: {line!r}")
            shapes.setdefault((match[1], match[2]), []).append(rectangle)
        elif kind == "point":
            pin, layer, x, y, via = match[1], match[2], int(match[3]), int(match[4]), match[5]
            landing = tuple(int(value) for value in match.groups()[5:])
            if not (landing[0] <= x <= landing[2] and landing[1] <= y <= landing[3]):
                raise AccessError(f"a landing that misses its own point: {line!r}")
            if via == "none" and landing != (x, y, x, y):
                raise AccessError(f"a point without a via that lands beyond itself: {line!r}")
            points.append((pin, layer, (x, y), landing))
        else:
            end.append(int(match[1]))
    if placed != [orientation]:
        raise AccessError(f"the cell was not placed once in {orientation} (placed: {placed or 'none'})")
    if not end:
        raise AccessError("the counts have no end line:\n" + tail(log))
    if end[0] != len(counts):
        raise AccessError(f"the end line names {end[0]} pins, but {len(counts)} were counted")
    missing = [pin for pin in pins if pin not in counts]
    extra = [pin for pin in counts if pin not in pins]
    if missing or extra:
        raise AccessError(f"pins missing from the counts: {missing}, pins not in the LEF: {extra}")
    for pin in unreachable:
        if counts.get(pin) != 0:
            raise AccessError(f"pin {pin} has no access point in OpenROAD's error, but a count of {counts.get(pin)}")

    # places on the pin's metal
    strangers = sorted({pin for pin, _ in shapes} - set(pins)) + sorted({point[0] for point in points} - set(pins))
    if strangers:
        raise AccessError(f"shapes or points of pins not in the LEF: {strangers}")
    bare = [pin for pin in pins if not any(key[0] == pin for key in shapes)]
    if bare:
        raise AccessError(f"pins without shapes in the log: {bare}")
    places = {pin: set() for pin in pins}
    on_pin = {pin: set() for pin in pins}
    for pin, layer, place, landing in points:
        places[pin].add(place)
        if inside(landing, shapes.get((pin, layer), [])):
            on_pin[pin].add(place)
    for pin in pins:
        if len(places[pin]) != counts[pin]:
            raise AccessError(f"pin {pin} has a count of {counts[pin]}, "
                              f"but its points lie at {len(places[pin])} places")
    return {pin: Access(counts[pin], len(on_pin[pin])) for pin in pins}


def tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])


def measure(lef, cell, orientation, tracks=TRACKS):
    """Access places of each signal pin of the cell, placed alone in the given orientation: {pin: Access}."""
    if orientation not in ORIENTATIONS:
        raise AccessError(f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}")
    lef = Path(lef).resolve()
    pins = signal_pins(lef, cell)
    openroad = shutil.which("openroad")
    if not openroad:
        raise AccessError("openroad is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise AccessError("FLOW_HOME is not set")
    platform = Path(os.environ["FLOW_HOME"]) / PLATFORM_LEF

    # The kit's cell LEF is read only for its CoreSite, which the technology LEF lacks.
    kit = {"KAWA_TECH_LEF": platform / "sg13g2_tech.lef", "KAWA_SITE_LEF": platform / "sg13g2_stdcell.lef",
           "KAWA_TRACKS": Path(tracks).resolve()}
    for path in kit.values():
        if not path.is_file():
            raise AccessError(f"no {path}")

    with tempfile.TemporaryDirectory(prefix="kawa_access_") as folder:
        (Path(folder) / "access.tcl").write_text(SCRIPT)
        (Path(folder) / "access.py").write_text(DRIVER)
        (Path(folder) / "access.v").write_text(netlist(cell, pins))
        environment = dict(os.environ, KAWA_CELL=cell, KAWA_ORIENTATION=orientation, KAWA_CELL_LEF=str(lef),
                           KAWA_LAYERS=ROUTING_LAYERS, **{key: str(path) for key, path in kit.items()})
        run = subprocess.run([openroad, "-python", "-no_init", "-no_splash", "-threads", "1", "-exit", "access.py"],
                             cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, errors="replace")
    if run.returncode != 0:
        raise AccessError(f"{cell} {orientation}: openroad exited with {run.returncode}:\n" + tail(run.stdout))
    try:
        return read_counts(run.stdout, pins, orientation)
    except AccessError as error:
        raise AccessError(f"{cell} {orientation}: {error}")


def short_pins(counts, least=LEAST):
    """The pins with fewer than least access places on their own metal, in pin order: [(pin, on_pin)]."""
    return [(pin, access.on_pin) for pin, access in counts.items() if access.on_pin < least]
