#!/usr/bin/env python3
"""One-page datasheet of a slice beside its nearest kit cell."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cell import Cell, CellError, Latch, lef_area, lef_size, load_cell, netlist_ports, parse_expression, read_source
from characterise import CharError, characterise, latch_bench, read_corners
from latch import CONSTRAINT_LOAD, GLITCH, PUSH_OUT, RESOLUTION, SearchError, Trial, search
from libread import LibertyError, read
from ngspice import Pool, RunError


class SheetError(Exception):
    pass


def kit_cell(liberty, name, netlist, stored=""):
    """A kit cell's pins and function from the kit's Liberty, for the same decks as ours. A latch needs the
    storage node of its netlist, which the Liberty does not name."""
    group = liberty.cell(name)
    latches = group.group.subgroups("latch")
    if latches:
        return kit_latch(liberty, group, latches, netlist, stored)
    inputs = [pin for pin, data in group.pins.items() if data.direction == "input"]
    outputs = {}
    for pin, data in group.pins.items():
        if data.direction != "output":
            continue
        if not data.function:
            raise SheetError(f"{liberty.path}: output {pin} of {name} has no function")
        text = data.function.replace("!", "~").replace("*", "&").replace("+", "|")
        _, tree = parse_expression(f"{pin}={text};", f"{liberty.path}: {name}")
        outputs[pin] = tree
    cell = Cell(name=name, inputs=inputs, outputs=outputs, area=group.area or 0.0)
    cell.ports = netlist_ports(netlist, name)
    return cell


def kit_latch(liberty, group, latches, netlist, stored):
    name = group.name
    if len(latches) != 1:
        raise SheetError(f"{liberty.path}: {name} has {len(latches)} latch groups")
    data, enable = latches[0].get("data_in"), latches[0].get("enable")
    if not data or not enable or not enable.isidentifier() or data not in group.pins or enable not in group.pins:
        raise SheetError(f"{liberty.path}: the latch of {name} needs a data_in and an enable that are its pins, "
                         f"not {data!r} and {enable!r}")
    if not stored:
        raise SheetError(f"{name} is a latch, so its storage node must be given")
    outputs = {pin: found.function for pin, found in group.pins.items() if found.direction == "output"}
    if len(outputs) != 1 or next(iter(outputs.values())) not in ("IQ", "IQN"):
        raise SheetError(f"{liberty.path}: {name} must have one output, IQ or IQN, not {outputs}")
    output, function = next(iter(outputs.items()))
    inverting = function == "IQN"
    _, tree = parse_expression(f"{output}={'~' if inverting else ''}{data};", f"{liberty.path}: {name}")
    cell = Cell(name=name, inputs=[data, enable], outputs={output: tree}, area=group.area or 0.0,
                latch=Latch(data, enable, "", inverting, stored))
    cell.ports = netlist_ports(netlist, name)
    return cell


def plain_or_all(arcs):
    """Per related pin, its arcs without when, or all of its arcs where each has one (a mux's data inputs)."""
    pins = {}
    for pin, when, arc in arcs:
        pins.setdefault(pin, []).append((when, arc))
    chosen = []
    for pin, found in pins.items():
        plain = [arc for when, arc in found if not when]
        chosen += [(pin, arc) for arc in plain or [arc for _, arc in found]]
    return chosen


def our_figures(library, name, entry):
    """Worst delays and slews, mean energy of a rise and a fall, at one grid entry of every table."""
    cell = library.cell(name)
    delays = {"rise": [], "fall": []}
    slews = {"rise": [], "fall": []}
    energies = []
    for pin in cell.pins.values():
        for related, timing in plain_or_all((timing.related_pin, timing.when, timing) for timing in pin.timing):
            for edge in delays:
                delays[edge].append((timing.tables[f"cell_{edge}"].entry(*entry), related))
                slews[edge].append(timing.tables[f"{edge}_transition"].entry(*entry))
        for _, power in plain_or_all((power.related_pin, power.when, power) for power in pin.internal_power):
            energies.append(power.rise_power.entry(*entry) + power.fall_power.entry(*entry))
    capacitance = [pin.capacitance for pin in cell.pins.values() if pin.direction == "input"]
    leakage = cell.group.number("cell_leakage_power")
    return summary(delays, slews, energies, capacitance, leakage)


def simulated_figures(result):
    delays = {"rise": [], "fall": []}
    slews = {"rise": [], "fall": []}
    energies = []
    for pin, arc in plain_or_all((arc.pin, arc.when, arc) for arc in result.arcs):
        for edge in delays:
            delays[edge].append((arc.tables[f"cell_{edge}"][0][0], pin))
            slews[edge].append(arc.tables[f"{edge}_transition"][0][0])
        energies.append(arc.tables["rise_power"][0][0] + arc.tables["fall_power"][0][0])
    capacitance = [(rise + fall) / 2 for rise, fall in result.capacitance.values()]
    return summary(delays, slews, energies, capacitance, result.mean_leakage)


def summary(delays, slews, energies, capacitance, leakage):
    if not all(delays.values()) or not energies or not capacitance or leakage is None:
        raise SheetError("a table, an energy, a capacitance or the leakage is missing")
    figures = {}
    for edge in ("fall", "rise"):
        worst, pin = max(delays[edge])
        figures[f"delay_{edge}"] = (worst * 1000, pin)
        figures[f"slew_{edge}"] = max(slews[edge]) * 1000
    figures["energy"] = sum(energies) / len(energies) * 1000
    figures["capacitance"] = max(capacitance) * 1000
    figures["leakage"] = leakage
    return figures


@dataclass(frozen=True)
class SpecRow:
    name: str
    side: str
    bound: float
    unit: str = ""
    about: str = ""
    samples: int = 0

    def phrase(self):
        if self.side == "max":
            return f"{self.name} at {self.bound:.2f}"
        return f"{self.name} at {self.bound:g} {self.unit} or more".replace("  ", " ")

    def text(self, value):
        return f"{value:.1f} {self.unit}" if self.unit else f"{value:.3f}"


def spec_rows(limits_path, names):
    """Each named row of the specification with its one bound, a max or a min."""
    try:
        with open(limits_path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{limits_path}: {error}") from error
    found = {}
    for name in names:
        row = rows.get(name) or {}
        sides = [side for side in ("max", "min") if isinstance(row.get(side), (int, float))]
        if len(sides) != 1:
            raise SheetError(f"{limits_path}: no row {name} with one max or one min")
        samples = row.get("samples", 0)
        if not isinstance(samples, int) or samples < 0:
            raise SheetError(f"{limits_path}: row {name} has samples = {samples!r}")
        found[name] = SpecRow(name, sides[0], float(row[sides[0]]), row.get("unit", ""), row.get("about", ""),
                              samples)
    return found


def read_values(values_path):
    """(row, where, value) of every line of signoff's values.csv."""
    try:
        with open(values_path, newline="", encoding="utf-8") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise SheetError(f"{values_path}: {error}") from error
    found = []
    for line in lines:
        try:
            value = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{values_path}: unreadable row {line}") from error
        if not math.isfinite(value) or not line.get("row") or not line.get("where"):
            raise SheetError(f"{values_path}: unreadable row {line}")
        found.append((line["row"], line["where"], value))
    return found


def bench_figures(values_path, corners, rows, at=""):
    """Each row's value at each corner, from signoff's values.csv; a run with --at names its setting after the
    corner."""
    found = {}
    for name, where, value in read_values(values_path):
        if (name, where) in found:
            raise SheetError(f"{values_path}: {name} at {where} is given twice")
        found[(name, where)] = value
    picked = {}
    for corner in corners:
        where = f"{corner.name} {at}" if at else corner.name
        for name in rows:
            if (name, where) not in found:
                raise SheetError(f"{values_path}: no {name} at {where}")
            picked[(name, corner.name)] = found[(name, where)]
    return picked


def sample_figures(values_path, row):
    """The samples of a mismatch row, as (corner, count, least, greatest) for each corner that they ran at.
    Each corner must hold as many samples as the row asks for, each once."""
    corners = {}
    for name, where, value in read_values(values_path):
        if name != row.name:
            continue
        parts = where.split(" ")
        if len(parts) != 3 or parts[1] != "sample" or not parts[2].isdigit():
            raise SheetError(f"{values_path}: {name} at {where} is not a sample")
        samples = corners.setdefault(parts[0], {})
        if int(parts[2]) in samples:
            raise SheetError(f"{values_path}: {name} at {where} is given twice")
        samples[int(parts[2])] = value
    if not corners:
        raise SheetError(f"{values_path}: no samples of {row.name}")
    found = []
    for corner, samples in corners.items():
        if len(samples) != row.samples:
            raise SheetError(f"{values_path}: {row.name} at {corner} holds {len(samples)} samples, "
                             f"the row asks for {row.samples}")
        found.append((corner, len(samples), min(samples.values()), max(samples.values())))
    return found


def state_arcs(library, name, entry):
    """Every arc with a when, as (pin, when, rise, fall) in ps at one grid entry."""
    cell = library.cell(name)
    return [(timing.related_pin, timing.when, timing.cell_rise.entry(*entry) * 1000,
             timing.cell_fall.entry(*entry) * 1000)
            for pin in cell.pins.values() for timing in pin.timing if timing.when]


def spreads(arcs):
    """Groups of state arcs to compare: the inputs that move the output in one state each (a mux's data
    inputs), and each input that has several states (its select). Each as (label, rise spread, fall spread)
    in ps, the slower over the faster."""
    pins = {}
    for pin, when, rise, fall in arcs:
        pins.setdefault(pin, []).append((pin, when, rise, fall))
    groups = [[found[0] for found in pins.values() if len(found) == 1]]
    groups += [found for found in pins.values() if len(found) > 1]
    result = []
    for group in groups:
        if len(group) < 2:
            continue
        label = " against ".join(f"{pin} ({when})" for pin, when, _, _ in group)
        spread = []
        for index in (2, 3):
            values = [arc[index] for arc in group]
            spread.append((max(values) - min(values), max(values) / min(values) - 1))
        result.append((label, *spread))
    return result


def nearest(points, value):
    """1-based position of the grid point nearest value, the first of two as near."""
    return min(range(len(points)), key=lambda index: abs(points[index] - value)) + 1


CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse")


def latch_summary(arcs, constraints, capacitance, leakage):
    """A latch's figures in ps, fJ, fF and pW. arcs maps data and enable to their delays, slews and energies
    (rise plus fall) at one point in ns and pJ, constraints maps setup_rise, setup_fall, hold_rise, hold_fall
    and pulse to ns, and capacitance maps data, enable and any complement to pF."""
    names = ["delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy"]
    if set(arcs) != {"data", "enable"} or any(set(arc) != set(names) for arc in arcs.values()) \
            or set(constraints) != set(CONSTRAINTS) or not {"data", "enable"} <= set(capacitance) \
            or leakage is None:
        raise SheetError("an arc, a constraint, a capacitance or the leakage is missing")
    figures = {f"{arc}_{name}": value * 1000 for arc, values in arcs.items() for name, value in values.items()
               if name.startswith("delay") or name == "energy"}
    for edge in ("rise", "fall"):
        figures[f"slew_{edge}"] = max(values[f"slew_{edge}"] for values in arcs.values()) * 1000
    figures.update({name: value * 1000 for name, value in constraints.items()})
    figures.update({f"capacitance_{role}": value * 1000 for role, value in capacitance.items()})
    figures["leakage"] = leakage
    return figures


def latch_group(cell):
    groups = cell.group.subgroups("latch")
    if len(groups) != 1 or not groups[0].get("data_in") or not groups[0].get("enable"):
        raise SheetError(f"{cell.group.path}: {cell.name} needs one latch group with data_in and enable")
    return groups[0].get("data_in"), groups[0].get("enable")


def table(group, kind):
    if kind not in group.tables:
        raise SheetError(f"{group.group.path}:{group.group.line}: no {kind} from {group.related_pin}")
    return group.tables[kind]


def one(found, what):
    if len(found) != 1:
        raise SheetError(f"{len(found)} {what}, not one")
    return found[0]


def our_latch_figures(library, name, entry, constraint):
    """Our latch's Liberty entries: both arcs at the grid entry, setup and hold at the constraint entry (data
    slew, enable slew) and the pulse width at its enable slew."""
    cell = library.cell(name)
    data, enable = latch_group(cell)
    output = one([pin for pin in cell.pins.values() if pin.direction == "output"], f"outputs of {name}")
    arcs = {}
    for role, pin in (("data", data), ("enable", enable)):
        timing = one([timing for timing in output.timing if timing.related_pin == pin], f"arcs from {pin}")
        power = one([power for power in output.internal_power if power.related_pin == pin], f"energies of {pin}")
        arcs[role] = {f"delay_{edge}": table(timing, f"cell_{edge}").entry(*entry) for edge in ("rise", "fall")}
        arcs[role].update({f"slew_{edge}": table(timing, f"{edge}_transition").entry(*entry)
                           for edge in ("rise", "fall")})
        arcs[role]["energy"] = table(power, "rise_power").entry(*entry) + table(power, "fall_power").entry(*entry)
    constraints = {}
    for kind in ("setup", "hold"):
        timing = one([timing for timing in cell.pin(data).timing if timing.timing_type == f"{kind}_falling"],
                     f"{kind}_falling tables of {data}")
        for edge in ("rise", "fall"):
            constraints[f"{kind}_{edge}"] = table(timing, f"{edge}_constraint").entry(*constraint)
    width = one([timing for timing in cell.pin(enable).timing if timing.timing_type == "min_pulse_width"],
                f"min_pulse_width tables of {enable}")
    constraints["pulse"] = table(width, "rise_constraint").entry(constraint[1])
    others = [pin for pin in cell.pins.values() if pin.direction == "input" and pin.name not in (data, enable)]
    if len(others) > 1:
        raise SheetError(f"{cell.group.path}: {name} has inputs {[pin.name for pin in others]} besides its latch's")
    capacitance = {"data": cell.pin(data).capacitance, "enable": cell.pin(enable).capacitance}
    capacitance.update({"complement": pin.capacitance for pin in others})
    return latch_summary(arcs, constraints, capacitance, cell.group.number("cell_leakage_power"))


def simulated_latch_figures(result):
    """The kit latch's figures from one grid point and one constraint point of characterise_latch."""
    latch = result.cell.latch
    arcs = {}
    for role, pin in (("data", latch.data), ("enable", latch.enable)):
        arc = one([arc for arc in result.arcs if arc.pin == pin], f"arcs from {pin}")
        arcs[role] = {name: arc.tables[kind][0][0] for name, kind in
                      (("delay_rise", "cell_rise"), ("delay_fall", "cell_fall"), ("slew_rise", "rise_transition"),
                       ("slew_fall", "fall_transition"))}
        arcs[role]["energy"] = arc.tables["rise_power"][0][0] + arc.tables["fall_power"][0][0]
    constraints = {f"{kind}_{edge}": result.constraints[f"{kind}_falling"][edge][0][0]
                   for kind in ("setup", "hold") for edge in ("rise", "fall")}
    constraints["pulse"] = result.pulse_width[0]
    capacitance = {role: sum(result.capacitance[pin]) / 2 for role, pin in
                   (("data", latch.data), ("enable", latch.enable), ("complement", latch.complement))
                   if pin in result.capacitance}
    return latch_summary(arcs, constraints, capacitance, result.mean_leakage)


def loaded_constraints(cells, corner, slew, load, pool):
    """Setup of either data edge and the pulse width (the longer of both levels written) of each latch with
    a load on its output, by the searches of char/latch.py, in ps."""
    trials = []
    for cell, netlist in cells:
        bench = latch_bench(cell, netlist, corner)
        trials += [Trial(bench, "setup", edge, slew, slew, 0.0, load) for edge in ("rise", "fall")]
        trials += [Trial(bench, "pulse", edge, slew, slew, 0.0, load) for edge in ("rise", "fall")]
    try:
        found = [value * 1000 for value in search(trials, pool)]
    except SearchError as error:
        raise SheetError(str(error)) from error
    return [{"setup_rise": found[index], "setup_fall": found[index + 1],
             "pulse": max(found[index + 2], found[index + 3])} for index in range(0, len(found), 4)]


def setup_row(library, name, row):
    """Setup of the data against the closing enable at one data slew over every enable slew, the larger of
    the two data edges, in ps."""
    cell = library.cell(name)
    data, _ = latch_group(cell)
    timing = one([timing for timing in cell.pin(data).timing if timing.timing_type == "setup_falling"],
                 f"setup_falling tables of {data}")
    rise, fall = table(timing, "rise_constraint"), table(timing, "fall_constraint")
    return [max(rise.entry(row, column), fall.entry(row, column)) * 1000
            for column in range(1, len(rise.index_2) + 1)]


def max_capacitance(library, name, output):
    value = library.cell(name).pin(output).group.number("max_capacitance")
    if value is None:
        raise SheetError(f"{library.cell(name).group.path}: output {output} of {name} has no max_capacitance")
    return value


def run_name():
    def git(*args):
        result = subprocess.run(["git", *args], capture_output=True, text=True)
        if result.returncode != 0:
            raise SheetError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def layout_picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), 360, 420)


