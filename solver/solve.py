#!/usr/bin/env python3
"""Solve placement models with OR-Tools CP-SAT and write the answer file that the checker reads."""

import argparse
import math
import os
import re
import sys
import time

from ortools.sat.python import cp_model

TOKEN = re.compile(r"[();]|[^\s();]+")
NUMERAL = re.compile(r"0|[1-9][0-9]*")
SYMBOL = re.compile(r"[A-Za-z_.$@%&~^!?<>=+\-*/][A-Za-z0-9_.$@%&~^!?<>=+\-*/]*")
COMPARISONS = ("<=", "<", ">=", ">", "=")
NEGATED = {"<=": ">", "<": ">=", ">=": "<", ">": "<="}
IGNORED = ("set-option", "check-sat", "get-model", "get-objectives", "exit")


class ModelError(ValueError):
    pass


class Atom(str):
    line = 0


class Group(list):
    line = 0


def expressions(text):
    """The top-level S-expressions of an SMT-LIB2 text, each item knowing its line."""
    stack = [Group()]
    for line, content in enumerate(text.split("\n"), 1):
        for token in TOKEN.findall(content):
            if token == ";":
                break
            if token == "(":
                group = Group()
                group.line = line
                stack[-1].append(group)
                stack.append(group)
            elif token == ")":
                if len(stack) == 1:
                    raise ModelError(f"line {line}: ')' without '('")
                stack.pop()
            else:
                atom = Atom(token)
                atom.line = line
                stack[-1].append(atom)
    if len(stack) > 1:
        raise ModelError(f"line {stack[-1].line}: '(' is never closed")
    return stack[0]


def line_of(item):
    return getattr(item, "line", 0)


