"""The simulations of one cell at one corner: table runs, capacitance runs and leakage."""

import dataclasses
import shutil
import time
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError
from .spice import SpiceError

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns, input_net_transition
# pF, total_output_net_capacitance of a restoring output. The kit's index holds nothing between 1 and
# 23.4 fF, where kawa_fa_1's output transitions bend too much to interpolate, so 5 and 10 fF are added.
LOADS = (0.001, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MIN_LOAD = 0.001  # pF, min_capacitance of every output and the most that an index may start at
RAMP = 1 / (measure.SLEW_HIGH - measure.SLEW_LOW)  # a straight ramp's full length over its 20 to 80% time
CAPACITANCE_SLEW = 2  # index of the input slew at which pin capacitance is taken
LEAD = 0.05  # ns before the edge
RESISTANCE = 50.0  # kohm, the slowest output that the first window allows for
WIDENINGS = 3  # times a window is doubled for an output that has not settled
TAIL = 0.25  # of a capacitance window, at its end
SETTLED = 1e-3  # of an edge's input charge, the most that the tail of its window may still be moving
EDGES = ("rise", "fall")
STEPS = 100  # least time points an edge's window gets


class CharError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    pass_outputs: tuple = ()
    pass_inputs: tuple = ()
    max_capacitance: tuple = ()  # ((output, pF), ...) for pass outputs
    transient_limit: int = 0  # of each corner
    load_indices: tuple = ()  # ((output, (pF, ...)), ...) for outputs off the default index
    slew_index: tuple = ()  # ns, where the cell is off the default index

    def limit(self, output):
        return dict(self.max_capacitance).get(output)

    def slews(self):
        return self.slew_index or SLEWS

    def loads(self, output):
        return dict(self.load_indices).get(output, LOADS)


@dataclasses.dataclass(frozen=True)
class Point:
    slew: float  # ns
    loads: tuple  # ((output, pF), ...)
    window: float  # ns for each edge

    @classmethod
    def first(cls, slew, loads):
        """The point with the window that its largest load gets in the first run."""
        point = cls(slew, loads, 0.0)
        return dataclasses.replace(point, window=first_window(slew, point.largest))

    @property
    def largest(self):
        return max(load for _, load in self.loads)

    @property
    def ramp(self):
        return self.slew * RAMP

    def times(self):
        """Start of the edge and end of its run, in ns."""
        return LEAD, LEAD + self.window


def first_window(slew, load):
    return 0.1 + 2 * slew * RAMP + RESISTANCE * load


def deck(cell, corner, pin, state, points, title):
    """One deck that runs every point, each edge of pin from the operating point before it; the other
    inputs hold state. A falling edge that followed a rising one would start with the inner nodes of a
    stack where the rise left them. In the CI run of 7e13767 that made kawa_fa_1's falling edges read up
    to 2.2% fast against signoff."""
    vdd = corner.vdd
    lines = [spice.header(corner, title), f".include {cell.netlist.resolve()}",
             f"xcell {' '.join(cell.ports)} {cell.name}",
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0"]
    held = dict(state)
    for name in cell.inputs:
        if name == pin:
            lines.append(f"vin_{name} {name} 0 pwl(0 0 1 0)")
        else:
            lines.append(f"vin_{name} {name} 0 {vdd * held[name]:g}")
    for output in cell.outputs:
        lines.append(f"cload_{output} {output} 0 1f")
    vectors = " ".join([f"v({pin})"] + [f"v({output})" for output in cell.outputs]
                       + ["i(vvdd)"] + [f"i(vin_{name})" for name in cell.inputs])
    lines += [".control", "set wr_singlescale"]
    for index, point in enumerate(points):
        start, end = point.times()
        for edge in EDGES:
            before, after = (0, vdd) if edge == "rise" else (vdd, 0)
            wave = [(0, before), (start, before), (start + point.ramp, after), (end + 1, after)]
            lines.append(f"alter @vin_{pin.lower()}[pwl] = {spice.pwl((time * 1e-9, value) for time, value in wave)}")
            for output, load in point.loads:
                lines.append(f"alter cload_{output.lower()} = {load * 1e-12:.6e}")
            step = point.window / STEPS
            lines.append(f"tran {step * 1e-9:.6e} {(end + step) * 1e-9:.6e} 0 {step * 1e-9:.6e}")
            lines.append(f"wrdata p{index}_{edge}.txt {vectors}")
            lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def switching(cell, function, pin, state):
    """Outputs that pin switches with the other inputs at state, each with its sense."""
    held = dict(state)
    found = {}
    for output in cell.outputs:
        expression = function.outputs[output]
        low, high = expression.value({**held, pin: 0}), expression.value({**held, pin: 1})
        if low != high:
            found[output] = high
    return found


def columns(cell):
    return 2 + len(cell.outputs) + len(cell.inputs)


def measure_edge(cell, corner, pin, senses, point, edge, data):
    """Timing of every switching output and the charges of one edge, or None where an output has not
    settled by the end of the window."""
    vdd = corner.vdd
    instants = data[:, 0] * 1e9
    column = {name: index + 1 for index, name in enumerate([pin] + list(cell.outputs))}
    supply = len(cell.outputs) + 2
    sources = {name: supply + 1 + index for index, name in enumerate(cell.inputs)}
    start, stop = point.times()
    input_middle = start + point.ramp * measure.DELAY_LEVEL
    outputs = {}
    for output, positive in senses.items():
        rising = positive == (edge == "rise")
        values = data[:, column[output]]
        if not measure.settled(instants, values, vdd if rising else 0.0, vdd, stop):
            return None
        middle, transition = measure.edge(instants, values, vdd, rising, start, stop)
        outputs[output] = {"rising": rising, "delay": middle - input_middle, "transition": transition}
    current = -data[:, supply]
    drawn = measure.charge(instants, current, start, stop)
    leakage = (float(np.interp(start, instants, current)) + float(np.interp(stop, instants, current))) / 2 \
        * (stop - start)
    delivered = {name: measure.charge(instants, -data[:, index], start, stop) for name, index in sources.items()}
    return {
        "outputs": outputs,
        "supply_charge": (drawn - leakage) * 1e-9,  # C, beyond leakage
        "input_charge": {name: value * 1e-9 for name, value in delivered.items()},
    }


def load_grid(cell):
    """Each output's load index; the outputs of one cell share the index's length, so that one run
    loads them all at each point."""
    indices = {output: tuple(cell.loads(output)) for output in cell.outputs}
    lengths = {len(index) for index in indices.values()}
    if len(lengths) != 1:
        raise CharError(f"{cell.name}: its outputs' load indices differ in length")
    for output, index in indices.items():
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise CharError(f"{cell.name}: the load index of {output} does not rise")
        if not 0 < index[0] <= MIN_LOAD:
            raise CharError(f"{cell.name}: the load index of {output} starts at {index[0]:g} pF, not in (0, "
                            f"{MIN_LOAD:g}]")
        limit = cell.limit(output)
        if limit is not None and index[-1] < limit:
            raise CharError(f"{cell.name}: the load index of {output} ends at {index[-1]:g} pF, below its "
                            f"max_capacitance of {limit:g} pF")
    return indices


def slew_grid(cell):
    """The cell's slew index, which must rise and span the default index, whose ends are the kit's."""
    index = tuple(cell.slews())
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise CharError(f"{cell.name}: its slew index does not rise")
    if index[0] > SLEWS[0] or index[-1] < SLEWS[-1]:
        raise CharError(f"{cell.name}: its slew index runs from {index[0]:g} to {index[-1]:g} ns, not over "
                        f"{SLEWS[0]:g} to {SLEWS[-1]:g} ns")
    return index


def table_run(cell, function, corner, pin, state, folder, slews=None):
    """Every (slew, load) point of one pin and side state, both edges, in one ngspice process. At load
    point j each output takes the j-th point of its own index. A point whose output has not settled is
    run again with its window doubled."""
    senses = switching(cell, function, pin, state)
    if not senses:
        raise CharError(f"{cell.name}: {pin} switches no output with {state}")
    folder = Path(folder)
    indices = load_grid(cell)
    slews = slews or slew_grid(cell)
    points = {}
    for i, slew in enumerate(slews):
        for j in range(len(indices[cell.outputs[0]])):
            loads = tuple((output, indices[output][j]) for output in cell.outputs)
            points[i, j] = Point.first(slew, loads)
    results = {}
    runs, seconds = 0, 0.0
    for widening in range(WIDENINGS + 1):
        pending = [key for key in points if key not in results]
        if not pending:
            break
        title = f"{cell.name} {pin} with {' '.join(f'{name}={value}' for name, value in state) or 'no side input'}"
        text = deck(cell, corner, pin, state, [points[key] for key in pending], title)
        run_folder = folder / f"pass{widening}"
        if run_folder.exists():
            shutil.rmtree(run_folder)
        started = time.perf_counter()
        spice.run(run_folder, text)
        seconds += time.perf_counter() - started
        runs += len(pending) * len(EDGES)
        for index, key in enumerate(pending):
            point = points[key]
            edges = {}
            for edge in EDGES:
                path = run_folder / f"p{index}_{edge}.txt"
                data = spice.read_data(path, columns(cell))
                try:
                    edges[edge] = measure_edge(cell, corner, pin, senses, point, edge, data)
                except MeasureError as error:
                    raise CharError(f"{path}: {error}") from None
                path.unlink()
            if None in edges.values():
                points[key] = Point(point.slew, point.loads, point.window * 2)
            else:
                results[key] = {"slew": point.slew, "loads": dict(point.loads), "edges": edges}
    unsettled = [key for key in points if key not in results]
    if unsettled:
        i, j = unsettled[0]
        raise CharError(f"{cell.name} {pin} {state}: an output has not settled at slew {slews[i]} ns, load "
                        f"{points[i, j].largest:g} pF after {WIDENINGS} widenings")
    return {"pin": pin, "state": state, "senses": senses, "points": results, "transients": runs, "seconds": seconds}


def sides(state):
    return " ".join(f"{name}={value}" for name, value in state) or "no side input"


def input_charge(path, cell, pin, edge, point):
    """Charge that the source of pin delivers on one edge, and the part of the window's tail that lies
    above the current at its end, in C.

    The tail is taken above the end current because a floating node can draw a current that falls
    only as 1/t, whose whole tail keeps the same share of the charge however far the window is
    widened (kawa_fa_1's B at the slow corner does). A current that still decays like an RC keeps most
    of its tail above its end."""
    data = spice.read_data(path, columns(cell))
    sign = 1 if edge == "rise" else -1
    column = 2 + len(cell.outputs) + 1 + cell.inputs.index(pin)
    instants, current = data[:, 0] * 1e9, -sign * data[:, column]
    start, end = point.times()
    charge = measure.charge(instants, current, start, end)
    tail_start = end - TAIL * point.window
    final = float(np.interp(end, instants, current))
    moving = measure.charge(instants, current, tail_start, end) - final * (end - tail_start)
    return charge * 1e-9, moving * 1e-9


def capacitance_run(cell, function, corner, folder):
    """Charge over swing of every input in every side state, at one slew. A pass input is measured with
    every pass output at its max_capacitance, so that the state with the gate on carries the load. A pin
    whose tail moves by more than SETTLED of an edge's charge is run again with its window doubled."""
    slew = SLEWS[CAPACITANCE_SLEW]
    results, runs = {}, 0
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for state in function.states(others):
            def load(output, pin=pin):
                limit = cell.limit(output)
                if pin in cell.pass_inputs and output in cell.pass_outputs and limit is not None:
                    return limit
                return cell.loads(output)[0]
            loads = tuple((output, load(output)) for output in cell.outputs)
            tag = "_".join(f"{name}{value}" for name, value in state) or "alone"
            point = Point.first(slew, loads)

            for widening in range(WIDENINGS + 1):
                if widening:
                    point = Point(slew, loads, point.window * 2)
                run_folder = Path(folder) / f"{pin}_{tag}" / f"pass{widening}"
                if run_folder.exists():
                    shutil.rmtree(run_folder)
                text = deck(cell, corner, pin, state, [point], f"{cell.name} capacitance of {pin}")
                spice.run(run_folder, text)
                runs += len(EDGES)

                found, late = {}, {}
                for edge in EDGES:
                    path = run_folder / f"p0_{edge}.txt"
                    try:
                        charge, tail = input_charge(path, cell, pin, edge, point)
                    except (SpiceError, MeasureError) as error:
                        raise CharError(f"{run_folder}: {error}") from None
                    if not charge > 0:
                        raise CharError(f"{path}: the source of {pin} delivered {charge:.4g} C on the {edge}")
                    if abs(tail) > SETTLED * charge:
                        late[edge] = abs(tail) / charge
                    found[edge] = charge / corner.vdd  # F
                if not late:
                    break
            else:
                edge, share = next(iter(late.items()))
                raise CharError(f"{cell.name} {pin} with {sides(state)}: the tail of the {edge} still moves by "
                                f"{share:.3g} of its charge in a window of {point.window:g} ns after {WIDENINGS} "
                                f"widenings")
            results[pin, state] = found
    return results, runs


def leakage_run(cell, function, corner, folder):
    """Power that every source gives in each input state, from one operating point each."""
    vdd = corner.vdd
    states = list(function.states())
    lines = [spice.header(corner, f"{cell.name} leakage"), f".include {cell.netlist.resolve()}",
             f"xcell {' '.join(cell.ports)} {cell.name}", f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0"]
    lines += [f"vin_{name} {name} 0 0" for name in cell.inputs]
    lines += [".control"]
    for index, state in enumerate(states):
        for name, value in state:
            lines.append(f"alter vin_{name.lower()} dc = {vdd * value:g}")
        lines.append("op")
        currents = " ".join(f"$&i(vin_{name.lower()})" for name in cell.inputs)
        lines.append(f"echo leakage {index} $&i(vvdd) {currents}")
    lines += ["quit", ".endc", ".end", ""]
    log = spice.run(Path(folder), "\n".join(lines))
    found = spice.read_echo(log, "leakage", 1 + len(cell.inputs))
    if sorted(found) != list(range(len(states))):
        raise CharError(f"{cell.name}: the leakage run printed {len(found)} of {len(states)} states")
    results = {}
    for index, state in enumerate(states):
        supply, *inputs = found[index]
        power = -supply * vdd - sum(current * vdd * value for current, (_, value) in zip(inputs, state))
        results[state] = power  # W
    return results, len(states)