def figure_text(value, unit):
    digits = 1 if unit in ("ps", "pW") else 2
    if isinstance(value, tuple):
        return f"{value[0]:.{digits}f} {unit} ({value[1]})"
    return f"{value:.{digits}f} {unit}"


def grid_point(libraries, name, entry):
    """Input slew and load of the grid entry, the same at every corner."""
    points = set()
    for library in libraries.values():
        table = next(timing.cell_rise for pin in library.cell(name).pins.values() for timing in pin.timing
                     if timing.cell_rise)
        points.add((table.index_1[entry[0] - 1], table.index_2[entry[1] - 1]))
    if len(points) != 1:
        raise SheetError(f"the Liberty files of {name} have different grids")
    return points.pop()


def design_lines(args, source, kit, corners, libraries):
    output = next(iter(source.outputs))
    width, height = lef_size(args.lef, args.cell)
    area = lef_area(args.lef, args.cell)
    typical = libraries[corners[0].name].cell(args.cell)
    latch = source.latch
    if latch:
        logic = (f"While {latch.enable} is high {output} follows `{source.outputs[output].liberty()}`, and while "
                 f"{latch.enable} is low it holds (its Liberty function is `{source.function(output)}`).")
        uses = {latch.data: f"data, written while {latch.enable} is high", latch.enable: "enable, high to write",
                latch.complement: f"complement of {latch.enable}"}
    else:
        logic = f"Its function is `{source.function(output)}` on {output}."
        uses = {}
    lines = [f"# {args.cell}", "",
             f"{args.cell} is the {args.about}. {logic} "
             f"It is {width:.2f} um wide and {height:.2f} um high ({area:.2f} um2), and {args.kit} "
             f"takes {kit.area:.2f} um2.", "",
             f"| Pin | Direction | Function | Capacitance at {corners[0].name} |",
             "|---|---|---|---|"]
    for name in source.inputs:
        use = f" {uses[name]} " if name in uses else " "
        lines.append(f"| {name} | input |{use}| {typical.pin(name).capacitance * 1000:.2f} fF |")
    lines.append(f"| {output} | output | `{source.function(output)}` | |")
    lines += ["| VDD, VSS | supply | | |", ""]

    limits = {corner.name: max_capacitance(libraries[corner.name], args.cell, output) for corner in corners}
    if len(set(limits.values())) == 1:
        lines.append(f"{output} may drive at most {limits[corners[0].name] * 1000:g} fF (its max_capacitance "
                     f"at every corner). {args.max_capacitance_reason}")
    else:
        stated = ", ".join(f"{value * 1000:g} fF at {name}" for name, value in limits.items())
        lines.append(f"{output} may drive at most {stated} (its max_capacitance). {args.max_capacitance_reason}")
    return lines


