#!/usr/bin/env python3
"""Names of the constraints in an unsat core of one placement model."""

import argparse
import re
import sys

import z3


def z3_message(error):
    text = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
    return " ".join(text.split())


NAMED = re.compile(r"\(assert \(! (.*) :named ([^\s()]+)\)\)$")


def core(model_path, rlimit):
    with open(model_path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    declarations = "\n".join(line for line in lines if line.startswith("(declare-"))
    solver = z3.Solver()
    solver.set("rlimit", rlimit)
    solver.set("unsat_core", True)
    tracked = 0
    for number, line in enumerate(lines, 1):
        if not line.startswith("(assert"):
            continue
        match = NAMED.match(line)
        if not match:
            raise ValueError(f"line {number}: not a named assertion on one line")
        body, name = match.groups()
        solver.assert_and_track(z3.parse_smt2_string(f"{declarations}\n(assert {body})")[0], z3.Bool(name))
        tracked += 1
    if tracked == 0:
        raise ValueError("no named assertion")
    result = solver.check()
    if result != z3.unsat:
        raise ValueError(f"the model is {result}, so it has no unsat core")
    return sorted(str(name) for name in solver.unsat_core())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model")
    parser.add_argument("--rlimit", type=int, default=500000000, help="z3 resource limit (count, not time)")
    args = parser.parse_args(argv)
    try:
        names = core(args.model, args.rlimit)
    except z3.Z3Exception as error:
        print(f"core: z3 cannot read {args.model}: {z3_message(error)}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"core: {args.model}: {error}", file=sys.stderr)
        return 1
    print("\n".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
