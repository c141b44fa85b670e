#!/usr/bin/env python3
"""delay_ratio of bench cmp_tgmux from the arc delays in the run's run.log."""

import math
import os
import re
import sys

CELLS = {"urf": "urf_tgmux2_1", "kit": "sg13g2_mux2_1"}
EDGES = ("rise", "fall")
# Switching pin and the levels held on the data inputs
ARCS = (("a0", "a1_low"), ("a0", "a1_high"),
        ("a1", "a0_low"), ("a1", "a0_high"),
        ("s", "a0_low_a1_high"), ("s", "a0_high_a1_low"))
NAMES = [f"{cell}_{pin}_{edge}_{held}_delay"
         for cell in CELLS for pin, held in ARCS for edge in EDGES]

# A line that starts with one of the names, as a word of its own
_START = re.compile(r"^\s*(" + "|".join(NAMES) + r")(?![\w])(.*)$")
# '=' and a number, then anything (targ=, trig=)
_VALUE = re.compile(r"^\s*=\s*(\S+)(?:\s.*)?$")


def read_arcs(text):
    """Return ({name: delay}, [problems]) for the 24 arc delays in the text of run.log."""
    found = {}
    garbled = set()
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        start = _START.match(line)
        if not start:
            continue
        name, rest = start.group(1), start.group(2)
        value = _VALUE.match(rest)
        try:
            figure = float(value.group(1)) if value else math.nan
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            problems.append(f"garbled: line {number} {line.strip()!r}")
            garbled.add(name)
            continue
        if name in found:
            problems.append(f"duplicated: {name} again on line {number} {line.strip()!r}")
            continue
        found[name] = figure
        if figure <= 0:
            problems.append(f"not positive: {name} = {figure:g} on line {number}")
    for name in NAMES:
        if name in found or name in garbled:
            continue
        said = [line.strip() for line in text.splitlines() if name in line and not _START.match(line)]
        hint = f" (ngspice: {said[0]!r})" if said else ""
        problems.append(f"missing: {name}{hint}")
    return found, problems


def worst(values, cell):
    """(delay, arc name without the cell) of the slowest arc of a cell."""
    return max((values[name], name[len(cell) + 1:-len("_delay")])
               for name in NAMES if name.startswith(cell + "_"))


def main(argv):
    me = "benches/cmp_tgmux.py"
    if len(argv) > 2:
        print(f"{me}: usage: cmp_tgmux.py [RUN_DIR] (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{me}: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 1
    log = os.path.join(folder, "run.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"{me}: can't read the deck's output {log}: {error.strerror}", file=sys.stderr)
        return 1

    values, problems = read_arcs(text)
    if problems:
        print(f"{me}: {log}: {len(problems)} fault(s) in the {len(NAMES)} arc delays:",
              file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1

    ours, kits = worst(values, "urf"), worst(values, "kit")
    print(f"delay_ratio = {ours[0] / kits[0]:.6g}")
    print(f"{me}: worst arcs: {CELLS['urf']} {ours[1]} {ours[0] * 1e12:.1f} ps, "
          f"{CELLS['kit']} {kits[1]} {kits[0] * 1e12:.1f} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
