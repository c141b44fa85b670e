#!/usr/bin/env python3
"""One-page datasheet of a slice beside its nearest kit cell."""

import argparse
import csv
import os
import subprocess
import sys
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


def our_figures(library, name, entry):
    """Worst delays and slews, mean energy of a rise and a fall, at one grid entry of every table."""
    cell = library.cell(name)
    delays = {"rise": [], "fall": []}
    slews = {"rise": [], "fall": []}
    energies = []
    for pin in cell.pins.values():
        for timing in pin.timing:
            if timing.when:
                continue
            for edge in delays:
                delays[edge].append((timing.tables[f"cell_{edge}"].entry(*entry), timing.related_pin))
                slews[edge].append(timing.tables[f"{edge}_transition"].entry(*entry))
        for power in pin.internal_power:
            if not power.when:
                energies.append(power.rise_power.entry(*entry) + power.fall_power.entry(*entry))
    capacitance = [pin.capacitance for pin in cell.pins.values() if pin.direction == "input"]
    leakage = cell.group.number("cell_leakage_power")
    return summary(delays, slews, energies, capacitance, leakage)


def simulated_figures(result):
    delays = {"rise": [], "fall": []}
    slews = {"rise": [], "fall": []}
    energies = []
    for arc in result.arcs:
        if arc.when:
            continue
        for edge in delays:
            delays[edge].append((arc.tables[f"cell_{edge}"][0][0], arc.pin))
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


def bench_figures(values_path, corners):
    try:
        with open(values_path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SheetError(f"{values_path}: {error}") from error
    found = {}
    for row in rows:
        try:
            found[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{values_path}: unreadable row {row}") from error
    for corner in corners:
        for name in ("nand4_delay", "nand4_energy"):
            if (name, corner.name) not in found:
                raise SheetError(f"{values_path}: no {name} at {corner.name}")
    return found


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


def write_sheet(args):
    corners = read_corners(args.limits, args.corners)
    source = read_source(Path(args.sources) / f"{args.cell}.toml")
    output = next(iter(source.outputs))
    width, height = lef_size(args.lef, args.cell)
    area = lef_area(args.lef, args.cell)
    entry = tuple(int(value) for value in args.entry.split(","))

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
    bench = bench_figures(args.bench_values, corners)

    picture = Path(args.out).with_suffix(".png")
    layout_picture(args.gds, picture)

    lines = [f"# {args.cell}", "",
             f"{args.cell} is the {args.about}. Its function is `{source.function(output)}` on {output}. "
             f"It is {width:.2f} um wide and {height:.2f} um high ({area:.2f} um2), and {args.kit} "
             f"takes {kit.area:.2f} um2.", "",
             f"| Pin | Direction | Function | Capacitance at {corners[0].name} |",
             "|---|---|---|---|"]
    typical = libraries[corners[0].name].cell(args.cell)
    for name in source.inputs:
        lines.append(f"| {name} | input | | {typical.pin(name).capacitance * 1000:.2f} fF |")
    lines.append(f"| {output} | output | `{source.function(output)}` | |")
    lines += ["| VDD, VSS | supply | | |", "",
              f"## Timing and energy at {point[0] * 1000:.1f} ps input slew and {point[1] * 1000:.1f} fF load", "",
              f"Delays and slews are the worst over the four inputs, energy is the mean over the inputs of one "
              f"rising and one falling output, without the load's CV2, and leakage is the mean over the input "
              f"states. Our figures are the Liberty entries ({entry[0]},{entry[1]}). The kit cell's come from "
              f"the same decks of char/characterise.py at the same point, on its netlist from `signoff extract`, "
              f"which has no wire resistance, while ours has.", ""]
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
            mine, kits = ours[key], theirs[key]
            digits = 1 if unit in ("ps", "pW") else 2
            if isinstance(mine, tuple):
                mine_text = f"{mine[0]:.{digits}f} {unit} ({mine[1]})"
                kit_text = f"{kits[0]:.{digits}f} {unit} ({kits[1]})"
            else:
                mine_text, kit_text = f"{mine:.{digits}f} {unit}", f"{kits:.{digits}f} {unit}"
            lines.append(f"| {label} | {text} | {mine_text} | {kit_text} |")
            label = ""
    lines += ["", "## Beside the kit cell in a circuit", "",
              "Bench cmp_nand4 drives both cells from an sg13g2_inv_1 into four sg13g2_inv_1 inputs, over every "
              "input and both edges. The specification bounds both ratios at 1.10.", "",
              "| Corner | Worst delay, ours over the kit's | Energy per transition, ours over the kit's |",
              "|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {bench[('nand4_delay', corner.name)]:.3f} | "
                     f"{bench[('nand4_energy', corner.name)]:.3f} |")
    lines += ["", "## Layout", "", f"![{args.cell}]({picture.name})", "",
              f"This page is generated by char/datasheet.py, and its figures come from the run of `make datasheet` "
              f"on {run_name()}: our Liberty from char/characterise.py, the kit cell through the same decks, "
              f"and the bench from `{args.bench_command}`.", ""]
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
