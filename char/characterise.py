#!/usr/bin/env python3
"""Liberty of our slices at the specification's corners, from their extracted netlists."""

import argparse
import os
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cell import CellError, load_cell
from latch import (CONSTRAINT_SLEWS, Bench, EnableRow, LatchPins, SearchError, Trial, leakage_states, search)
from liberty import library_text
from measure import SETTLED, ArcRow, Corner, Leakage
from ngspice import Pool, RunError

# Table grid of the kit's single-drive cells: input slew in ns, output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Pin capacitance is taken from the arc runs at this grid point. At the smallest load, because a data
# input of a transmission gate also charges the load that it passes to.
CAPACITANCE_POINT = (1, 0)

EDGES = ("rise", "fall")


class CharError(Exception):
    pass


@dataclass
class StateFigures:
    """The tables of one arc at one side state."""
    side: tuple
    sense: str
    tables: dict
    charge: tuple = (0.0, 0.0)


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    tables: dict
    when: str = ""
    sdf_cond: str = ""
    kind: str = "combinational"


@dataclass
class CellResult:
    cell: object
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    mean_leakage: float = 0.0
    # a latch's setup and hold tables (by timing type, then data edge) and its enable's pulse widths, in ns
    constraints: dict = field(default_factory=dict)
    pulse_width: list = field(default_factory=list)


def read_corners(limits_path, names):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{limits_path}: {error}") from error
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], str(entry["process"]), float(entry["vdd"]),
                                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{limits_path}: corner {entry.get('name', '?')} lacks {error}") from error
    missing = [name for name in names if name not in corners]
    if missing:
        raise CharError(f"{limits_path}: no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def side_states(cell, pin, output):
    """Every state of the other inputs in which the output follows the pin, with its sense."""
    others = [other for other in cell.inputs if other != pin]
    found = []
    for state in cell.states():
        if state[pin] != 0:
            continue
        low = cell.evaluate(output, state)
        high = cell.evaluate(output, {**state, pin: 1})
        if low != high:
            side = tuple((other, state[other]) for other in others)
            found.append((side, "positive_unate" if high > low else "negative_unate"))
    return found


def condition(side):
    return "&".join(pin if value else f"!{pin}" for pin, value in side)


def sdf_condition(side):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in side)


def slowest(states):
    """Per grid point and output edge, the figures of the side state with the largest delay."""
    if not states:
        raise CharError("an arc with no side state")
    rows, columns = len(states[0].tables["cell_rise"]), len(states[0].tables["cell_rise"][0])
    tables = {name: [[None] * columns for _ in range(rows)] for name in states[0].tables}
    for edge in EDGES:
        for i in range(rows):
            for j in range(columns):
                worst = max(states, key=lambda state: state.tables[f"cell_{edge}"][i][j])
                for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power"):
                    tables[name][i][j] = worst.tables[name][i][j]
    return tables


def conditions(states):
    """The side states of one arc as (literals, states): those of one sense that fill a cube of the
    other pins share the cube's condition, and any other state stands alone."""
    found = []
    for sense in dict.fromkeys(state.sense for state in states):
        group = [state for state in states if state.sense == sense]
        side = group[0].side
        fixed = tuple((pin, value) for index, (pin, value) in enumerate(side)
                      if all(state.side[index][1] == value for state in group))
        if len(group) == 2 ** (len(side) - len(fixed)):
            found.append((fixed, group))
        else:
            found += [(state.side, [state]) for state in group]
    return found


def arcs_of(pin, output, states):
    """One arc where the pin moves the output under one condition, with that condition as its when
    where it leaves another input free (the selected data input of a mux). Under several conditions,
    as on a mux select, the slowest over all of them comes first without when, then one arc for each."""
    groups = conditions(states)
    if len(groups) == 1:
        fixed, group = groups[0]
        free = len(fixed) < len(group[0].side)
        when = condition(fixed) if free and fixed else ""
        return [Arc(pin, output, group[0].sense, slowest(group), when, sdf_condition(fixed) if when else "")]
    senses = {state.sense for state in states}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    arcs = [Arc(pin, output, sense, slowest(states))]
    for fixed, group in groups:
        arcs.append(Arc(pin, output, group[0].sense, slowest(group), condition(fixed), sdf_condition(fixed)))
    return arcs


def supply_charges_load(energies, loads, vdd):
    """True where the supply's energy on a rising output grows with the load as the load's CV2 does. Through
    a transmission gate an input's own driver charges the load, and the supply gives next to nothing."""
    if len(loads) > 1:
        return (energies[-1] - energies[0]) / ((loads[-1] - loads[0]) * vdd * vdd) > 0.5
    return energies[0] > 0.5 * loads[0] * vdd * vdd


