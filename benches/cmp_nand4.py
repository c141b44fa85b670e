#!/usr/bin/env python3
"""delay_ratio and energy_ratio of bench cmp_nand4 from the arc figures in the run's run.log."""

import math
import os
import re
import sys

CELLS = ("urf", "kit")
PINS = ("a", "b", "c", "d")
EDGES = ("rise", "fall")
KINDS = ("delay", "energy")
NAMES = [f"{cell}_{pin}_{edge}_{kind}"
         for cell in CELLS for pin in PINS for edge in EDGES for kind in KINDS]

# A line that starts with one of the names, as a word of its own.
_START = re.compile(r"^\s*(" + "|".join(NAMES) + r")(?![\w])(.*)$")
# What a good line holds after the name: '=' and a number, then anything (targ=, from=).
_VALUE = re.compile(r"^\s*=\s*(\S+)(?:\s.*)?$")


def read_arcs(text):
    """Return ({name: value}, [problems]) for the 32 arc values in the text of run.log."""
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
    missing = [name for name in NAMES if name not in found and name not in garbled]
    for name in missing:
        said = [line.strip() for line in text.splitlines() if name in line and not _START.match(line)]
        hint = f" (ngspice: {said[0]!r})" if said else ""
        problems.append(f"missing: {name}{hint}")
    return found, problems


def ratios(values):
    """Return (delay_ratio, energy_ratio) from a full set of the 32 arc values."""
    def arcs(cell, kind):
        return [values[f"{cell}_{pin}_{edge}_{kind}"] for pin in PINS for edge in EDGES]

    delay_ratio = max(arcs("urf", "delay")) / max(arcs("kit", "delay"))
    energy_ratio = (sum(arcs("urf", "energy")) / len(arcs("urf", "energy"))) / (
        sum(arcs("kit", "energy")) / len(arcs("kit", "energy")))
    return delay_ratio, energy_ratio


def worst(values, cell):
    """The name of the slowest arc of a cell, for the message on stderr."""
    return max((values[f"{cell}_{pin}_{edge}_delay"], f"{pin} {edge}")
               for pin in PINS for edge in EDGES)[1]


def main(argv):
    me = "benches/cmp_nand4.py"
    if len(argv) > 2:
        print(f"{me}: usage: cmp_nand4.py [RUN_DIR] (default $SIGNOFF_DIR)", file=sys.stderr)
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
        print(f"{me}: {log}: {len(problems)} fault(s) in the 32 arc values:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    delay_ratio, energy_ratio = ratios(values)
    print(f"delay_ratio = {delay_ratio:.6g}")
    print(f"energy_ratio = {energy_ratio:.6g}")
    print(f"{me}: worst arcs: urf_nand4_1 {worst(values, 'urf')}, "
          f"sg13g2_nand4_1 {worst(values, 'kit')} (input pin edge)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
