#!/usr/bin/env python3
"""Slice sources, LVS schematics and Verilog models of the width sweep of make gates."""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
MODULE = re.compile(r"^(\s*module\s+)([A-Za-z_][A-Za-z0-9_$]*)", re.M)
FIELDS = "NAME BASE NMOS_UM PMOS_UM MAX_SITES"


class SweepError(Exception):
    pass


@dataclass
class Case:
    name: str
    base: str
    nmos: str
    pmos: str
    max_sites: int
    line: int


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: {error}") from error


def content_lines(text):
    """(line number, fields) of each line that is not blank or a comment."""
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if fields:
            yield number, fields


def width(text, what, where):
    """A width in um, written out in plain decimals."""
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise SweepError(f"{where}: {what} `{text}` is not a number") from None
    if not value.is_finite():
        raise SweepError(f"{where}: {what} `{text}` is not a number")
    if value <= 0:
        raise SweepError(f"{where}: {what} `{text}` is not positive")
    return format(value.normalize(), "f")


def read_sweep(path):
    cases = []
    seen = {}
    for number, fields in content_lines(read_text(path)):
        where = f"{path} line {number}"
        if len(fields) != 5:
            raise SweepError(f"{where}: expected {FIELDS}, found {len(fields)} fields")
        name, base, nmos, pmos, sites = fields
        if not NAME.fullmatch(name):
            raise SweepError(f"{where}: `{name}` is not a cell name")
        # netlists compare names without case
        if name.lower() in seen:
            raise SweepError(f"{where}: case {name} is given twice, first on line {seen[name.lower()]}")
        seen[name.lower()] = number
        if not re.fullmatch(r"[0-9]+", sites) or int(sites) < 1:
            raise SweepError(f"{where}: MAX_SITES `{sites}` is not a whole number of at least 1")
        cases.append(Case(name, base, width(nmos, "NMOS_UM", where), width(pmos, "PMOS_UM", where), int(sites), number))
    if not cases:
        raise SweepError(f"{path}: names no case")
    return cases


def read_gates(path):
    """Expression of each gate of the case list."""
    gates = {}
    for number, fields in content_lines(read_text(path)):
        if len(fields) != 5:
            raise SweepError(f"{path} line {number}: expected 5 fields, found {len(fields)}")
        gates[fields[0]] = fields[1]
    return gates


def is_schematic(base):
    return base.lower().endswith(".cdl")


def verilog_of(schematic):
    """The model beside a schematic, or in verilog/ beside the schematic's folder (cdl/X.cdl, verilog/X.v)."""
    stem = os.path.splitext(os.path.basename(schematic))[0]
    folder = os.path.dirname(schematic)
    candidates = [os.path.normpath(os.path.join(folder, f"{stem}.v")),
                  os.path.normpath(os.path.join(folder, os.pardir, "verilog", f"{stem}.v"))]
    found = [path for path in candidates if os.path.isfile(path)]
    if not found:
        raise SweepError(f"{schematic}: no Verilog model, neither {candidates[0]} nor {candidates[1]}")
    if len(found) > 1:
        raise SweepError(f"{schematic}: two Verilog models, {found[0]} and {found[1]}")
    return found[0]


def base_files(case, gates, gate_folder, sweep_path):
    """CDL, Verilog and expression (None for a schematic) of a case's base."""
    where = f"{sweep_path} line {case.line}"
    if is_schematic(case.base):
        if not os.path.isfile(case.base):
            raise SweepError(f"{where}: schematic {case.base} not found")
        return case.base, verilog_of(case.base), None
    if case.base not in gates:
        raise SweepError(f"{where}: `{case.base}` is neither a gate of the case list nor a .cdl schematic")
    files = [os.path.join(gate_folder, f"{case.base}{suffix}") for suffix in (".cdl", ".v")]
    for path in files:
        if not os.path.isfile(path):
            raise SweepError(f"{where}: {path} not found")
    return files[0], files[1], gates[case.base]


