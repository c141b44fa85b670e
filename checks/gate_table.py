#!/usr/bin/env python3
"""Tables of the gates: the case list's widths against the kit's cells, and the solver cost of every gate."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import tomllib


class TableError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {error}") from error


def site_width(template_path):
    try:
        with open(template_path, "rb") as handle:
            return float(tomllib.load(handle)["site"]["width"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{template_path}: no site width ({error})") from error


def sources(folder, names):
    """(name, expression) of each gate, from the slice sources that urfgen sources wrote."""
    out = []
    for name in names:
        path = os.path.join(folder, f"{name}.toml")
        try:
            with open(path, "rb") as handle:
                source = tomllib.load(handle)
            expression = source["expression"]
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            raise TableError(f"{path}: no slice source with an expression ({error})") from error
        if source.get("name") != name or not isinstance(expression, str):
            raise TableError(f"{path}: is not the source of {name}")
        out.append((name, expression))
    if not out:
        raise TableError("no gate named")
    return out


def also(entries):
    """NAME:BUILD:SCHEMATICS entries of slices added to the solve table."""
    out = []
    for entry in entries:
        fields = entry.split(":")
        if len(fields) != 3 or not all(fields):
            raise TableError(f"--also {entry}: expected NAME:BUILD:SCHEMATICS")
        out.append(tuple(fields))
    return out


def macro_widths(lef_path):
    """Width in um of every MACRO of a LEF file."""
    text = read_text(lef_path)
    widths = {}
    for macro in re.finditer(r"^\s*MACRO\s+(\S+?)\s*;?\s*$(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(2), re.M)
        if not size:
            raise TableError(f"{lef_path}: MACRO {macro.group(1)} has no SIZE")
        widths[macro.group(1)] = float(size.group(1))
    if not widths:
        raise TableError(f"{lef_path}: no MACRO")
    return widths


def sites(width_um, site):
    count = width_um / site
    if abs(count - round(count)) > 1e-6:
        raise TableError(f"width {width_um} um is not a whole number of {site} um sites")
    return round(count)


def devices(cdl_path):
    count = sum(1 for line in read_text(cdl_path).splitlines() if line[:1] in ("M", "m"))
    if count == 0:
        raise TableError(f"{cdl_path}: no device")
    return count


SOLVE = re.compile(
    r"^solve (?P<model>\S+): (?:sat with (?P<file>order_\d+\.smt2) \((?P<runs>\d+) runs?\), the best of"
    r" (?P<listed>\d+) models \((?P<tied>\d+) at its width\)"
    r"|(?P<undecided>limit|unknown) at (?P<at>order_\d+\.smt2) \((?P<at_runs>\d+) runs?\) of (?P<at_listed>\d+) models"
    r"|(?P<unsat>unsat) in all (?P<unsat_listed>\d+) models of (?P<counts>\d+(?:, \d+)*(?: and \d+)?) runs?)"
    r"(?: after (?P<skipped>\d+) unsat models? of fewer runs)?(?:, (?P<refused>\d+) orders? refused before the solver)?"
    r", work used (?P<used>\d+\.\d+) \(width (?P<width>\d+\.\d+), later (?P<later>\d+\.\d+)\), (?P<seconds>[0-9.]+) s$"
)


def solve_line(path):
    """The fields of the one line that solve.py printed for a model folder."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise TableError(f"{path}: expected one solve line, found {len(lines)}")
    match = SOLVE.match(lines[0])
    if not match or (match["unsat"] and match["skipped"]):
        raise TableError(f"{path}: cannot read '{lines[0]}'")
    # each figure is rounded to 1e-6 on its own
    if abs(float(match["width"]) + float(match["later"]) - float(match["used"])) > 2.5e-6:
        raise TableError(f"{path}: the work of the two phases does not add up to the work used in '{lines[0]}'")
    fields = match.groupdict()
    fields["status"] = "sat" if fields["file"] else fields["undecided"] or fields["unsat"]
    fields["listed"] = fields["listed"] or fields["at_listed"] or fields["unsat_listed"]
    fields["runs"] = fields["runs"] or fields["at_runs"] or fields["counts"]
    fields["refused"] = int(fields["refused"] or 0)
    return fields