def gate_lines(args, source, kit, corners, libraries, point, entry, pool):
    output = next(iter(source.outputs))
    rows = {}
    for corner in corners:
        kit_result = characterise([(kit, Path(args.kit_netlist).resolve())], corner, pool, slews=(point[0],),
                                  loads=(point[1],), capacitance_point=(0, 0))[0]
        rows[corner.name] = (corner, our_figures(libraries[corner.name], args.cell, entry),
                             simulated_figures(kit_result))
    lines = ["", f"## Timing and energy at {point[0] * 1000:.1f} ps input slew and {point[1] * 1000:.1f} fF load", "",
             f"Delays and slews are the worst over the inputs, energy is the mean over the inputs of one "
             f"rising and one falling output, without the load's CV2 where the supply charges the load, and "
             f"leakage is the mean over the input states. Our figures are the Liberty entries ({entry[0]},{entry[1]}). "
             f"The kit cell's come from the same decks of char/characterise.py at the same point, on its netlist "
             f"from `signoff extract`, which has no wire resistance, while ours has.", ""]
    if args.note:
        lines += [args.note, ""]
    lines += ["| Corner | Figure | " + args.cell + " | " + args.kit + " |", "|---|---|---|---|"]
    for corner, ours, theirs in rows.values():
        label = f"{corner.name}"
        for key, text, unit in (("delay_fall", f"delay to {output} falling", "ps"),
                                ("delay_rise", f"delay to {output} rising", "ps"),
                                ("slew_fall", f"{output} fall slew", "ps"),
                                ("slew_rise", f"{output} rise slew", "ps"),
                                ("energy", "energy, rise and fall", "fJ"),
                                ("capacitance", "largest input capacitance", "fF"),
                                ("leakage", "leakage", "pW")):
            lines.append(f"| {label} | {text} | {figure_text(ours[key], unit)} | {figure_text(theirs[key], unit)} |")
            label = ""

    states = {corner.name: state_arcs(libraries[corner.name], args.cell, entry) for corner in corners}
    if any(states.values()):
        lines += ["", "## Delay by input state", "",
                  f"An arc that holds in one input state only carries that state as its `when`, and STA takes "
                  f"the arc without `when`, where there is one, as the slowest state. These are the Liberty "
                  f"entries ({entry[0]},{entry[1]}) of every arc with a `when`.", "",
                  f"| Corner | From | When | Delay to {output} rising | Delay to {output} falling |",
                  "|---|---|---|---|---|"]
        for corner in corners:
            label = corner.name
            for pin, when, rise, fall in states[corner.name]:
                lines.append(f"| {label} | {pin} | `{when}` | {rise:.1f} ps | {fall:.1f} ps |")
                label = ""
        lines += ["", "The spread is the slower state's delay less the faster one's, and in parentheses the "
                  "slower over the faster less one.", "",
                  f"| Corner | States compared | Spread of {output} rising | Spread of {output} falling |",
                  "|---|---|---|---|"]
        for corner in corners:
            label = corner.name
            for group, rise, fall in spreads(states[corner.name]):
                lines.append(f"| {label} | {group} | {rise[0]:.1f} ps ({rise[1]:.0%}) | "
                             f"{fall[0]:.1f} ps ({fall[1]:.0%}) |")
                label = ""
    return lines