def state_tables(rows, vdd, loads):
    """Tables of one side state from its rows of runs (one row a slew), in ns and pJ. The load's CV2 is
    taken from a rising output's energy where the supply charges the load."""
    tables = {name: [] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                    "rise_power", "fall_power")}
    for job, values in rows:
        line = {name: [] for name in tables}
        for edge_name in ("first", "second"):
            input_rises = edge_name == "first"
            output_rises = input_rises == job.output_rises_with_input
            edge = "rise" if output_rises else "fall"
            energies = [values[f"energy_{edge_name}_{index}"] * 1e12 for index in range(len(loads))]
            charged = output_rises and supply_charges_load(energies, loads, vdd)
            for index, load in enumerate(loads):
                key = f"{edge_name}_{index}"
                if values[f"settled_{key}"] > SETTLED:
                    raise CharError(f"{job.what()}, load {load} pF: output not settled at the end of the "
                                    f"{edge_name} edge")
                delay, slew = values[f"delay_{key}"], values[f"slew_{key}"]
                if delay <= 0 or slew <= 0:
                    raise CharError(f"{job.what()}, load {load} pF: delay {delay} or slew {slew} not positive")
                line[f"cell_{edge}"].append(delay * 1e9)
                line[f"{edge}_transition"].append(slew * 1e9)
                line[f"{edge}_power"].append(energies[index] - (load * vdd * vdd if charged else 0.0))
        for name in tables:
            tables[name].append(line[name])
    return tables


def characterise(cells, corner, pool, slews=SLEWS, loads=LOADS, capacitance_point=CAPACITANCE_POINT,
                 constraint_slews=CONSTRAINT_SLEWS):
    latches = [(cell, netlist) for cell, netlist in cells if cell.latch]
    cells = [(cell, netlist) for cell, netlist in cells if not cell.latch]
    jobs, plan = [], []
    for cell, netlist in cells:
        for output in cell.outputs:
            for pin in cell.inputs:
                states = side_states(cell, pin, output)
                for side, sense in states:
                    rows = []
                    for slew in slews:
                        rows.append(len(jobs))
                        jobs.append(ArcRow(cell.name, str(netlist), tuple(cell.ports), corner, pin, output, side,
                                           sense == "positive_unate", slew, tuple(loads)))
                    plan.append((cell.name, output, pin, side, sense, rows))
        plan.append((cell.name, None, None, None, None, [len(jobs)]))
        jobs.append(Leakage(cell.name, str(netlist), tuple(cell.ports), corner, tuple(cell.inputs)))

    values = pool.map(jobs)

    results = []
    for cell, _ in cells:
        result = CellResult(cell)
        figures = {}
        for name, output, pin, side, sense, rows in plan:
            if name != cell.name:
                continue
            if output is None:
                job = jobs[rows[0]]
                leakage = [values[rows[0]][f"leakage_{index}"] * 1e12 for index in range(len(job.states()))]
                for state, value in zip(job.states(), leakage):
                    if value <= 0:
                        raise CharError(f"{job.what()}: leakage {value} pW in state {state}")
                    result.leakage.append((condition(tuple(zip(cell.inputs, state))), value))
                result.mean_leakage = sum(leakage) / len(leakage)
                continue
            measured = [(jobs[index], values[index]) for index in rows]
            tables = state_tables(measured, corner.vdd, loads)
            i, j = capacitance_point
            point = measured[i][1]
            charge = (point[f"charge_first_{j}"] / corner.vdd * 1e12, -point[f"charge_second_{j}"] / corner.vdd * 1e12)
            figures.setdefault((output, pin), []).append(StateFigures(side, sense, tables, charge))
        for (output, pin), states in figures.items():
            result.arcs += arcs_of(pin, output, states)
            rise = max(state.charge[0] for state in states)
            fall = max(state.charge[1] for state in states)
            if rise <= 0 or fall <= 0:
                raise CharError(f"{cell.name} at {corner.name}: pin {pin} capacitance {rise}, {fall} pF not positive")
            previous = result.capacitance.get(pin, (0.0, 0.0))
            result.capacitance[pin] = (max(previous[0], rise), max(previous[1], fall))
        missing = [pin for pin in cell.inputs if pin not in result.capacitance]
        if missing:
            raise CharError(f"{cell.name} at {corner.name}: no arc from {', '.join(missing)}")
        results.append(result)
    for cell, netlist in latches:
        results.append(characterise_latch(cell, netlist, corner, pool, slews, loads, capacitance_point,
                                          constraint_slews))
    return results


def latch_bench(cell, netlist, corner):
    latch = cell.latch
    pins = LatchPins(latch.data, latch.enable, latch.complement, next(iter(cell.outputs)), latch.inverting)
    return Bench(cell.name, str(netlist), tuple(cell.ports), corner, pins)