class Model:
    """One placement model, read from the SMT-LIB2 (QF_LIA) subset that the model writer uses, as a
    CP-SAT model.

    Terms are linear: numerals, constants, +, - and * by a numeral. Formulas are comparisons
    (chained as SMT-LIB allows), Boolean constants, not, and, or and =>, and distinct of terms at
    the top level. Every integer constant needs a lower and an upper bound among the top-level
    comparisons, since CP-SAT works on finite domains. Anything else is refused with its line.
    """

    def __init__(self, path, later_lp=False):
        self.later_lp = later_lp
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        self.sorts, self.declared = {}, []
        formulas, objectives = [], []
        for command in expressions(text):
            if not isinstance(command, Group) or not command or not isinstance(command[0], Atom):
                raise ModelError(f"line {line_of(command)}: not a command")
            word = command[0]
            if word in ("declare-const", "declare-fun"):
                self.declare(command)
            elif word == "set-logic":
                if command[1:] != ["QF_LIA"]:
                    raise ModelError(f"line {command.line}: logic {' '.join(map(str, command[1:]))}, not QF_LIA")
            elif word == "assert" and len(command) == 2:
                formulas.append(self.formula(command[1]))
            elif word == "minimize" and len(command) == 2:
                objectives.append(self.term(command[1]))
            elif word not in IGNORED:
                raise ModelError(f"line {command.line}: command {word} is not read here")

        self.lower, self.upper = bounds(formulas)
        self.cp = cp_model.CpModel()
        self.variables = {}
        for formula in formulas:
            self.require(formula)
        self.objective_terms = objectives
        self.objectives = [self.expression(terms) for terms in objectives]
        self.values = {}

    # Reading

    def declare(self, command):
        if command[0] == "declare-const" and len(command) == 3:
            name, sort = command[1], command[2]
        elif command[0] == "declare-fun" and len(command) == 4 and command[2] == []:
            name, sort = command[1], command[3]
        else:
            raise ModelError(f"line {command.line}: only constants of sort Int or Bool are read")
        if not isinstance(name, Atom) or not SYMBOL.fullmatch(name) or sort not in ("Int", "Bool"):
            raise ModelError(f"line {command.line}: only constants of sort Int or Bool are read")
        if name in self.sorts:
            raise ModelError(f"line {command.line}: {name} is declared twice")
        self.sorts[str(name)] = str(sort)
        self.declared.append((str(name), str(sort)))

    def term(self, item):
        """An integer term as ({name: coefficient}, constant)."""
        if isinstance(item, Atom):
            if NUMERAL.fullmatch(item):
                return {}, int(item)
            if self.sorts.get(item) == "Int":
                return {str(item): 1}, 0
            raise ModelError(f"line {item.line}: {item} is not a numeral or a declared Int")
        if not item or not isinstance(item[0], Atom):
            raise ModelError(f"line {line_of(item)}: not a term")
        operator, arguments = item[0], [self.term(argument) for argument in item[1:]]
        if operator == "+" and arguments:
            return combine(arguments, [1] * len(arguments))
        if operator == "-" and len(arguments) == 1:
            return combine(arguments, [-1])
        if operator == "-" and arguments:
            return combine(arguments, [1] + [-1] * (len(arguments) - 1))
        if operator == "*" and arguments:
            variable = [argument for argument in arguments if argument[0]]
            if len(variable) > 1:
                raise ModelError(f"line {item.line}: product of two variables is not linear")
            factor = 1
            for coefficients, constant in arguments:
                if not coefficients:
                    factor *= constant
            return combine(variable or [({}, 1)], [factor])
        raise ModelError(f"line {item.line}: integer operator {operator} is not read here")

    def formula(self, item):
        """A formula as nested tuples: ('and' | 'or', parts), ('not', part), ('bool', name),
        ('constant', truth), ('compare', operator, coefficients, constant) for sum + constant
        OPERATOR 0, and ('distinct', terms)."""
        if isinstance(item, Atom):
            if item in ("true", "false"):
                return ("constant", item == "true")
            if self.sorts.get(item) == "Bool":
                return ("bool", str(item))
            raise ModelError(f"line {item.line}: {item} is not a declared Bool")
        if not item or not isinstance(item[0], Atom):
            raise ModelError(f"line {line_of(item)}: not a formula")
        operator, arguments = item[0], item[1:]
        if operator == "!" and len(arguments) >= 1:
            return self.formula(arguments[0])
        if operator in ("and", "or") and arguments:
            return (str(operator), [self.formula(argument) for argument in arguments])
        if operator == "not" and len(arguments) == 1:
            return ("not", self.formula(arguments[0]))
        if operator == "=>" and len(arguments) >= 2:
            # right associative: (=> a b c) is (=> a (=> b c))
            result = self.formula(arguments[-1])
            for premise in reversed(arguments[:-1]):
                result = ("or", [("not", self.formula(premise)), result])
            return result
        if operator in COMPARISONS and len(arguments) >= 2:
            terms = [self.term(argument) for argument in arguments]
            parts = []
            for left, right in zip(terms, terms[1:]):
                coefficients, constant = combine([left, right], [1, -1])
                coefficients = {name: value for name, value in coefficients.items() if value}
                if coefficients:
                    parts.append(("compare", str(operator), coefficients, constant))
                else:
                    truth = {"<=": constant <= 0, "<": constant < 0, ">=": constant >= 0, ">": constant > 0,
                             "=": constant == 0}[operator]
                    parts.append(("constant", truth))
            return parts[0] if len(parts) == 1 else ("and", parts)
        if operator == "distinct" and len(arguments) >= 2:
            return ("distinct", [self.term(argument) for argument in arguments])
        raise ModelError(f"line {item.line}: formula {operator} is not read here")

    # CP-SAT model

    def variable(self, name, boolean=False):
        if name not in self.variables:
            if boolean:
                self.variables[name] = self.cp.new_bool_var(name)
            else:
                if name not in self.lower or name not in self.upper:
                    side = "lower" if name not in self.lower else "upper"
                    raise ModelError(f"integer {name} has no {side} bound in the model")
                # bounds that cross leave the model infeasible, as they should
                low, high = self.lower[name], self.upper[name]
                self.variables[name] = self.cp.new_int_var(low, max(low, high), name)
                if high < low:
                    self.cp.add(self.variables[name] <= high)
        return self.variables[name]

    def expression(self, terms):
        coefficients, constant = terms
        return sum(value * self.variable(name) for name, value in coefficients.items()) + constant

    def choices(self, operator, coefficients, constant, negated):
        """Linear constraints of which one must hold: one, or two for a negated equality."""
        total = self.expression((coefficients, constant))
        if negated and operator == "=":
            return [total <= -1, total >= 1]
        if negated:
            operator = NEGATED[operator]
        return [{"<=": total <= 0, "<": total <= -1, ">=": total >= 0, ">": total >= 1, "=": total == 0}[operator]]

    def require(self, formula, negated=False):
        """Add a top-level formula, or its negation."""
        kind = formula[0]
        if kind == "not":
            return self.require(formula[1], not negated)
        if (kind == "and" and not negated) or (kind == "or" and negated):
            for part in formula[1]:
                self.require(part, negated)
            return
        if kind == "distinct" and not negated:
            self.cp.add_all_different([self.expression(terms) for terms in formula[1]])
            return
        if kind == "compare":
            choices = self.choices(*formula[1:], negated)
            if len(choices) == 1:
                self.cp.add(choices[0])
                return
        if kind in ("and", "or"):
            # what is left here is a disjunction
            self.cp.add_bool_or([self.literal(part, negated) for part in formula[1]])
            return
        self.cp.add_bool_or([self.literal(formula, negated)])

    def literal(self, formula, negated=False):
        """A literal that, where it is true, makes the formula (or its negation) hold."""
        kind = formula[0]
        if kind == "constant":
            return self.cp.new_constant(1 if formula[1] != negated else 0)
        if kind == "bool":
            variable = self.variable(formula[1], boolean=True)
            return variable.Not() if negated else variable
        if kind == "not":
            return self.literal(formula[1], not negated)
        switch = self.cp.new_bool_var("")
        if kind == "compare":
            choices = self.choices(*formula[1:], negated)
            if len(choices) == 1:
                self.cp.add(choices[0]).only_enforce_if(switch)
            else:
                self.cp.add_bool_or([self.enforced(choice) for choice in choices]).only_enforce_if(switch)
            return switch
        if kind in ("and", "or"):
            parts = formula[1]
            if (kind == "and") != negated:
                # a conjunction: comparisons go straight under the switch
                for part in parts:
                    if part[0] == "compare" and (part[1] != "=" or not negated):
                        self.cp.add(self.choices(*part[1:], negated)[0]).only_enforce_if(switch)
                    else:
                        self.cp.add_implication(switch, self.literal(part, negated))
            else:
                self.cp.add_bool_or([self.literal(part, negated) for part in parts]).only_enforce_if(switch)
            return switch
        raise ModelError(f"{'negated ' if negated else ''}{kind} can only stand at the top level")

    def enforced(self, constraint):
        switch = self.cp.new_bool_var("")
        self.cp.add(constraint).only_enforce_if(switch)
        return switch

    # Solving

    def run(self, objective, limit, seed, later=False):
        """One CP-SAT run, minimizing `objective` (or none). Returns the status and the work used."""
        if objective is None:
            self.cp.clear_objective()
        else:
            self.cp.minimize(objective)
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_deterministic_time = limit
        if later and self.later_lp:
            # The jumper and pad choices of a slice model are enforced linear constraints, which CP-SAT
            # leaves out of its LP at the default level. The wire length of the read mux leaf took over
            # 40 units to prove without them and 0.24 with them. The width runs keep the default level,
            # which proved gate_maj3 unsat in 8 units where the full LP ran past 20, and so do models
            # of pure Boolean clauses, whose proofs the full LP only slows.
            solver.parameters.linearization_level = 2
        status = solver.solve(self.cp)
        if status == cp_model.MODEL_INVALID:
            raise ModelError(f"CP-SAT refuses the model: {self.cp.validate()}")
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            self.values = {name: solver.value(variable) for name, variable in self.variables.items()}
        return status, solver.deterministic_time

    def bound(self, first, values, strict):
        """Require objectives first, first + 1, ... to be lexicographically at most `values`, or
        below them where `strict`."""
        terms = self.objectives[first:first + len(values)]
        if len(terms) != len(values) or not values:
            raise ModelError(f"a bound of {len(values)} values on objectives from {first}, of {len(self.objectives)}")

        # tail: the objectives from this position on meet the bound, those before it being equal
        tail = None
        for position in reversed(range(len(values))):
            term, value = terms[position], values[position]
            condition = self.cp.new_bool_var("")
            if tail is None:
                self.cp.add(term <= value - (1 if strict else 0)).only_enforce_if(condition)
            else:
                less = self.cp.new_bool_var("")
                self.cp.add(term <= value).only_enforce_if(condition)
                self.cp.add(term <= value - 1).only_enforce_if(less)
                self.cp.add_bool_or([less, tail]).only_enforce_if(condition)
            tail = condition
        self.cp.add_bool_or([tail])
        self.cp.add(terms[0] <= values[0] - (1 if strict and len(values) == 1 else 0))

    def solve(self, limit, seed, first=0, last=None, below=None, strict=False):
        """Minimize objectives first to last - 1 (all by default) one after another.

        Where `below` gives values, the objectives from `first` on must first be lexicographically at
        most those values, or below them where `strict`, so a model that can't meet them ends unsat.
        Returns the status (sat, unsat, limit or unknown), the objective values reached and the work
        used. Each objective is fixed at its least value before the next is minimized, and the
        values of the last answer stay in `values`.
        """
        last = len(self.objectives) if last is None else last
        if below is not None:
            self.bound(first, below, strict)
        used, reached = 0.0, []
        indices = range(first, last) if self.objectives else [None][first:]
        for index in indices:
            objective = None if index is None else self.objectives[index]
            left = limit - used
            if left <= 0:
                return "limit", reached, used
            status, work = self.run(objective, left, seed, later=index not in (None, 0))
            used += work
            if status == cp_model.INFEASIBLE:
                # Past the first objective of a run the earlier answer still meets every
                # constraint, so infeasible there is a solver fault. At the first one only the
                # model or the bound can make it so.
                settled = index in (None, 0) or (index == first and below is not None)
                return ("unsat" if settled else "unknown"), reached, used
            if status != cp_model.OPTIMAL:
                return "limit", reached, used
            if objective is not None:
                value = self.evaluate(index)
                reached.append(value)
                self.cp.add(objective == value)
        return "sat", reached, used

    def evaluate(self, index):
        coefficients, constant = self.objective_terms[index]
        return sum(value * self.values[name] for name, value in coefficients.items()) + constant

    def answer(self):
        """The value lines of every declared constant; one that no constraint uses is given as 0 or false."""
        lines = []
        for name, sort in self.declared:
            value = self.values.get(name, 0)
            if sort == "Bool":
                lines.append(f"value {name} {'true' if value else 'false'}")
            else:
                lines.append(f"value {name} {value}")
        return lines