def answer_objectives(path, solved):
    """Objective values of the answer that the solve line reports, in objective order; none unless sat."""
    if solved["status"] != "sat":
        return []
    model, values = None, {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if fields[:1] == ["model"] and len(fields) == 2:
            model = fields[1]
        elif fields[:1] == ["objective"]:
            objective = re.fullmatch(r"objective (\d+) (-?\d+)", line.strip())
            if not objective:
                raise TableError(f"{path}: cannot read '{line}'")
            values[int(objective[1])] = int(objective[2])
    if model != solved["file"]:
        raise TableError(f"{path}: answers {model}, while the solve line names {solved['file']}")
    if not values or sorted(values) != list(range(len(values))):
        raise TableError(f"{path}: objectives {sorted(values)} are not 0 to n - 1")
    return [values[index] for index in range(len(values))]


def constraints(model_path):
    count = read_text(model_path).count("(assert ")
    if count == 0:
        raise TableError(f"{model_path}: no constraint")
    return count


def built_sites(built, name, site):
    """Sites of a built gate, or None where the solver proved every order unsat."""
    lef = os.path.join(built, "lef", f"{name}.lef")
    if os.path.exists(lef):
        widths = macro_widths(lef)
        if name not in widths:
            raise TableError(f"{lef}: no MACRO {name}")
        return sites(widths[name], site)
    solved = solve_line(os.path.join(built, "model", f"{name}.solve"))
    if solved["status"] != "unsat":
        raise TableError(f"{name}: no LEF, and its solve line says {solved['status']}, not unsat")
    return None


def solve_width(built, name, solved, site):
    """Width column of the solve table: the drawn sites, or why there is no layout."""
    lef = os.path.join(built, "lef", f"{name}.lef")
    if solved["status"] == "sat":
        return f"{built_sites(built, name, site)} sites" if os.path.exists(lef) else "not drawn"
    if os.path.exists(lef):
        raise TableError(f"{lef}: a layout, while the solve line of {name} says {solved['status']}")
    if solved["status"] == "unsat":
        return "refused" if solved["listed"] == "0" else "unsat"
    return f"{solved['status']} at {solved['at'][:-5]}"


def kit_mapping(verilog, top, liberty, runner="yosys"):
    """Cell counts of the gate's Verilog mapped by Yosys (abc) onto the kit's Liberty."""
    with tempfile.TemporaryDirectory() as folder:
        report = os.path.join(folder, "stat.json")
        script = (
            f"read_verilog {verilog}; synth -top {top} -flatten; abc -liberty {liberty}; opt_clean; "
            f"tee -q -o {report} stat -json -liberty {liberty}"
        )
        try:
            result = subprocess.run([runner, "-q", "-p", script], capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise TableError(f"{top}: Yosys did not run ({error})") from error
        if result.returncode != 0:
            raise TableError(f"{top}: Yosys exited {result.returncode}: {result.stderr.strip()[-300:]}")
        return stat_cells(read_text(report), top)


def stat_cells(text, top):
    try:
        modules = json.loads(text)["modules"]
        by_type = next(v for k, v in modules.items() if k.lstrip("\\") == top)["num_cells_by_type"]
        counts = {str(cell).lstrip("\\"): int(count) for cell, count in by_type.items()}
    except (json.JSONDecodeError, KeyError, StopIteration, TypeError, ValueError, AttributeError) as error:
        raise TableError(f"{top}: cannot read Yosys's stat report ({error})") from error
    if not counts:
        raise TableError(f"{top}: Yosys mapped it to no cell")
    return counts


def kit_sites(counts, kit_widths, site):
    total = 0
    for cell, count in counts.items():
        if cell not in kit_widths:
            raise TableError(f"Yosys used {cell}, which is not in the kit's LEF")
        total += count * sites(kit_widths[cell], site)
    return total


def by_devices(rows):
    return sorted(rows, key=lambda row: (row["devices"], row["name"]))


def width_rows(arguments, site):
    kit_widths = macro_widths(arguments.kit_lef)
    rows = []
    for name, expression in sources(arguments.sources, arguments.gates):
        counts = kit_mapping(os.path.join(arguments.schematics, f"{name}.v"), name, arguments.liberty, arguments.yosys)
        rows.append({
            "name": name,
            "expression": expression,
            "devices": devices(os.path.join(arguments.schematics, f"{name}.cdl")),
            "sites": built_sites(arguments.built, name, site),
            "kit": counts,
            "kit_sites": kit_sites(counts, kit_widths, site),
        })
    return by_devices(rows)


def yosys_version(runner):
    try:
        result = subprocess.run([runner, "-V"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"Yosys did not run ({error})") from error
    words = result.stdout.split()
    if result.returncode != 0 or len(words) < 2:
        raise TableError(f"Yosys -V gave '{result.stdout.strip()}'")
    return f"{words[0]} {words[1]}"


def width_table(rows, liberty, version):
    lines = [
        "# Widths of the case-list gates",
        "",
        "<!-- Written by checks/gate_table.py widths (make gate-widths); do not edit. -->",
        "",
        "| Gate | Expression | Devices | Our width | Kit cells | Kit width |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        ours = "no layout" if row["sites"] is None else f"{row['sites']} sites"
        kit = " + ".join(f"{count} x {cell}" if count > 1 else cell for cell, count in sorted(row["kit"].items()))
        expression = row["expression"].replace("|", "\\|")
        lines.append(f"| {row['name']} | `{expression}` | {row['devices']} | {ours} | {kit} | {row['kit_sites']} sites |")
    lines += [
        "",
        f"Our width is that of the gate as `make gates` draws it. Kit cells are those that {version} maps the "
        f"gate's Verilog to with abc on {os.path.basename(liberty)}.",
    ]
    return "\n".join(lines) + "\n"


def solve_rows(arguments, site):
    rows = []
    named = [(name, arguments.built, arguments.schematics) for name, _ in sources(arguments.sources, arguments.gates)]
    named += also(arguments.also)
    for name, folder, schematics in named:
        solved = solve_line(os.path.join(folder, "model", f"{name}.solve"))
        # a case whose every order was refused has no model
        model = None if solved["listed"] == "0" else os.path.join(folder, "model", name, solved["file"] or "order_0.smt2")
        rows.append({
            "name": name,
            "devices": devices(os.path.join(schematics, f"{name}.cdl")),
            "constraints": constraints(model) if model else 0,
            "order": f"{solved['file'][:-5] if solved['file'] else 'none'} of {solved['listed']}",
            "runs": solved["runs"] or "",
            "refused": solved["refused"],
            "tied": int(solved["tied"]) if solved["tied"] else None,
            "used": float(solved["used"]),
            "width_work": float(solved["width"]),
            "later_work": float(solved["later"]),
            "seconds": float(solved["seconds"]),
            "objectives": answer_objectives(os.path.join(folder, "model", f"{name}.answer"), solved),
            "width": solve_width(folder, name, solved, site),
        })
    return by_devices(rows)


def solve_table(rows, limit):
    lines = ["| Cell | Devices | Constraints | Order taken | Runs | Refused | Orders at its width | Objectives | Jumpers "
             "| Width work | Later work | Work | Time | Width |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        tied = "" if row["tied"] is None else str(row["tied"])
        objectives = ", ".join(map(str, row["objectives"]))
        # the second objective is the count of Metal2 jumpers
        jumpers = str(row["objectives"][1]) if len(row["objectives"]) > 1 else ""
        lines.append(
            f"| {row['name']} | {row['devices']} | {row['constraints']} | {row['order']} | {row['runs']} | {row['refused']} "
            f"| {tied} | {objectives} "
            f"| {jumpers} | {row['width_work']:.3f} | {row['later_work']:.3f} | {row['used']:.3f} | {row['seconds']:.2f} s | {row['width']} |"
        )
    largest = max(rows, key=lambda row: (row["used"], row["name"]))
    lines += ["", f"The largest work is {largest['used']:.3f} units, by {largest['name']}, against the limit of "
              f"{limit:g} units."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["widths", "solve"])
    parser.add_argument("--gates", nargs="+", required=True, help="names of the gates, in case-list order")
    parser.add_argument("--sources", required=True, help="folder of the gates' slice sources")
    parser.add_argument("--built", required=True, help="build folder of the gates (lef/, model/)")
    parser.add_argument("--schematics", required=True, help="folder of the gates' CDL and Verilog")
    parser.add_argument("--template", required=True)
    parser.add_argument("--kit-lef")
    parser.add_argument("--liberty")
    parser.add_argument("--yosys", default="yosys")
    parser.add_argument("--also", action="append", default=[], help="NAME:BUILD:SCHEMATICS of a slice for the solve table")
    parser.add_argument("--limit", type=float, help="the solver's work limit, for the solve table")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        site = site_width(arguments.template)
        if arguments.table == "widths":
            if not arguments.kit_lef or not arguments.liberty:
                raise TableError("widths needs --kit-lef and --liberty")
            text = width_table(width_rows(arguments, site), arguments.liberty, yosys_version(arguments.yosys))
        else:
            if arguments.limit is None:
                raise TableError("solve needs --limit")
            text = solve_table(solve_rows(arguments, site), arguments.limit)
    except TableError as error:
        print(f"gate_table: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"gate_table: {arguments.table} table written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