def characterise_latch(cell, netlist, corner, pool, slews, loads, capacitance_point, constraint_slews):
    """The data arc while open, the enable arc, setup and hold against the closing enable, the enable's
    pulse width and the leakage of every stored state."""
    latch = cell.latch
    output = next(iter(cell.outputs))
    bench = latch_bench(cell, netlist, corner)
    where = f"{cell.name} at {corner.name}"
    result = CellResult(cell)

    # data arc while open, enable arc, leakage
    open_side = ((latch.enable, 1),) + (((latch.complement, 0),) if latch.complement else ())
    data_rows = [ArcRow(cell.name, str(netlist), tuple(cell.ports), corner, latch.data, output, open_side,
                        not latch.inverting, slew, tuple(loads)) for slew in slews]
    enable_rows = [EnableRow(bench, slew, tuple(loads)) for slew in slews]
    leaks = leakage_states(bench, latch.stored.lower())
    values = pool.map(data_rows + enable_rows + leaks)
    data_values = values[:len(slews)]
    enable_values = values[len(slews):2 * len(slews)]
    leak_values = values[2 * len(slews):]

    sense = "positive_unate" if not latch.inverting else "negative_unate"
    data_tables = state_tables(list(zip(data_rows, data_values)), corner.vdd, loads)
    result.arcs.append(Arc(latch.data, output, sense, data_tables))
    enable_tables = state_tables(list(zip(enable_rows, enable_values)), corner.vdd, loads)
    result.arcs.append(Arc(latch.enable, output, "non_unate", enable_tables, kind="rising_edge"))

    i, j = capacitance_point
    point = data_values[i]
    result.capacitance[latch.data] = (point[f"charge_first_{j}"] / corner.vdd * 1e12,
                                      -point[f"charge_second_{j}"] / corner.vdd * 1e12)
    point = enable_values[i]
    result.capacitance[latch.enable] = (point[f"charge_first_{j}"] / corner.vdd * 1e12,
                                        -point[f"shut_{j}"] / corner.vdd * 1e12)
    if latch.complement:
        result.capacitance[latch.complement] = (point[f"shutback_{j}"] / corner.vdd * 1e12,
                                                -point[f"back_first_{j}"] / corner.vdd * 1e12)
    for pin, (rise, fall) in result.capacitance.items():
        if rise <= 0 or fall <= 0:
            raise CharError(f"{where}: pin {pin} capacitance {rise}, {fall} pF not positive")

    for job, value in zip(leaks, leak_values):
        if abs(value["stored"] - job.stored) > 0.1:
            raise CharError(f"{job.what()}: the operating point holds {value['stored']:.3f} of the supply")
        leakage = value["leakage"] * 1e12
        if leakage <= 0:
            raise CharError(f"{job.what()}: leakage {leakage} pW")
        result.leakage.append((job.when(), leakage))
    result.mean_leakage = sum(value for _, value in result.leakage) / len(result.leakage)

    # setup and hold against the closing enable, the enable's shortest pulse
    trials = [Trial(bench, kind, edge, data_slew, enable_slew, 0.0)
              for kind in ("setup", "hold") for edge in ("rise", "fall")
              for data_slew in constraint_slews for enable_slew in constraint_slews]
    trials += [Trial(bench, "pulse", edge, constraint_slews[0], enable_slew, 0.0)
               for edge in ("rise", "fall") for enable_slew in constraint_slews]
    try:
        found = dict(zip(trials, search(trials, pool)))
    except SearchError as error:
        raise CharError(str(error)) from error
    for kind in ("setup", "hold"):
        result.constraints[f"{kind}_falling"] = {
            edge: [[found[Trial(bench, kind, edge, data_slew, enable_slew, 0.0)] for enable_slew in constraint_slews]
                   for data_slew in constraint_slews]
            for edge in ("rise", "fall")}
    result.pulse_width = [max(found[Trial(bench, "pulse", edge, constraint_slews[0], enable_slew, 0.0)]
                              for edge in ("rise", "fall")) for enable_slew in constraint_slews]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--limits", required=True, help="the specification's limits, which hold the corners")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corners = read_corners(args.limits, args.corners)
        cells = []
        for name in args.cells:
            netlist = Path(args.netlists) / f"{name}.spice"
            cell = load_cell(Path(args.sources) / f"{name}.toml", netlist, Path(args.lef) / f"{name}.lef")
            cells.append((cell, netlist.resolve()))
        pool = Pool(args.jobs, args.work)
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for corner in corners:
            pool.label = f"char {corner.name}"
            results = characterise(cells, corner, pool)
            name = f"urf_{corner.name}"
            text = library_text(name, corner, results, SLEWS, LOADS, SLEWS[-1], CONSTRAINT_SLEWS)
            (Path(args.out) / f"{name}.lib").write_text(text)
            print(f"char: wrote {args.out}/{name}.lib", flush=True)
    except (CellError, CharError, RunError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    print(f"char: {len(args.cells)} cells at {len(corners)} corners took {time.monotonic() - started:.0f} s "
          f"on {args.jobs} workers", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
