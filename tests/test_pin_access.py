import concurrent.futures

import pytest

from kawa import access, cell, netlist
from kawa.__main__ import CASES as CASE_LIST, cell_names, cells
from kawa.access import Access, AccessError

from conftest import CASES, ROOT

# OpenROAD runs and case builds at a time
WORKERS = 2

# Case pins below access.LEAST, listed in signoff/pending as generator:case_pin_access
CASE_MISSES = {
    ("kawa_case_fold_carry", "R0", "B"), ("kawa_case_fold_carry", "MX", "B"),
    ("kawa_case_gap_block", "R0", "Y"), ("kawa_case_gap_block", "MX", "Y"),
    ("kawa_case_xnor_pass", "R0", "A"), ("kawa_case_xnor_pass", "MX", "A"),
}


def case(name, orientation="R0"):
    return access.measure(CASES / f"{name}.lef", name, orientation)


# Library pins that OpenROAD reaches at fewer places than it must: none since the router holds the pin rule
LIBRARY_MISSES = set()


def pin_params(cells, misses, row):
    """One test for each cell, orientation and signal pin; a listed miss is a strict expected failure."""
    params = []
    for name, pins in cells:
        for orientation in access.ORIENTATIONS:
            for pin in pins:
                marks = ()
                if (name, orientation, pin) in misses:
                    marks = pytest.mark.xfail(raises=AssertionError, strict=True,
                                              reason=f"{name} {orientation} pin {pin}: listed in signoff/pending "
                                                     f"as {row}")
                params.append(pytest.param(name, orientation, pin, marks=marks, id=f"{name}-{orientation}-{pin}"))
    return params


def library_pins():
    cells = [(name, [port for port in cell.schematic(ROOT, name).ports if port not in netlist.SUPPLIES])
             for name in cell_names(ROOT)]
    return pin_params(cells, LIBRARY_MISSES, "generator:library_pin_access")


@pytest.fixture(scope="session")
def library_counts():
    """Access places of each committed LEF, one OpenROAD run for each cell and orientation."""
    done = {}

    def run(name, orientation):
        if (name, orientation) not in done:
            done[name, orientation] = access.measure(ROOT / "cells" / name / f"{name}.lef", name, orientation)
        return done[name, orientation]
    return run


@pytest.mark.parametrize("name, orientation, pin", library_pins())
def test_library_pins_reachable(library_counts, name, orientation, pin):
    counts = library_counts(name, orientation)
    assert pin in counts, f"{name} {orientation}: pin {pin} of the schematic has no count; the LEF has {list(counts)}"
    short = dict(access.short_pins(counts))
    assert pin not in short, f"{name} {orientation}: pin {pin} has {short.get(pin)} access points, fewer than {access.LEAST}"
    assert counts[pin].places >= access.LEAST


# generator cases, built as make cases builds them
def case_names():
    return cell_names(ROOT, CASE_LIST, CASES)


def signal_ports(name):
    return [port for port in netlist.read(CASES / f"{name}.cdl", name).ports if port not in netlist.SUPPLIES]


def case_pins():
    return pin_params([(name, signal_ports(name)) for name in case_names()], CASE_MISSES, "generator:case_pin_access")


def measure_or_error(lef, name, orientation):
    try:
        return access.measure(lef, name, orientation)
    except AccessError as error:
        return error


class CaseNotBuilt(Exception):
    pass