def combine(parts, factors):
    coefficients, constant = {}, 0
    for (terms, offset), factor in zip(parts, factors):
        for name, value in terms.items():
            coefficients[name] = coefficients.get(name, 0) + factor * value
        constant += factor * offset
    return coefficients, constant


def bounds(formulas):
    """Lower and upper bounds of the integer constants from top-level comparisons of one constant."""
    lower, upper = {}, {}
    stack = list(formulas)
    while stack:
        formula = stack.pop()
        if formula[0] == "and":
            stack.extend(formula[1])
            continue
        if formula[0] != "compare" or len(formula[2]) != 1:
            continue
        operator, coefficients, constant = formula[1:]
        (name, coefficient), = coefficients.items()
        if coefficient not in (1, -1):
            continue
        # coefficient * x + constant OPERATOR 0, turned into x OPERATOR value
        if coefficient == -1:
            operator = {"<=": ">=", "<": ">", ">=": "<=", ">": "<"}.get(operator, operator)
        value = -constant * coefficient
        value += {"<": -1, ">": 1}.get(operator, 0)
        if operator in ("<=", "<", "="):
            upper[name] = min(upper.get(name, value), value)
        if operator in (">=", ">", "="):
            lower[name] = max(lower.get(name, value), value)
    return lower, upper


