import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kawa.__main__ import cell_names
from kawa.char import driver, library, spice, verilog

from conftest import ROOT

CELLS = cell_names(ROOT)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POINT = re.compile(r"\s*// (\S+) at an input transition of (\S+) ns and a load of (\S+) pF")
SPECIFY = re.compile(r"\s*(?:if \((?P<when>[^)]*)\) |(?P<none>ifnone) )?\((?P<pin>\w+) [+-]?=> (?P<output>\w+)\) = "
                     r"\((?P<rise>\d+\.\d{4}), (?P<fall>\d+\.\d{4})\);")


def committed_liberty(corner):
    return library.read(ROOT / "lib" / f"{driver.LIBRARY}_{corner}.lib")


def liberty_cell(parsed, name):
    return library.named(parsed, "cell", name, "the committed Liberty")


def timing_groups(cell):
    """{(output, related pin, when): timing group}, with "" for a group without when."""
    found = {}
    for pin in cell.get_groups("pin"):
        if library.text_value(pin["direction"]) != "output":
            continue
        output = library.text_value(pin.args[0])
        for group in pin.get_groups("timing"):
            when = library.text_value(group["when"]) if group.get("when") is not None else ""
            key = output, library.text_value(group["related_pin"]), when
            assert key not in found, key
            found[key] = group
    return found


def values(group, kind):
    tables = group.get_groups(kind)
    assert len(tables) == 1, kind
    return np.array(tables[0].get_array("values"), float)


def index_of(table, name, wanted):
    found = [position for position, value in enumerate(table.get_array(name)[0]) if abs(value - wanted) < 1e-9]
    if len(found) != 1:
        raise AssertionError(f"{name} has no point {wanted}")
    return found[0]


# specify delays against the Liberty
def specify_errors(text, cell):
    """Every way in which a Verilog model's specify block differs from the Liberty cell at the point
    that the model names: a delay that is not the table's entry, a line with no group, a group with
    no line."""
    points = [POINT.fullmatch(line) for line in text.splitlines() if POINT.fullmatch(line)]
    if len(points) != 1:
        return [f"{len(points)} lines name the table point"]
    slew, load = float(points[0].group(2)), float(points[0].group(3))
    groups = timing_groups(cell)
    lines = [line.strip() for line in text.splitlines()]
    if lines.count("specify") != 1 or lines.count("endspecify") != 1:
        return ["no single specify block"]
    errors, seen = [], set()
    for line in lines[lines.index("specify") + 1:lines.index("endspecify")]:
        match = SPECIFY.fullmatch(line)
        if not match:
            errors.append(f"can't read {line!r}")
            continue
        when = (match.group("when") or "").replace(" ", "")
        key = match.group("output"), match.group("pin"), when
        if key not in groups or key in seen:
            errors.append(f"{line.strip()}: no timing group of its own")
            continue
        seen.add(key)
        for kind, written in (("cell_rise", match.group("rise")), ("cell_fall", match.group("fall"))):
            table = groups[key].get_groups(kind)[0]
            entry = values(groups[key], kind)[index_of(table, "index_1", slew), index_of(table, "index_2", load)]
            if abs(float(written) - entry) > 0.00005 + 1e-9:
                errors.append(f"{line.strip()}: {kind} {written} against {entry:.6g}")
    errors += [f"no line for {' '.join(key)}" for key in groups if key not in seen]
    return errors


@pytest.mark.parametrize("name", CELLS)
def test_committed_verilog_holds_the_liberty_entry(name):
    cell = liberty_cell(committed_liberty(verilog.CORNER), name)
    text = (ROOT / "cells" / name / f"{name}.v").read_text()
    assert specify_errors(text, cell) == []


def doubled_inside_range(text, cell):
    """The model with its first rise delay whose double still lies inside its cell_rise table doubled,
    so that a check of the table's range alone can't see it, and the edited line."""
    groups = timing_groups(cell)
    for line in text.splitlines():
        match = SPECIFY.fullmatch(line)
        if not match:
            continue
        when = (match.group("when") or "").replace(" ", "")
        table = values(groups[match.group("output"), match.group("pin"), when], "cell_rise")
        doubled = f"{float(match.group('rise')) * 2:.4f}"
        if table.min() <= float(doubled) <= table.max():
            edited = line.replace(f"({match.group('rise')},", f"({doubled},")
            return text.replace(line, edited), edited.strip()
    raise AssertionError("no rise delay whose double lies inside its table")