def figure_rows(corners, rows, figures, columns):
    """Table rows of (key, label, unit) for each corner, one column for each set of figures; a key that a set
    lacks is shown as none."""
    lines = []
    for corner in corners:
        label = corner.name
        for key, text, unit in figures:
            cells = [figure_text(found[key], unit) if key in found else "none"
                     for found in (rows[corner.name][column] for column in range(columns))]
            lines.append(f"| {label} | {text} | " + " | ".join(cells) + " |")
            label = ""
    return lines


def latch_lines(args, source, kit, corners, libraries, point, entry, pool):
    latch = source.latch
    output = next(iter(source.outputs))
    kit_latch = kit.latch
    kit_output = next(iter(kit.outputs))
    typical = libraries[corners[0].name].cell(args.cell)
    setup_table = table(one([timing for timing in typical.pin(latch.data).timing
                             if timing.timing_type == "setup_falling"], f"setup_falling tables of {latch.data}"),
                        "rise_constraint")
    slews = setup_table.index_1
    constraint = (nearest(slews, point[0]), nearest(setup_table.index_2, point[0]))
    data_slew, enable_slew = slews[constraint[0] - 1], setup_table.index_2[constraint[1] - 1]
    if data_slew != enable_slew:
        raise SheetError(f"the constraint grid of {args.cell} has no point with equal slews near {point[0]} ns")
    ours = load_cell(Path(args.sources) / f"{args.cell}.toml", args.netlist, args.lef)
    netlists = [(ours, Path(args.netlist).resolve()), (kit, Path(args.kit_netlist).resolve())]

    rows = {}
    for corner in corners:
        kit_result = characterise([netlists[1]], corner, pool, slews=(point[0],), loads=(point[1],),
                                  capacitance_point=(0, 0), constraint_slews=(data_slew,))[0]
        loaded = loaded_constraints(netlists, corner, data_slew, point[1], pool)
        rows[corner.name] = (our_latch_figures(libraries[corner.name], args.cell, entry, constraint),
                             simulated_latch_figures(kit_result), *loaded)

    lines = ["", f"## Timing and energy at {point[0] * 1000:.1f} ps input slew and {point[1] * 1000:.1f} fF load", "",
             f"Our figures are the Liberty entries ({entry[0]},{entry[1]}) of the arc from {latch.data} while the "
             f"latch is open and of the arc from {latch.enable} rising, which opens it on new data. Energy is taken "
             f"from VDD over one rising and one falling output, less leakage and without the charge that the "
             f"inputs' own drivers give, and leakage is the mean over the stored states and input levels. The kit "
             f"cell's figures come from the same decks of char/latch.py and char/characterise.py at the same point, "
             f"on its netlist from `signoff extract`, which has no wire resistance, while ours has. They were run "
             f"with {kit_latch.enable} as the enable and no complement, and with {kit_output} as the output, which "
             f"{'inverts' if kit_latch.inverting else 'does not invert'}, so read {kit_latch.enable} for "
             f"{latch.enable} and {kit_output} for {output} in its column.", ""]
    if args.note:
        lines += [args.note, ""]
    lines += [f"| Corner | Figure | {args.cell} | {args.kit} |", "|---|---|---|---|"]
    arcs = [(f"{role}_delay_{edge}", f"{pin} to {output} {'rising' if edge == 'rise' else 'falling'}", "ps")
            for role, pin in (("data", latch.data), ("enable", latch.enable)) for edge in ("fall", "rise")]
    arcs += [("slew_fall", f"{output} fall slew", "ps"), ("slew_rise", f"{output} rise slew", "ps"),
             ("data_energy", f"energy from {latch.data}, rise and fall", "fJ"),
             ("enable_energy", f"energy from {latch.enable}, rise and fall", "fJ")]
    arcs += [(f"capacitance_{role}", f"{pin} capacitance", "fF") for role, pin in
             (("data", latch.data), ("enable", latch.enable), ("complement", latch.complement)) if pin]
    arcs += [("leakage", "leakage", "pW")]
    lines += figure_rows(corners, rows, arcs, 2)

    lines += ["", "## Setup, hold and pulse width", "",
              f"The setup is the least time from {latch.data} to {latch.enable} falling, both at 50%, at which the "
              f"latch still stores the new value with its {latch.data} to {output} delay pushed out by less than "
              f"{PUSH_OUT:.0%}. The hold is the least time after {latch.enable} falls at which {latch.data} may move "
              f"with the stored value kept and {output} moving less than {GLITCH:.0%} of the supply. The pulse width "
              f"is the shortest {latch.enable} pulse, 50% to 50%, that writes with its {latch.enable} to {output} "
              f"delay pushed out by less than {PUSH_OUT:.0%}, the longer of writing 1 and writing 0. Each is a "
              f"bisection of char/latch.py to {RESOLUTION * 1000:.1f} ps on the extracted netlist with "
              f"{CONSTRAINT_LOAD * 1000:g} fF on the output. Ours are the Liberty entries "
              f"({constraint[0]},{constraint[1]}), at {data_slew * 1000:.1f} ps on both {latch.data} and "
              f"{latch.enable}, the grid point nearest {point[0] * 1000:.1f} ps, and the kit cell's come from "
              f"the same searches on its netlist, so both follow one definition. The kit's own Liberty tables "
              f"come from its own characterisation and are not compared here.", "",
              f"| Corner | Figure | {args.cell} | {args.kit} |", "|---|---|---|---|"]
    constraints = [("setup_rise", f"setup, {latch.data} rising", "ps"),
                   ("setup_fall", f"setup, {latch.data} falling", "ps"),
                   ("hold_rise", f"hold, {latch.data} rising", "ps"),
                   ("hold_fall", f"hold, {latch.data} falling", "ps"),
                   ("pulse", f"{latch.enable} pulse width", "ps")]
    lines += figure_rows(corners, rows, constraints, 2)

    lines += ["", f"{output} also drives the feedback inverter, so a load on {output} slows the loop that must "
              f"hold the new value once {latch.enable} falls. The same searches with {point[1] * 1000:.1f} fF on "
              f"the output give the figures below. A setup_falling table has no load index, so our Liberty's "
              f"setup and pulse width hold only for an output as lightly loaded as the searches', and STA is "
              f"optimistic for a heavier load. The kit cell buffers its output from its storage loop, so its figures move "
              f"less.", "",
              f"| Corner | Figure at {point[1] * 1000:.1f} fF | {args.cell} | {args.kit} |", "|---|---|---|---|"]
    lines += figure_rows(corners, {name: found[2:] for name, found in rows.items()},
                         [constraints[0], constraints[1], constraints[4]], 2)

    lines += ["", f"## Setup against {latch.enable} slew", "",
              f"These are the setup entries of our Liberty at {data_slew * 1000:.1f} ps on {latch.data} (row "
              f"{constraint[0]}), over every {latch.enable} slew of the grid, the larger of the two {latch.data} "
              f"edges.", "",
              f"| Corner | " + " | ".join(f"{latch.enable} slew {slew * 1000:.1f} ps" for slew in setup_table.index_2)
              + " |", "|---|" + "---|" * len(setup_table.index_2)]
    for corner in corners:
        values = setup_row(libraries[corner.name], args.cell, constraint[0])
        lines.append(f"| {corner.name} | " + " | ".join(f"{value:.1f} ps" for value in values) + " |")
    if args.slew_note:
        lines += ["", args.slew_note]
    return lines


