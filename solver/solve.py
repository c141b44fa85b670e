#!/usr/bin/env python3
"""Solve one placement model with z3 and write the answer file that the checker reads."""

import argparse
import os
import re
import sys
import time

import z3

RLIMIT_REASONS = ("resource limit", "max. resource", "canceled")

DECLARATION = re.compile(
    r"\(\s*declare-(?:const\s+([^\s()|;]+)|fun\s+([^\s()|;]+)\s+\(\s*\))\s+([^\s()|;]+)\s*\)"
)


def declarations(text):
    """Declared constants as (name, sort), in file order."""
    text = re.sub(r";[^\n]*", "", text)
    return [(const or fun, sort) for const, fun, sort in DECLARATION.findall(text)]


def constant(name, sort):
    if sort == "Int":
        return z3.Int(name)
    if sort == "Bool":
        return z3.Bool(name)
    raise ValueError(f"constant {name} has sort {sort}, only Int and Bool are supported")


def value_text(value):
    if z3.is_true(value):
        return "true"
    if z3.is_false(value):
        return "false"
    if z3.is_int_value(value):
        return str(value.as_long())
    raise ValueError(f"z3 gave no literal value: {value}")


def z3_message(error):
    text = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
    return " ".join(text.split())


def used_count(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0


def solve(model_path, rlimit, seed, below=None):
    """Run z3 on one model. Returns the answer lines and the summary fields.

    Objectives are minimized one after another in file order, each by asking a
    plain solver for a smaller value until it answers unsat, then fixing it.
    On these placement models that is much faster than z3's Optimize. The
    resource limit covers the whole run: each check gets what is left of it.
    With `below`, only answers whose first objective is under it are sought.
    """
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    reader = z3.Optimize()
    reader.from_file(model_path)
    objectives = list(reader.objectives())
    solver = z3.Solver()
    solver.add(reader.assertions())
    if below is not None and objectives:
        solver.add(objectives[0] < below)
    # z3 counts resources for the whole process, so a second model starts above zero.
    baseline = used_count(solver)

    start = time.monotonic()
    status, reason, best = None, None, None
    for objective in objectives or [None]:
        value = None
        solver.push()
        while True:
            left = rlimit - (used_count(solver) - baseline)
            if left <= 0:
                status, reason = "rlimit", "max. resource limit exceeded"
                break
            solver.set("rlimit", left)
            result = solver.check()
            if result == z3.sat:
                best = solver.model()
                if objective is None:
                    break
                value = best.eval(objective, model_completion=True)
                solver.add(objective < value)
            elif result == z3.unsat:
                if best is None:
                    status = "unsat"
                break
            else:
                reason = " ".join(solver.reason_unknown().split())
                status = "rlimit" if any(word in reason for word in RLIMIT_REASONS) else "unknown"
                break
        solver.pop()
        if status is not None:
            break
        if objective is not None:
            solver.add(objective == value)
    seconds = time.monotonic() - start
    if status is None:
        status = "sat"
    used = used_count(solver) - baseline

    lines = [f"status {status}"]
    if reason:
        lines.append(f"reason {reason}")
    lines.append(f"rlimit_used {used}")
    if status == "sat":
        for index, objective in enumerate(objectives):
            lines.append(f"objective {index} {value_text(best.eval(objective, model_completion=True))}")
        with open(model_path, encoding="utf-8") as handle:
            declared = declarations(handle.read())
        for name, sort in declared:
            value = best.eval(constant(name, sort), model_completion=True)
            lines.append(f"value {name} {value_text(value)}")
    return lines, status, used, seconds


def candidates(folder):
    """Model files that orders.txt lists in a model folder, in its order."""
    listing = os.path.join(folder, "orders.txt")
    if not os.path.isfile(listing):
        raise ValueError(f"{listing} not found")
    files = []
    with open(listing, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            name = fields[0]
            if os.path.basename(name) != name or not name.endswith(".smt2"):
                raise ValueError(f"{listing} line {number}: {name} is not a model file of this folder")
            if not os.path.isfile(os.path.join(folder, name)):
                raise ValueError(f"{listing} line {number}: {name} not found")
            files.append(name)
    if not files:
        raise ValueError(f"{listing} lists no model")
    return files


def solve_orders(folder, rlimit, seed):
    """Solve the listed models of a folder in turn and keep the narrowest answer.

    After the first sat model, each later one is asked only for answers narrower than the best so
    far (its first objective smaller), so an unsat answer there means that it is no narrower. Of
    equally narrow models the earlier one is kept, and a sat model with no objective ends the
    search. An rlimit or unknown answer stops the run with that status, since the model it left
    undecided might have been narrower. The resource limit covers all the models together. The
    answer names the model that it solves.
    """
    files = candidates(folder)
    total, seconds = 0, 0.0
    best, width, chosen = None, None, None
    for name in files:
        try:
            lines, status, used, spent = solve(os.path.join(folder, name), rlimit - total, seed, below=width)
        except z3.Z3Exception as error:
            raise ValueError(f"z3 cannot read {name}: {z3_message(error)}") from error
        total += used
        seconds += spent
        if status == "sat":
            best, chosen = lines, name
            width = next((int(line.split()[2]) for line in lines if line.startswith("objective 0 ")), None)
            if width is None:
                break
        elif status != "unsat":
            best, chosen = lines, name
            break
    if best is None:
        status, lines, summary = "unsat", ["status unsat"], f"unsat in all {len(files)} models"
    else:
        status, lines = best[0].split()[1], best
        if status == "sat":
            summary = f"sat with {chosen}, the narrowest of {len(files)} models"
        else:
            summary = f"{status} at {chosen} of {len(files)} models"
    lines = [line for line in lines if not line.startswith("rlimit_used ")]
    lines.insert(1, f"rlimit_used {total}")
    if status == "sat":
        lines.insert(1, f"model {chosen}")
    return lines, summary, total, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="SMT-LIB2 placement model, or a folder whose orders.txt lists models")
    parser.add_argument("answer", help="answer file to write")
    parser.add_argument("--rlimit", type=int, default=500000000, help="z3 resource limit (count, not time)")
    parser.add_argument("--seed", type=int, default=1, help="random seed for z3")
    args = parser.parse_args(argv)

    # z3 takes an rlimit of 0 as no limit at all, so we refuse it.
    if args.rlimit <= 0:
        print(f"solve: --rlimit must be positive, got {args.rlimit}", file=sys.stderr)
        return 2

    # A stale answer must never be read as the result of this run.
    if os.path.exists(args.answer):
        os.remove(args.answer)

    if not os.path.exists(args.model):
        print(f"solve: model file {args.model} not found", file=sys.stderr)
        return 1

    try:
        if os.path.isdir(args.model):
            lines, summary, used, seconds = solve_orders(args.model, args.rlimit, args.seed)
        else:
            lines, summary, used, seconds = solve(args.model, args.rlimit, args.seed)
    except z3.Z3Exception as error:
        print(f"solve: z3 cannot read {args.model}: {z3_message(error)}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"solve: {args.model}: {error}", file=sys.stderr)
        return 1

    partial = args.answer + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, args.answer)

    used_text = "n/a" if used is None else str(used)
    print(f"solve {args.model}: {summary}, rlimit used {used_text}, {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