def work_text(used):
    return f"{used:.6f}"


def phases(used):
    """The work of a folder, in all and in its two phases."""
    width, later = used
    return f"{work_text(width + later)} (width {work_text(width)}, later {work_text(later)})"


def head(status, limit, used):
    """The first lines of an answer: its status, why it stopped where it hit the limit, and the work."""
    lines = [f"status {status}"]
    if status == "limit":
        lines.append(f"reason CP-SAT reached the work limit of {work_text(limit)}")
    return lines + [f"work_used {work_text(used)}"]


def solve_model(path, limit, seed, later_lp=False):
    """Solve one model file. Returns the answer lines, the status, the work used and the seconds."""
    start = time.monotonic()
    model = Model(path, later_lp)
    status, reached, used = model.solve(limit, seed)
    lines = head(status, limit, used)
    if status == "sat":
        lines += [f"objective {index} {value}" for index, value in enumerate(reached)]
        lines += model.answer()
    return lines, status, work_text(used), time.monotonic() - start


def candidates(folder):
    """Models that orders.txt lists in a model folder, each as (file, run count), in its order, and the
    orders that it lists as refused before the solver, each as (run count, reason)."""
    listing = os.path.join(folder, "orders.txt")
    if not os.path.isfile(listing):
        raise ValueError(f"{listing} not found")
    files, refused = [], []
    with open(listing, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            entry, _, note = line.partition("#")
            fields = entry.split()
            if not fields:
                continue
            name = fields[0]
            if len(fields) < 3 or fields[1] != "runs" or not re.fullmatch(r"[1-9][0-9]*", fields[2]):
                raise ValueError(f"{listing} line {number}: {name} has no run count ('runs N')")
            runs = int(fields[2])
            if name == "refused":
                if not note.strip():
                    raise ValueError(f"{listing} line {number}: a refused order without its reason")
                refused.append((runs, note.strip()))
                continue
            if os.path.basename(name) != name or not name.endswith(".smt2"):
                raise ValueError(f"{listing} line {number}: {name} is not a model file of this folder")
            if not os.path.isfile(os.path.join(folder, name)):
                raise ValueError(f"{listing} line {number}: {name} not found")
            files.append((name, runs))
    if not files and not refused:
        raise ValueError(f"{listing} lists no model")
    return files, refused


def runs_text(runs):
    return f"{runs} run" + ("" if runs == 1 else "s")


def counts_text(counts):
    """Run counts as a phrase: '1 run', '1 and 2 runs'."""
    counts = sorted(set(counts))
    if len(counts) == 1:
        return runs_text(counts[0])
    return ", ".join(map(str, counts[:-1])) + f" and {counts[-1]} runs"


def read_model(folder, name, later_lp=False):
    try:
        return Model(os.path.join(folder, name), later_lp)
    except ModelError as error:
        raise ValueError(f"{name}: {error}") from error


def solve_orders(folder, limit, seed, later_lp=False):
    """Solve the listed models of a folder and keep the best answer.

    The models are taken one run count at a time, the fewest first, and the next run count only
    where every model of the one before is unsat. Within a run count, every model first gets its
    least first objective (the width), each bounded by the least width found so far, so an order
    that can't reach it ends in a short proof. Only the models at the least width are then taken
    through the later objectives, each bounded strictly by the best values found so far, compared in
    objective order. The last model that beats its bound is kept, so of equal ones the earlier
    stays. A model that reaches the work limit stops the run with status limit, since it might have
    been the best. The work limit covers all the models together. The answer names the model that it
    solves.
    """
    start = time.monotonic()
    files, refused = candidates(folder)
    used = [0.0, 0.0]
    unsat = 0
    refusals = f", {len(refused)} order{'' if len(refused) == 1 else 's'} refused before the solver" if refused else ""

    for runs in sorted({count for _, count in files}):
        group = [name for name, count in files if count == runs]
        result = solve_group(folder, group, runs, limit, seed, later_lp, used)
        if result is None:
            unsat += len(group)
            continue
        lines, summary = result
        if unsat:
            summary += f" after {unsat} unsat model{'' if unsat == 1 else 's'} of fewer runs"
        return lines, summary + refusals, phases(used), time.monotonic() - start

    counts = [count for _, count in files] + [count for count, _ in refused]
    summary = f"unsat in all {len(files)} models of {counts_text(counts)}{refusals}"
    lines = head("unsat", limit, sum(used))
    if refused:
        lines.insert(1, f"reason {len(refused)} order{'' if len(refused) == 1 else 's'} refused before the solver, "
                        f"the first because its {refused[0][1]}")
    return lines, summary, phases(used), time.monotonic() - start


def solve_group(folder, files, runs, limit, seed, later_lp, used):
    """The answer lines and summary of the best model of one run count, or None where all are unsat.
    `used` gathers the work of both phases."""

    def stop(status, name):
        return head(status, limit, sum(used)), f"{status} at {name} ({runs_text(runs)}) of {len(files)} models"

    # least width of each order
    models, widths = {}, {}
    least = None
    for name in files:
        model = read_model(folder, name, later_lp)
        if models and len(model.objectives) != len(next(iter(models.values())).objectives):
            raise ValueError(f"{name} has {len(model.objectives)} objectives, unlike the models before it")
        models[name] = model
        below = None if least is None else [least]
        status, reached, spent = model.solve(limit - sum(used), seed, last=1, below=below)
        used[0] += spent
        if status == "unsat":
            continue
        if status != "sat":
            return stop(status, name)
        if not reached:
            widths[name] = None
            break
        widths[name] = least = reached[0]

    if not widths:
        return None

    # later objectives of the narrowest orders, each against the best so far
    chosen, best = None, None
    for name, width in widths.items():
        if width != least:
            continue
        status, reached, spent = models[name].solve(limit - sum(used), seed, first=1, below=best or None, strict=True)
        used[1] += spent
        if status == "unsat":
            continue
        if status != "sat":
            return stop(status, name)
        chosen, best = name, reached
        if not reached:
            # the width was the only objective, so the earliest stays
            break

    values = ([] if least is None else [least]) + best
    lines = head("sat", limit, sum(used))
    lines.insert(1, f"model {chosen}")
    lines += [f"objective {index} {value}" for index, value in enumerate(values)]
    lines += models[chosen].answer()
    narrowest = sum(1 for width in widths.values() if width == least)
    return lines, f"sat with {chosen} ({runs_text(runs)}), the best of {len(files)} models ({narrowest} at its width)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="SMT-LIB2 placement model, or a folder whose orders.txt lists models")
    parser.add_argument("answer", help="answer file to write")
    parser.add_argument("--limit", type=float, default=20.0,
                        help="CP-SAT work limit, its deterministic time (a count of work, not seconds)")
    parser.add_argument("--seed", type=int, default=1, help="random seed for CP-SAT")
    parser.add_argument("--later-lp", action="store_true",
                        help="give CP-SAT's LP every enforced linear constraint in the runs after the width")
    args = parser.parse_args(argv)

    # CP-SAT takes an infinite limit as none at all, so we refuse it.
    if not (math.isfinite(args.limit) and args.limit > 0):
        print(f"solve: --limit must be positive and finite, got {args.limit}", file=sys.stderr)
        return 2

    # A stale answer must never be read as the result of this run.
    if os.path.exists(args.answer):
        os.remove(args.answer)

    if not os.path.exists(args.model):
        print(f"solve: model file {args.model} not found", file=sys.stderr)
        return 1

    try:
        if os.path.isdir(args.model):
            lines, summary, work, seconds = solve_orders(args.model, args.limit, args.seed, args.later_lp)
        else:
            lines, summary, work, seconds = solve_model(args.model, args.limit, args.seed, args.later_lp)
    except (OSError, ValueError) as error:
        print(f"solve: {args.model}: {error}", file=sys.stderr)
        return 1

    partial = args.answer + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, args.answer)

    print(f"solve {args.model}: {summary}, work used {work}, {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