def bench_lines(args, corners):
    rows = spec_rows(args.limits, args.bench_rows)
    plain = [row for row in rows.values() if not row.samples]
    sampled = [row for row in rows.values() if row.samples]
    bench = bench_figures(args.bench_values, corners, [row.name for row in plain])
    large = None
    if args.large_values:
        large = bench_figures(args.large_values, corners, [row.name for row in plain], args.large_at)
    samples = {row.name: sample_figures(args.bench_values, row) for row in sampled}

    bounds = [row.phrase() + (f" in each of its {row.samples} samples" if row.samples else "") for row in rows.values()]
    lines = ["", f"## {args.bench_title}", "",
             f"{args.bench_about} The specification bounds " + " and ".join(bounds) + ".", ""]
    heading = ["Corner"] + [row.name for row in plain]
    if large:
        heading += [f"{row.name} at {args.large_load}" for row in plain]
    lines += ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for corner in corners:
        cells = [corner.name] + [row.text(bench[(row.name, corner.name)]) for row in plain]
        if large:
            cells += [row.text(large[(row.name, corner.name)]) for row in plain]
        lines.append("| " + " | ".join(cells) + " |")
    if sampled:
        lines += ["", "With mismatch, every sample must meet the bound.", "",
                  "| Row | Corner | Samples | Least | Greatest |", "|---|---|---|---|---|"]
        for row in sampled:
            for corner, count, least, greatest in samples[row.name]:
                lines.append(f"| {row.name} | {corner} | {count} | {row.text(least)} | {row.text(greatest)} |")
    return lines