def case_results(names, failed, measure):
    """{(case, orientation): counts, the AccessError of its run, or CaseNotBuilt}. A case that did not build
    fails only its own pins."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {(name, orientation): pool.submit(measure, name, orientation)
                for name in names if name not in failed for orientation in access.ORIENTATIONS}
    results = {key: run.result() for key, run in runs.items()}
    for name in failed:
        for orientation in access.ORIENTATIONS:
            results[name, orientation] = CaseNotBuilt(f"{name} did not build")
    return results


@pytest.fixture(scope="session")
def case_counts(tmp_path_factory):
    """Every listed case built into a temporary folder and measured in both orientations."""
    out = tmp_path_factory.mktemp("cases")
    names = case_names()
    failed = cells(ROOT, names, out, WORKERS, CASES)
    return case_results(names, failed, lambda name, orientation: measure_or_error(
        out / "lef" / f"{name}.lef", name, orientation))


def test_unbuilt_case_fails_only_its_pins():
    measured = {"A": access.Access(3, 2)}
    results = case_results(["kawa_case_one", "kawa_case_two"], ["kawa_case_two"], lambda name, orientation: measured)
    assert all(results["kawa_case_one", orientation] == measured for orientation in access.ORIENTATIONS)
    assert all(isinstance(results["kawa_case_two", orientation], CaseNotBuilt) for orientation in access.ORIENTATIONS)


@pytest.mark.parametrize("name, orientation, pin", case_pins())
def test_case_pins_reachable(case_counts, name, orientation, pin):
    counts = case_counts[name, orientation]
    if isinstance(counts, (AccessError, CaseNotBuilt)):
        raise counts
    if pin not in counts:
        pytest.fail(f"{name} {orientation}: pin {pin} of the schematic has no count; the LEF has {list(counts)}")
    short = dict(access.short_pins(counts))
    assert pin not in short, f"{name} {orientation}: pin {pin} has {short.get(pin)} access points, fewer than {access.LEAST}"


def test_case_misses_are_case_pins():
    pins = {(name, orientation, pin) for name in case_names() for orientation in access.ORIENTATIONS
            for pin in signal_ports(name)}
    assert CASE_MISSES <= pins, sorted(CASE_MISSES - pins)


# pins of our own LEF cases, as (places, places on the pin's metal)
@pytest.mark.parametrize("orientation", access.ORIENTATIONS)
@pytest.mark.parametrize("name, counts, short", [
    ("kawa_case_access_one_two", {"A": (1, 1), "B": (2, 2)}, [("A", 1)]),
    ("kawa_case_access_two_one", {"A": (2, 2), "B": (1, 1)}, [("B", 1)]),
    # OpenROAD finds a point on Metal1 and one on Metal2 over pin A, both at (0.48, 1.68). The Via2 of the
    # second is 0.21 um wide on the 0.20 um pad, so only the first lands on the pin.
    ("kawa_case_access_stacked", {"A": (1, 1), "B": (2, 2)}, [("A", 1)]),
    ("kawa_case_access_off", {"A": (1, 0), "B": (2, 2)}, [("A", 0)]),
    ("kawa_case_access_on_off", {"A": (2, 1), "B": (2, 2)}, [("A", 1)]),
    ("kawa_case_access_corner", {"A": (3, 1), "B": (2, 2)}, [("A", 1)]),
])
def test_case_counts(name, orientation, counts, short):
    measured = case(name, orientation)
    assert list(measured.items()) == list(counts.items())
    assert access.short_pins(measured) == short


@pytest.mark.parametrize("counts, short", [
    ({"A": Access(2, 1), "B": Access(3, 2)}, [("A", 1)]),
    ({"A": Access(3, 2), "B": Access(2, 1)}, [("B", 1)]),
    ({"A": Access(1, 1), "B": Access(5, 0)}, [("A", 1), ("B", 0)]),
])
def test_short_pins_judge_places_on_the_pin(counts, short):
    assert access.short_pins(counts) == short


# landing inside a pin's merged metal
LEG = (335, 1535, 545, 2000)
FOOT = (545, 1535, 800, 1825)


@pytest.mark.parametrize("box, rectangles, expected", [
    ((375, 1535, 585, 1825), [(375, 1535, 585, 1825)], True),
    ((374, 1535, 584, 1825), [(375, 1535, 585, 1825)], False),
    ((375, 1535, 585, 1826), [(375, 1535, 585, 1825)], False),
    ((335, 1575, 625, 1785), [LEG, FOOT], True),
    ((335, 1575, 625, 1785), [FOOT, LEG], True),
    ((335, 1575, 625, 1785), [LEG], False),
    ((335, 1575, 625, 1785), [FOOT], False),
    ((375, 1620, 585, 1910), [LEG, FOOT], False),
    ((335, 1575, 625, 1785), [(335, 1535, 544, 2000), FOOT], False),
    ((0, 0, 100, 100), [(0, 0, 50, 100), (50, 0, 100, 50), (50, 50, 100, 100)], True),
    ((0, 0, 100, 100), [(0, 0, 50, 100), (50, 0, 100, 50), (50, 51, 100, 100)], False),
    ((545, 1825, 545, 1825), [LEG, FOOT], True),
    ((801, 1680, 801, 1680), [LEG, FOOT], False),
    ((500, 1500, 600, 1500), [LEG, FOOT], False),
    ((375, 1535, 585, 1825), [], False),
])
def test_inside(box, rectangles, expected):
    assert access.inside(box, rectangles) is expected


# refused inputs
def test_missing_lef_fails(tmp_path):
    with pytest.raises(AccessError, match="cannot read"):
        access.measure(tmp_path / "kawa_case_access_none.lef", "kawa_case_access_none", "R0")


@pytest.mark.parametrize("name", ["kawa_case_access_garbled", "kawa_case_access_layer"])
def test_garbled_lef_fails(name):
    with pytest.raises(AccessError, match="openroad exited with 1"):
        case(name)


def test_cell_missing_from_lef_fails():
    with pytest.raises(AccessError, match="no macro kawa_case_access_none"):
        access.measure(CASES / "kawa_case_access_one_two.lef", "kawa_case_access_none", "R0")


def test_openroad_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AccessError, match="openroad is not on PATH"):
        case("kawa_case_access_one_two")


def test_flow_home_missing_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(AccessError, match="FLOW_HOME is not set"):
        case("kawa_case_access_one_two")


def test_other_orientation_fails():
    with pytest.raises(AccessError, match="R90"):
        case("kawa_case_access_one_two", "R90")


# reading the run's log
# Pin A has the pad of kawa_case_access_one_two. The Via1 of B's second point runs 1 nm past its pad's right
# edge, and B's planar point on Metal2 lies on its strap.
LOG = """[INFO DRT-0166] Complete pin access.
kawa-access placed R0
kawa-access pin A 1
kawa-access pin B 3
kawa-access shape A Metal1 375 1535 585 1825
kawa-access shape B Metal1 1335 1115 1545 1405
kawa-access shape B Metal1 1335 1955 1545 2245
kawa-access shape B Metal2 1340 2400 1540 3000
kawa-access point A Metal1 480 1680 Via1_YY 375 1535 585 1825
kawa-access point B Metal1 1440 1260 Via1_YY 1335 1115 1545 1405
kawa-access point B Metal1 1441 2100 Via1_YY 1336 1955 1546 2245
kawa-access point B Metal2 1440 2520 none 1440 2520 1440 2520
kawa-access end 2
"""


def read(log):
    return access.read_counts(log, ["A", "B"], "R0")


def edit(log, *changes):
    for old, new in changes:
        assert old in log, old
        log = log.replace(old, new, 1)
    return log


def test_log_counts():
    assert read(LOG) == {"A": (1, 1), "B": (3, 2)}


def test_stacked_points_are_one_place():
    log = edit(LOG, ("point A Metal1 480 1680 Via1_YY 375 1535 585 1825\n",
                     "point A Metal1 480 1680 Via1_YY 375 1535 585 1825\n"
                     "kawa-access point A Metal2 480 1680 Via2_YX 375 1535 585 1825\n"))
    assert read(log) == {"A": (1, 1), "B": (3, 2)}


def test_landing_needs_the_layer_of_its_point():
    log = edit(LOG, ("B Metal2 1440 2520 none", "B Metal1 1440 2520 none"))
    assert read(log) == {"A": (1, 1), "B": (3, 1)}


def test_unreachable_pin_counts_zero():
    log = edit(LOG, ("pin A 1", "unreachable A\nkawa-access pin A 0"),
               ("kawa-access point A Metal1 480 1680 Via1_YY 375 1535 585 1825\n", ""))
    assert read(log) == {"A": (0, 0), "B": (3, 2)}


@pytest.mark.parametrize("changes, message", [
    ([("kawa-access pin B 3\n", "")], "end line names 2 pins"),
    ([("kawa-access pin B 3\n", ""), ("end 2", "end 1")], "pins missing from the counts: \\['B'\\]"),
    ([("pin A 1", "pin C 1")], "pins not in the LEF: \\['C'\\]"),
    ([("pin B 3", "pin B two")], "cannot parse"),
    ([("pin B 3", "pin B 3 3")], "cannot parse"),
    ([("kawa-access end 2\n", "")], "no end line"),
    ([("kawa-access end 2\n", "kawa-access end 2\nkawa-access pin C 1\n")], "after the end"),
    ([("kawa-access end 2\n", "kawa-access end 2\nkawa-access shape A Metal1 0 0 10 10\n")], "after the end"),
    ([("pin B 3\n", "pin B 3\nkawa-access pin B 3\n")], "counted twice"),
    ([("placed R0", "placed MX")], "not placed once in R0"),
    ([("kawa-access placed R0\n", "")], "not placed once in R0"),
    ([("pin A 1", "unreachable A\nkawa-access pin A 1")], "a count of 1"),
    ([("Complete pin access.", "Complete pin access.\n[ERROR DRT-0073] No access point for u0/B (kawa_x).")], "error"),
    # shapes
    ([("shape A Metal1 375 1535 585 1825", "shape A Metal1 375 1535 585")], "cannot parse"),
    ([("shape A Metal1 375 1535 585 1825", "shape A Metal1 375 1535 585 1.825")], "cannot parse"),
    ([("shape A Metal1 375 1535 585 1825", "shape A Metal1 585 1535 585 1825")], "an empty shape"),
    ([("shape A Metal1 375 1535 585 1825", "shape A Metal1 375 1825 585 1535")], "an empty shape"),
    ([("shape A Metal1", "shape C Metal1")], "not in the LEF: \\['C'\\]"),
    ([("kawa-access shape A Metal1 375 1535 585 1825\n", "")], "pins without shapes in the log: \\['A'\\]"),
    # points
    ([("point A Metal1 480 1680 Via1_YY", "point A Metal1 480 1680")], "cannot parse"),
    ([("point A Metal1 480 1680 Via1_YY 375", "point A Metal1 480 1680 Via1_YY x")], "cannot parse"),
    ([("point A Metal1 480 1680 Via1_YY 375 1535 585 1825", "point A Metal1 480 1680 Via1_YY 375 1535 479 1825")],
     "misses its own point"),
    ([("point A Metal1 480 1680 Via1_YY 375 1535 585 1825", "point A Metal1 480 1680 Via1_YY 375 1681 585 1825")],
     "misses its own point"),
    ([("none 1440 2520 1440 2520", "none 1440 2520 1441 2520")], "beyond itself"),
    ([("point A Metal1", "point C Metal1")], "not in the LEF: \\['C'\\]"),
    ([("kawa-access point B Metal1 1440 1260 Via1_YY 1335 1115 1545 1405\n", "")],
     "a count of 3, but its points lie at 2"),
    ([("point B Metal1 1441 2100 Via1_YY 1336 1955 1546 2245", "point B Metal1 1440 1260 Via1_YY 1335 1115 1545 1405")],
     "a count of 3, but its points lie at 2"),
    ([("pin A 1", "pin A 2")], "a count of 2, but its points lie at 1"),
    ([("kawa-access end 2\n", "kawa-access end 2\nkawa-access point A Metal1 480 1680 none 480 1680 480 1680\n")],
     "after the end"),
])
def test_garbled_log_fails(changes, message):
    with pytest.raises(AccessError, match=message):
        read(edit(LOG, *changes))
