#!/usr/bin/env python3
"""OpenROAD reads each slice LEF after the kit's technology and cell LEF, with no error."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_READ = re.compile(r"^\[INFO ODB-0227\] LEF file: (?P<path>.+), created (?P<what>.+)$")
MACRO = re.compile(r"^urf-macro (?P<name>\S+) (?P<width>\d+) (?P<height>\d+) (?P<pins>\d+)$")
FAULT = re.compile(r"error|LEFPARS|discarded", re.IGNORECASE)


class LefReadError(Exception):
    pass


def tcl_word(path):
    text = str(path)
    if re.search(r"[{}\\\s]", text):
        raise LefReadError(f"{text}: path holds a brace, backslash or space")
    return "{" + text + "}"


def script(tech, stdcell, lef):
    return "\n".join(
        [
            f"read_lef {tcl_word(tech)}",
            f"read_lef {tcl_word(stdcell)}",
            f"read_lef {tcl_word(lef)}",
            f"set lib [[ord::get_db] findLib {tcl_word(lef.stem)}]",
            'if {$lib ne "NULL"} {',
            "  foreach master [$lib getMasters] {",
            '    puts "urf-macro [$master getName] [$master getWidth] [$master getHeight] [llength [$master getMTerms]]"',
            "  }",
            "}",
            "",
        ]
    )


def judge(lef, tech, stdcell, output, status):
    """The faults in one OpenROAD run's output; an empty list is a clean read."""
    faults = []
    read = {}
    macros = []
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        kit = KIT_READ.match(line)
        macro = MACRO.match(line)
        if kit and not FAULT.search(kit.group("what")):
            read[kit.group("path")] = kit.group("what")
        elif macro:
            macros.append(macro)
        elif FAULT.search(line):
            faults.append(f"OpenROAD: {line}")
        else:
            faults.append(f"unexpected line from OpenROAD: {line}")
    if status != 0:
        faults.append(f"OpenROAD exited {status}")
    for path in (tech, stdcell, lef):
        if str(path) not in read:
            faults.append(f"OpenROAD did not report reading {path}")
    if not re.fullmatch(r"[1-9]\d* library cells", read.get(str(stdcell), "")):
        faults.append(f"OpenROAD created no cells from {stdcell}")
    names = [macro.group("name") for macro in macros]
    if names != [lef.stem]:
        faults.append(f"expected exactly macro {lef.stem}, OpenROAD holds {names or 'none'}")
    for macro in macros:
        if int(macro.group("width")) <= 0 or int(macro.group("height")) <= 0:
            faults.append(f"macro {macro.group('name')} has no size")
        if int(macro.group("pins")) == 0:
            faults.append(f"macro {macro.group('name')} has no pins")
    return faults


def read_one(openroad, tech, stdcell, lef):
    for path in (tech, stdcell, lef):
        if not path.is_file():
            return [f"{path}: no such file"]
    with tempfile.TemporaryDirectory(prefix="lef_read_") as folder:
        tcl = Path(folder) / "read.tcl"
        tcl.write_text(script(tech, stdcell, lef))
        try:
            run = subprocess.run(
                [openroad, "-no_init", "-no_splash", "-exit", str(tcl)],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                capture_output=True,
                text=True,
            )
        except OSError as error:
            return [f"OpenROAD did not run: {error}"]
    return judge(lef, tech, stdcell, run.stdout + run.stderr, run.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tech", required=True, type=Path)
    parser.add_argument("--stdcell", required=True, type=Path)
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("lef", nargs="+", type=Path)
    args = parser.parse_args(argv)

    openroad = shutil.which(args.openroad)
    if openroad is None:
        print(f"lef_read: {args.openroad} is not on PATH", file=sys.stderr)
        return 1

    failed = 0
    for lef in args.lef:
        try:
            faults = read_one(openroad, args.tech.resolve(), args.stdcell.resolve(), lef.resolve())
        except LefReadError as error:
            faults = [str(error)]
        if faults:
            failed += 1
            for fault in faults:
                print(f"lef_read: {lef}: {fault}", file=sys.stderr)
        else:
            print(f"lef_read: {lef}: read by OpenROAD with no error")
    print(f"lef_read: {len(args.lef) - failed} of {len(args.lef)} LEF files read clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
