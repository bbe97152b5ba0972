"""Liberty groups from the measured runs: timing and power by arc and side state, pins and leakage."""

import dataclasses
from pathlib import Path

from liberty.parser import parse_liberty

from .logic import condition


@dataclasses.dataclass
class Table:
    rise: list  # [slew][load], ns or pJ
    fall: list


@dataclasses.dataclass
class TimingGroup:
    pin: str
    sense: str
    when: str  # "" for the default group
    sdf_cond: str
    state: tuple  # () for the default group
    delay: Table
    transition: Table


@dataclasses.dataclass
class PowerGroup:
    pin: str
    when: str
    energy: Table


class LibraryError(Exception):
    pass


def read(path):
    """A Liberty file as liberty-parser's groups; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no Liberty {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # the parser raises its own several kinds
        raise LibraryError(f"{path}: can't read ({error})") from None


def text_value(value):
    return str(value).strip().strip('"')


def named(parent, kind, name, where):
    """The one group of a kind with the given name."""
    found = [group for group in parent.get_groups(kind) if text_value(group.args[0]) == name]
    if len(found) != 1:
        raise LibraryError(f"{where}: {len(found)} {kind} groups {name}")
    return found[0]


def number(group, key, where):
    value = group.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibraryError(f"{where}: no number {key}")
    return float(value)


def worst(tables):
    """The greatest value at each point over the tables; the slowest state sets each point."""
    if not tables:
        raise LibraryError("no table to take the worst of")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def mean(tables):
    if not tables:
        raise LibraryError("no table to average")
    return [[sum(table[i][j] for table in tables) / len(tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def grid(run, pick, shape):
    rows, columns = shape
    return [[pick(run["points"][i, j]) for j in range(columns)] for i in range(rows)]


def output_edge(positive, output_rising):
    """The input edge that moves the output the given way: the same for a positive arc."""
    return "rise" if positive == output_rising else "fall"


def arc_tables(run, output, shape):
    """Delay and transition tables of one output in one table run, by the output's direction."""
    positive = run["senses"][output]
    tables = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        edge = output_edge(positive, rising)
        tables[name] = (grid(run, lambda point: point["edges"][edge]["outputs"][output]["delay"], shape),
                        grid(run, lambda point: point["edges"][edge]["outputs"][output]["transition"], shape))
    return tables


def internal_energy(point, edge, vdd, pass_outputs):
    """Supply energy of one edge beyond leakage, less the load's CV2 of each output that rises while the
    supplies deliver more charge than the inputs do (a pass output's load is charged through an input)."""
    measured = point["edges"][edge]
    energy = measured["supply_charge"] * vdd
    inputs = sum(measured["input_charge"].values())
    supplies_drive = measured["supply_charge"] > inputs
    for output, timing in measured["outputs"].items():
        if timing["rising"] and (supplies_drive or output not in pass_outputs):
            energy -= point["loads"][output] * 1e-12 * vdd * vdd
    return energy * 1e12  # pJ


def energy_table(run, output, vdd, pass_outputs, shape):
    positive = run["senses"][output]
    tables = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        edge = output_edge(positive, rising)
        tables[name] = grid(run, lambda point: internal_energy(point, edge, vdd, pass_outputs), shape)
    return tables


def groups(function, cell, runs, vdd, shape):
    """Timing and power groups of every output, by related pin."""
    timing, power = {}, {}
    by_key = {(run["pin"], run["state"]): run for run in runs}
    for output in cell.outputs:
        timing[output], power[output] = [], []
        for pin in cell.inputs:
            arcs = [arc for arc in function.arcs() if arc.output == output and arc.pin == pin]
            if not arcs:
                continue
            missing = [arc.when for arc in arcs if (pin, arc.state) not in by_key]
            if missing:
                raise LibraryError(f"{cell.name}: no run of {pin} with {', '.join(missing)}")
            sense = function.senses(output, pin)
            measured = [(arc, arc_tables(by_key[pin, arc.state], output, shape)) for arc in arcs]
            energies = [energy_table(by_key[pin, arc.state], output, vdd, cell.pass_outputs, shape) for arc in arcs]
            if sense == "non_unate":
                for (arc, tables), energy in zip(measured, energies):
                    timing[output].append(TimingGroup(
                        pin, "positive_unate" if arc.positive else "negative_unate", arc.when,
                        sdf_condition(arc.state), arc.state,
                        Table(tables["rise"][0], tables["fall"][0]), Table(tables["rise"][1], tables["fall"][1])))
                    power[output].append(PowerGroup(pin, arc.when, Table(energy["rise"], energy["fall"])))
            timing[output].append(TimingGroup(
                pin, sense, "", "", (),
                Table(worst([tables["rise"][0] for _, tables in measured]),
                      worst([tables["fall"][0] for _, tables in measured])),
                Table(worst([tables["rise"][1] for _, tables in measured]),
                      worst([tables["fall"][1] for _, tables in measured]))))
            power[output].append(PowerGroup(pin, "", Table(mean([energy["rise"] for energy in energies]),
                                                           mean([energy["fall"] for energy in energies]))))
    return timing, power


def sdf_condition(state):
    return " && ".join(f"({name} == 1'b{value})" for name, value in state)


def capacitances(cell, measured):
    """Rise and fall capacitance of each input in pF: the greatest over side states, with the range."""
    pins = {}
    for pin in cell.inputs:
        found = {edge: [values[edge] * 1e12 for (name, _), values in measured.items() if name == pin]
                 for edge in ("rise", "fall")}
        if not found["rise"]:
            raise LibraryError(f"{cell.name}: no capacitance run of {pin}")
        pins[pin] = {
            "rise": max(found["rise"]), "fall": max(found["fall"]),
            "rise_range": (min(found["rise"]), max(found["rise"])),
            "fall_range": (min(found["fall"]), max(found["fall"])),
        }
        pins[pin]["capacitance"] = (pins[pin]["rise"] + pins[pin]["fall"]) / 2
    return pins


def leakage(measured):
    """Leakage of each input state in pW, with its when, and the mean."""
    states = [{"when": condition(state), "value": power * 1e12} for state, power in measured.items()]
    return states, sum(state["value"] for state in states) / len(states)
