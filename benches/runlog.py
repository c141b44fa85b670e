"""Figures that a bench deck prints into its run.log, for the benches' post scripts."""

import math
import os
import re
import sys

# '=' and a number after the name, then anything (targ=, trig=, from=)
VALUE = re.compile(r"^\s*=\s*(\S+)(?:\s.*)?$")


def read_figures(text, names):
    """({name: value}, [problems]) for the named figures in the text of a run.log. Every figure must be
    printed once as a finite positive number."""
    start = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")(?![\w])(.*)$")
    found = {}
    garbled = set()
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        match = start.match(line)
        if not match:
            continue
        name, rest = match.group(1), match.group(2)
        value = VALUE.match(rest)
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
    for name in names:
        if name in found or name in garbled:
            continue
        said = [line.strip() for line in text.splitlines() if name in line and not start.match(line)]
        hint = f" (ngspice: {said[0]!r})" if said else ""
        problems.append(f"missing: {name}{hint}")
    return found, problems


def load(me, argv, names, what):
    """The figures of the run folder that argv or $SIGNOFF_DIR names, or None after saying why on stderr."""
    if len(argv) > 2:
        print(f"{me}: usage: {os.path.basename(me)} [RUN_DIR] (default $SIGNOFF_DIR)", file=sys.stderr)
        return None
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{me}: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return None
    log = os.path.join(folder, "run.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"{me}: can't read the deck's output {log}: {error.strerror}", file=sys.stderr)
        return None
    values, problems = read_figures(text, names)
    if problems:
        print(f"{me}: {log}: {len(problems)} fault(s) in the {len(names)} {what}:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return None
    return values