def write_sheet(args):
    corners = read_corners(args.limits, args.corners)
    source = read_source(Path(args.sources) / f"{args.cell}.toml")
    entry = tuple(int(value) for value in args.entry.split(","))
    if args.large_values and not (args.large_load and args.large_at and args.large_command):
        raise SheetError("--large-values needs --large-load, --large-at and --large-command")
    if source.latch and not args.netlist:
        raise SheetError(f"{args.cell} is a latch, so its own netlist must be given for the searches")

    bench = bench_lines(args, corners)

    kit_library = read(args.kit_liberty)
    kit = kit_cell(kit_library, args.kit, args.kit_netlist, args.kit_stored)
    if bool(kit.latch) != bool(source.latch):
        raise SheetError(f"{args.cell} and {args.kit} must both be latches or both not")
    libraries = {corner.name: read(Path(args.libs) / f"urf_{corner.name}.lib") for corner in corners}
    point = grid_point(libraries, args.cell, entry)
    pool = Pool(args.jobs, args.work, label=f"datasheet {args.kit}")

    lines = design_lines(args, source, kit, corners, libraries)
    timing = latch_lines if source.latch else gate_lines
    lines += timing(args, source, kit, corners, libraries, point, entry, pool)
    lines += bench

    picture = Path(args.out).with_suffix(".png")
    layout_picture(args.gds, picture)
    commands = f"`{args.bench_command}`"
    if args.large_values:
        commands += f" and `{args.large_command}`"
    lines += ["", "## Layout", "", f"![{args.cell}]({picture.name})", "",
              f"This page is generated by char/datasheet.py, and its figures come from the run of `make datasheet` "
              f"on {run_name()}: our Liberty from char/characterise.py, the kit cell through the same decks, "
              f"and the bench from {commands}.", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"datasheet: wrote {args.out} and {picture}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--libs", default="build/lib")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--kit-liberty", required=True)
    parser.add_argument("--kit-netlist", required=True)
    parser.add_argument("--kit-stored", default="", help="the storage node of a kit latch's netlist")
    parser.add_argument("--netlist", default="", help="our extracted netlist, which a latch's searches need")
    parser.add_argument("--bench-values", required=True)
    parser.add_argument("--bench-command", required=True)
    parser.add_argument("--bench-rows", nargs="+", required=True, help="the specification's rows that the bench gives")
    parser.add_argument("--bench-about", required=True, help="what the bench does, a sentence or two")
    parser.add_argument("--bench-title", default="Beside the kit cell in a circuit")
    parser.add_argument("--large-values", help="the bench's values.csv at a larger load")
    parser.add_argument("--large-load", default="", help="that load, as the page names it")
    parser.add_argument("--large-at", default="", help="the setting that values.csv names after the corner")
    parser.add_argument("--large-command", default="")
    parser.add_argument("--max-capacitance-reason", required=True, help="why the output's max_capacitance is what it is")
    parser.add_argument("--note", default="", help="a paragraph on the timing tables")
    parser.add_argument("--slew-note", default="", help="a paragraph on how a latch's setup grows with the enable's slew")
    parser.add_argument("--entry", default="2,2")
    parser.add_argument("--about", required=True, help="what the slice is, after 'NAME is the'")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_sheet(args)
    except (SheetError, CellError, CharError, RunError, LibertyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