def logical_lines(text):
    """(first line number, text) with `+` continuations joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and out and not out[-1][1].lstrip().startswith("*"):
            out[-1] = (out[-1][0], f"{out[-1][1]} {stripped[1:].strip()}")
        else:
            out.append((number, raw.rstrip()))
    return out


def sized_cdl(text, path, name, nmos, pmos):
    """The subcircuit renamed to `name`, each NMOS at w = nmos um and each PMOS at w = pmos um."""
    widths = {"nmos": nmos, "pmos": pmos}
    out = []
    subcircuit = None
    ended = False
    for number, line in logical_lines(text):
        where = f"{path} line {number}"
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if not fields or keyword.startswith("*"):
            out.append(line)
        elif keyword == ".subckt":
            if subcircuit is not None:
                raise SweepError(f"{where}: a second subcircuit; the schematic must hold exactly one")
            if len(fields) < 2:
                raise SweepError(f"{where}: .SUBCKT has no name")
            subcircuit = fields[1]
            out.append(" ".join([fields[0], name, *fields[2:]]))
        elif keyword == ".ends":
            if subcircuit is None or ended or (len(fields) > 1 and fields[1].lower() != subcircuit.lower()):
                raise SweepError(f"{where}: `{line.strip()}` closes no open subcircuit")
            ended = True
            out.append(" ".join(fields[:1] + [name] * (len(fields) > 1) + fields[2:]))
        elif keyword.startswith("m"):
            if subcircuit is None or ended:
                raise SweepError(f"{where}: device {fields[0]} lies outside the subcircuit")
            out.append(sized_device(fields, where, widths))
        else:
            raise SweepError(f"{where}: cannot read `{line.strip()}`; MOSFET lines, comments, .SUBCKT and .ENDS are read")
    if subcircuit is None:
        raise SweepError(f"{path}: no subcircuit")
    if not ended:
        raise SweepError(f"{path}: .SUBCKT {subcircuit} has no .ENDS")
    return subcircuit, "\n".join(out) + "\n"


def sized_device(fields, where, widths):
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise SweepError(f"{where}: device {fields[0]} needs drain, gate, source, bulk and model before its parameters")
    kind = KINDS.get(fields[5].lower())
    if kind is None:
        raise SweepError(f"{where}: device {fields[0]} has the model `{fields[5]}`; only {' and '.join(KINDS)} are swept")
    sized = 0
    for index in range(6, len(fields)):
        key, _, _ = fields[index].partition("=")
        if key.lower() == "w":
            fields[index] = f"{key}={widths[kind]}u"
            sized += 1
    if sized != 1:
        raise SweepError(f"{where}: device {fields[0]} gives w {sized} times, not once")
    return " ".join(fields)


def renamed_verilog(text, path, old, new):
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise SweepError(f"{path}: holds {len(modules)} modules, not one")
    if modules[0][1] != old:
        raise SweepError(f"{path}: module {modules[0][1]} is not named like subcircuit {old}")
    return MODULE.sub(lambda match: match.group(1) + new, text)


def toml_number(text):
    return text if "." in text else f"{text}.0"


def slice_source(case, expression, schematic, origin):
    lines = [f"# Generated by checks/sweep.py from {origin}", f"name = {json.dumps(case.name)}"]
    if expression is None:
        lines.append(f"schematic = {json.dumps(schematic)}")
    else:
        lines += [f"expression = {json.dumps(expression)}", f"nmos_width = {toml_number(case.nmos)}",
                  f"pmos_width = {toml_number(case.pmos)}"]
    lines.append(f"max_sites = {case.max_sites}")
    return "\n".join(lines) + "\n"


def outputs(cases, gates, gate_folder, sweep_path, cases_path, out):
    """Path and text of every file that the sweep gives, in case order."""
    files = []
    for case in cases:
        cdl_path, verilog_path, expression = base_files(case, gates, gate_folder, sweep_path)
        subcircuit, cdl = sized_cdl(read_text(cdl_path), cdl_path, case.name, case.nmos, case.pmos)
        verilog = renamed_verilog(read_text(verilog_path), verilog_path, subcircuit, case.name)
        schematic = os.path.join(out, "cdl", f"{case.name}.cdl")
        origin = f"{case.base} of {cases_path}" if expression is not None else cdl_path
        files += [
            (os.path.join(out, "cells", f"{case.name}.toml"), slice_source(case, expression, schematic, f"{origin} by {sweep_path}")),
            (schematic, f"* Generated by checks/sweep.py from {cdl_path} by {sweep_path}, NMOS w={case.nmos}u, "
                        f"PMOS w={case.pmos}u\n{cdl}"),
            (os.path.join(out, "verilog", f"{case.name}.v"),
             f"// Generated by checks/sweep.py from {verilog_path} by {sweep_path}\n{verilog}"),
        ]
    return files


def write_changed(path, text):
    """Write only what differs, so that make leaves the other cases' models alone."""
    try:
        with open(path, encoding="utf-8") as handle:
            if handle.read() == text:
                return False
    except OSError:
        pass
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    partial = f"{path}.partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, path)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="the sweep list, one case a line: " + FIELDS)
    parser.add_argument("--cases", required=True, help="the case list of gates that a BASE may name")
    parser.add_argument("--gates", required=True, help="folder of the case-list gates' CDL and Verilog")
    parser.add_argument("--out", required=True, help="build folder: writes cells/, cdl/ and verilog/ in it")
    arguments = parser.parse_args(argv)

    try:
        cases = read_sweep(arguments.sweep)
        gates = read_gates(arguments.cases)
        taken = {gate.lower() for gate in gates}
        for case in cases:
            if case.name.lower() in taken:
                raise SweepError(f"{arguments.sweep} line {case.line}: case {case.name} is named like a gate of {arguments.cases}")
        files = outputs(cases, gates, arguments.gates, arguments.sweep, arguments.cases, arguments.out)
        written = sum(write_changed(path, text) for path, text in files)
    except (SweepError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"sweep: {len(cases)} cases from {arguments.sweep}, {written} of {len(files)} files written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
