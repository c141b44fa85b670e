#!/usr/bin/env python3
"""One-page datasheet of a slice beside its nearest kit cell."""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from cell import Cell, CellError, lef_area, lef_size, netlist_ports, parse_expression, read_source
from characterise import CharError, characterise, read_corners
from libread import LibertyError, read
from ngspice import Pool, RunError


class SheetError(Exception):
    pass


def kit_cell(liberty, name, netlist):
    """A kit cell's pins and function from the kit's Liberty, for the same decks as ours."""
    group = liberty.cell(name)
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


def spec_rows(limits_path, names):
    """The bound of each named row of the specification, as (max, about)."""
    try:
        with open(limits_path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{limits_path}: {error}") from error
    found = {}
    for name in names:
        row = rows.get(name)
        if row is None or not isinstance(row.get("max"), (int, float)):
            raise SheetError(f"{limits_path}: no row {name} with a max")
        found[name] = (float(row["max"]), row.get("about", ""))
    return found


def bench_figures(values_path, corners, rows, at=""):
    """Each row's value at each corner, from signoff's values.csv; a run with --at names its setting after the
    corner."""
    try:
        with open(values_path, newline="", encoding="utf-8") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise SheetError(f"{values_path}: {error}") from error
    found = {}
    for line in lines:
        try:
            found[(line["row"], line["where"])] = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{values_path}: unreadable row {line}") from error
    picked = {}
    for corner in corners:
        where = f"{corner.name} {at}" if at else corner.name
        for name in rows:
            if (name, where) not in found:
                raise SheetError(f"{values_path}: no {name} at {where}")
            picked[(name, corner.name)] = found[(name, where)]
    return picked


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


def write_sheet(args):
    corners = read_corners(args.limits, args.corners)
    source = read_source(Path(args.sources) / f"{args.cell}.toml")
    output = next(iter(source.outputs))
    width, height = lef_size(args.lef, args.cell)
    area = lef_area(args.lef, args.cell)
    entry = tuple(int(value) for value in args.entry.split(","))
    bounds = spec_rows(args.limits, args.bench_rows)
    if args.large_values and not (args.large_load and args.large_at and args.large_command):
        raise SheetError("--large-values needs --large-load, --large-at and --large-command")

    kit_library = read(args.kit_liberty)
    kit = kit_cell(kit_library, args.kit, args.kit_netlist)
    pool = Pool(args.jobs, args.work, label=f"datasheet {args.kit}")
    rows = {}
    libraries = {}
    point = None
    for corner in corners:
        library = libraries[corner.name] = read(Path(args.libs) / f"urf_{corner.name}.lib")
        arc_table = next(timing.cell_rise for pin in library.cell(args.cell).pins.values() for timing in pin.timing)
        slew, load = arc_table.index_1[entry[0] - 1], arc_table.index_2[entry[1] - 1]
        if point not in (None, (slew, load)):
            raise SheetError(f"the Liberty of {corner.name} has another grid")
        point = (slew, load)
        ours = our_figures(library, args.cell, entry)
        kit_result = characterise([(kit, Path(args.kit_netlist).resolve())], corner, pool, slews=(slew,),
                                  loads=(load,), capacitance_point=(0, 0))[0]
        rows[corner.name] = (corner, ours, simulated_figures(kit_result))
    bench = bench_figures(args.bench_values, corners, args.bench_rows)
    large = bench_figures(args.large_values, corners, args.bench_rows, args.large_at) if args.large_values else None
    limits = {corner.name: max_capacitance(libraries[corner.name], args.cell, output) for corner in corners}

    picture = Path(args.out).with_suffix(".png")
    layout_picture(args.gds, picture)

    function = source.function(output)
    lines = [f"# {args.cell}", "",
             f"{args.cell} is the {args.about}. Its function is `{function}` on {output}. "
             f"It is {width:.2f} um wide and {height:.2f} um high ({area:.2f} um2), and {args.kit} "
             f"takes {kit.area:.2f} um2.", "",
             f"| Pin | Direction | Function | Capacitance at {corners[0].name} |",
             "|---|---|---|---|"]
    typical = libraries[corners[0].name].cell(args.cell)
    for name in source.inputs:
        lines.append(f"| {name} | input | | {typical.pin(name).capacitance * 1000:.2f} fF |")
    lines.append(f"| {output} | output | `{function}` | |")
    lines += ["| VDD, VSS | supply | | |", ""]
    if len(set(limits.values())) == 1:
        lines.append(f"{output} may drive at most {limits[corners[0].name] * 1000:g} fF (its max_capacitance "
                     f"at every corner). {args.max_capacitance_reason}")
    else:
        stated = ", ".join(f"{value * 1000:g} fF at {name}" for name, value in limits.items())
        lines.append(f"{output} may drive at most {stated} (its max_capacitance). {args.max_capacitance_reason}")
    lines += ["", f"## Timing and energy at {point[0] * 1000:.1f} ps input slew and {point[1] * 1000:.1f} fF load", "",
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

    lines += ["", "## Beside the kit cell in a circuit", "",
              f"{args.bench_about} The specification bounds "
              + " and ".join(f"{name} at {bound:.2f}" for name, (bound, _) in bounds.items()) + ".", ""]
    heading = ["Corner"] + list(bounds)
    if large:
        heading += [f"{name} at {args.large_load}" for name in args.bench_rows]
    lines += ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for corner in corners:
        cells = [corner.name] + [f"{bench[(name, corner.name)]:.3f}" for name in args.bench_rows]
        if large:
            cells += [f"{large[(name, corner.name)]:.3f}" for name in args.bench_rows]
        lines.append("| " + " | ".join(cells) + " |")
    commands = f"`{args.bench_command}`"
    if large:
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
    parser.add_argument("--bench-values", required=True)
    parser.add_argument("--bench-command", required=True)
    parser.add_argument("--bench-rows", nargs="+", required=True, help="the specification's rows that the bench gives")
    parser.add_argument("--bench-about", required=True, help="what the bench does, a sentence or two")
    parser.add_argument("--large-values", help="the bench's values.csv at a larger load")
    parser.add_argument("--large-load", default="", help="that load, as the page names it")
    parser.add_argument("--large-at", default="", help="the setting that values.csv names after the corner")
    parser.add_argument("--large-command", default="")
    parser.add_argument("--max-capacitance-reason", required=True, help="why the output's max_capacitance is what it is")
    parser.add_argument("--note", default="", help="a paragraph on the timing tables")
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