@pytest.mark.parametrize("name", CELLS)
def test_verilog_delay_doubled_inside_its_range_is_caught(name):
    cell = liberty_cell(committed_liberty(verilog.CORNER), name)
    edited, line = doubled_inside_range((ROOT / "cells" / name / f"{name}.v").read_text(), cell)
    errors = specify_errors(edited, cell)
    assert len(errors) == 1 and errors[0].startswith(f"{line}: cell_rise")


def test_verilog_line_missing_or_garbled_is_caught():
    cell = liberty_cell(committed_liberty(verilog.CORNER), "kawa_xor2tg_1")
    text = (ROOT / "cells" / "kawa_xor2tg_1" / "kawa_xor2tg_1.v").read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith("ifnone (A"))
    assert specify_errors(text.replace(line + "\n", ""), cell) == ["no line for Y A "]
    assert specify_errors(text.replace(line, line.replace(" = (", " = [")), cell)[0].startswith("can't read")
    assert specify_errors(text.replace("// typ_1p20V_25C at", "// at"), cell) == ["0 lines name the table point"]


# default groups against their when groups
def default_shortfalls(cell):
    """(output, pin, table, slew index, load index) wherever the default timing group of a non-unate
    arc is not the greatest of its when groups; the slowest state sets every point."""
    groups = timing_groups(cell)
    found = []
    for (output, pin, when), group in groups.items():
        if when:
            continue
        states = [other for (out, related, condition), other in groups.items()
                  if out == output and related == pin and condition]
        if not states:
            continue
        for kind in TABLES:
            greatest = np.max([values(state, kind) for state in states], axis=0)
            default = values(group, kind)
            for i, j in zip(*np.nonzero(np.abs(default - greatest) > 1e-6 * np.abs(greatest))):
                found.append((output, pin, kind, int(i), int(j)))
    return found


@pytest.mark.parametrize("corner", spice.CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_default_groups_are_the_slowest_state(name, corner):
    cell = liberty_cell(committed_liberty(corner), name)
    assert any(not when for _, _, when in timing_groups(cell))
    assert default_shortfalls(cell) == []


def test_default_table_scaled_by_08_is_caught():
    cell = liberty_cell(committed_liberty("slow_1p08V_125C"), "kawa_fa_1")
    group = timing_groups(cell)["S", "A", ""]
    table = group.get_groups("cell_rise")[0]
    table.set_array("values", np.array(table.get_array("values")) * 0.8)
    shortfalls = default_shortfalls(cell)
    assert len(shortfalls) == 7 * 9
    assert {item[:3] for item in shortfalls} == {("S", "A", "cell_rise")}


STATE_CELL = """library (kawa_case) {{
  cell (kawa_case_xor) {{
    pin (Y) {{
      direction : "output";
{groups}
    }}
  }}
}}
"""
GROUP = """      timing () {{
        related_pin : "A";{when}
        cell_rise (delay_2x2) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{table}"); }}
        cell_fall (delay_2x2) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{table}"); }}
        rise_transition (delay_2x2) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{table}"); }}
        fall_transition (delay_2x2) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{table}"); }}
      }}"""


def case_cell(*tables):
    """A cell whose A to Y arc has a when group for B low and one for B high and then the default."""
    whens = ('\n        when : "!B";', '\n        when : "B";', "")
    groups = [GROUP.format(when=when, table=table.replace(";", '", "')) for when, table in zip(whens, tables)]
    return parse_liberty(STATE_CELL.format(groups="\n".join(groups))).get_groups("cell")[0]


@pytest.mark.parametrize("low, high", [("1, 4; 3, 2", "2, 3; 1, 5"), ("2, 3; 1, 5", "1, 4; 3, 2")])
def test_unequal_states_in_both_orders(low, high):
    assert default_shortfalls(case_cell(low, high, "2, 4; 3, 5")) == []
    taken_from_one = default_shortfalls(case_cell(low, high, low))
    assert taken_from_one and {item[:2] for item in taken_from_one} == {("Y", "A")}
    assert default_shortfalls(case_cell(low, high, high))
