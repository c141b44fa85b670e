import contextlib
import io
import os
import random
import re
import subprocess
import sys

import pytest
from ortools.sat.python import cp_model

import solve

SOLVE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "solve.py")

# x is minimized first, which forces y to 10. The other order would give x = 10, y = 0.
LEX_MODEL = """\
; two objectives in a fixed order
(set-logic QF_LIA)
(set-option :produce-models true)
(declare-const x Int)
(declare-fun y () Int)
(declare-const spare Int)
(declare-const brk Bool)
(assert (! (and (<= 0 x) (<= x 10)) :named range_x))
(assert (! (and (<= 0 y) (<= y 10)) :named range_y))
(assert (! (>= (+ x y) 10) :named sum))
(assert (! (=> brk (>= x 5)) :named brk_x))
(assert (not brk))
(minimize x)
(minimize y)
(check-sat)
(get-model)
(get-objectives)
(exit)
"""

UNSAT_MODEL = """\
(set-logic QF_LIA)
(declare-const x Int)
(assert (! (<= 5 x) :named low))
(assert (! (<= x 3) :named high))
(check-sat)
"""


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def call(arguments, command_line=False):
    """solve.py run in this process (its main), or as a command where the command line itself is tested."""
    if command_line:
        done = subprocess.run([sys.executable, SOLVE, *arguments], capture_output=True, text=True, timeout=120)
        return Result(done.returncode, done.stdout, done.stderr)
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            code = solve.main(arguments)
        except SystemExit as exit:
            code = exit.code
    return Result(code, stdout.getvalue(), stderr.getvalue())


def run(tmp_path, text, *extra, command_line=False):
    model = tmp_path / "model.smt2"
    answer = tmp_path / "answer.txt"
    if text is not None:
        model.write_text(text)
    return call([str(model), str(answer), *extra], command_line), answer


def read_answer(path):
    fields = {"value": {}, "objective": {}}
    for line in path.read_text().splitlines():
        keyword, _, rest = line.partition(" ")
        if keyword in ("value", "objective"):
            key, value = rest.split()
            fields[keyword][key] = value
        else:
            fields[keyword] = rest
    return fields


def status_without_values(path):
    """The status of an answer that names no model and gives no value."""
    fields = read_answer(path)
    assert "model" not in fields
    assert fields["value"] == {}
    return fields["status"]


def test_sat_with_known_optimum(tmp_path):
    result, answer = run(tmp_path, LEX_MODEL, command_line=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"solve {tmp_path / 'model.smt2'}: sat, work used ")
    fields = read_answer(answer)
    assert fields["status"] == "sat"
    assert float(fields["work_used"]) >= 0
    assert fields["objective"] == {"0": "0", "1": "10"}
    assert fields["value"]["x"] == "0"
    assert fields["value"]["y"] == "10"
    assert fields["value"]["brk"] == "false"
    # declared but unused, still reported; labels are not constants
    assert set(fields["value"]) == {"x", "y", "spare", "brk"}
    assert fields["value"]["spare"] == "0"


def test_unsat(tmp_path):
    result, answer = run(tmp_path, UNSAT_MODEL)
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["status"] == "unsat"
    assert fields["value"] == {}
    assert "unsat" in result.stdout


def test_tiny_limit_is_never_sat(tmp_path):
    result, answer = run(tmp_path, random_clauses(200), "--limit", "0.000001")
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["status"] == "limit"
    assert "work limit" in fields["reason"]
    assert fields["value"] == {}
    assert fields["objective"] == {}


def test_missing_model_fails(tmp_path):
    stale = tmp_path / "answer.txt"
    stale.write_text("status sat\n")
    result, answer = run(tmp_path, None, command_line=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not answer.exists()


def test_unreadable_model_fails(tmp_path):
    result, answer = run(tmp_path, "(declare-const x Int)\n(assert (<= x 3)\n")
    assert result.returncode != 0
    assert "line 2" in result.stderr
    assert not answer.exists()


def test_limit_must_be_positive_and_finite(tmp_path):
    for limit in ("0", "-1", "nan", "inf"):
        result, answer = run(tmp_path, LEX_MODEL, "--limit", limit)
        assert result.returncode != 0, limit
        assert not answer.exists()


# The reader, one construct at a time

HEAD = "(set-logic QF_LIA)\n(declare-const x Int)\n(declare-const y Int)\n(declare-const b Bool)\n" \
       "(assert (and (<= 0 x) (<= x 10) (<= 0 y) (<= y 10)))\n"


def extremes(tmp_path, body):
    """Least and greatest x that a model allows, or None where it is unsat."""
    found = []
    for objective in ("x", "(- x)"):
        path = tmp_path / "extreme.smt2"
        path.write_text(HEAD + body + f"\n(minimize {objective})\n")
        model = solve.Model(str(path))
        status, reached, _ = model.solve(10.0, 1)
        if status == "unsat":
            return None
        assert status == "sat", body
        found.append(model.values["x"])
    return tuple(found)


@pytest.mark.parametrize("body, least, greatest", [
    ("(assert (<= x 3))", 0, 3),
    ("(assert (< x 3))", 0, 2),
    ("(assert (>= x 3))", 3, 10),
    ("(assert (> x 3))", 4, 10),
    ("(assert (= x 3))", 3, 3),
    ("(assert (not (<= x 3)))", 4, 10),
    ("(assert (not (< x 3)))", 3, 10),
    ("(assert (not (>= x 3)))", 0, 2),
    ("(assert (not (> x 3)))", 0, 3),
    ("(assert (not (= x 3)))", 0, 10),
    ("(assert (and (not (= x 0)) (not (= x 10))))", 1, 9),
    ("(assert (<= 2 x 5))", 2, 5),
    ("(assert (< 2 x 5))", 3, 4),
    ("(assert (<= (+ x 4) 7))", 0, 3),
    ("(assert (<= (- x 4) 1))", 0, 5),
    ("(assert (<= (- 4 x) 1))", 3, 10),
    ("(assert (>= (- x) (- 6)))", 0, 6),
    ("(assert (<= (* 3 x) 10))", 0, 3),
    ("(assert (<= (* x 3) 9))", 0, 3),
    ("(assert (<= (+ (* 2 x) (* (- 1) y)) 1))\n(assert (= y 5))", 0, 3),
    ("(assert (or (<= x 1) (>= x 8)))\n(assert (>= x 1))\n(assert (<= x 9))", 1, 9),
    ("(assert (or (and (<= 2 x) (<= x 3)) (and (<= 6 x) (<= x 7))))", 2, 7),
    ("(assert (not (or (<= x 2) (>= x 7))))", 3, 6),
    ("(assert (not (and (>= x 2) (<= x 9))))\n(assert (>= x 1))", 1, 10),
    ("(assert (or (not (or (<= x 4) (>= x 6))) (= x 9)))", 5, 9),
    ("(assert (=> b (>= x 5)))\n(assert b)", 5, 10),
    ("(assert (=> b (>= x 5)))\n(assert (not b))", 0, 10),
    ("(assert (=> (<= y 2) (>= x 5)))\n(assert (= y 1))", 5, 10),
    ("(assert (not (=> b (>= x 5))))", 0, 4),
    ("(assert (or b (<= x 2)))\n(assert (not b))", 0, 2),
    ("(assert (or false (<= x 2)))", 0, 2),
    ("(assert true)\n(assert (<= x 4))", 0, 4),
    ("(assert (<= 3 4))\n(assert (<= x 4))", 0, 4),
    ("(assert (distinct x y))\n(assert (<= x 1))\n(assert (= y 0))", 1, 1),
    ("(assert (! (<= x 3) :named three))", 0, 3),
])
def test_each_construct_at_its_limit(tmp_path, body, least, greatest):
    assert extremes(tmp_path, body) == (least, greatest)


@pytest.mark.parametrize("body", [
    "(assert (<= x (- 1)))",
    "(assert (< x 0))",
    "(assert (<= 4 3))",
    "(assert false)",
    "(assert (and (>= x 5) (not (>= x 5))))",
    "(assert (distinct x y 5))\n(assert (<= x 1))\n(assert (<= y 1))\n(assert (distinct x y))\n(assert (= x 0))\n(assert (= y 0))",
])
def test_contradictions_are_unsat(tmp_path, body):
    assert extremes(tmp_path, body) is None


def refused(tmp_path, text, needle):
    path = tmp_path / "refused.smt2"
    path.write_text(text)
    with pytest.raises(solve.ModelError, match=needle):
        solve.Model(str(path))


@pytest.mark.parametrize("text, needle", [
    ("(declare-const z Int)\n(assert (<= z 3))\n", "z has no lower bound"),
    ("(declare-const z Int)\n(assert (>= z 3))\n", "z has no upper bound"),
    ("(declare-const z Int)\n(assert (<= 0 z 9))\n(assert (<= (* z z) 3))\n", "line 3"),
    ("(declare-const z Int)\n(assert (<= 0 z 9))\n(assert (<= (div z 2) 3))\n", "line 3"),
    ("(declare-const z Int)\n(assert (<= 0 z 9))\n(assert (<= (ite (<= z 1) z 2) 3))\n", "line 3"),
    ("(declare-const z Int)\n(assert (<= 0 z 9))\n(maximize z)\n", "line 3"),
    ("(declare-const z Real)\n", "line 1"),
    ("(declare-fun f (Int) Int)\n", "line 1"),
    ("(declare-const z Int)\n(declare-const z Int)\n", "line 2"),
    ("(assert (<= w 3))\n", "line 1: w"),
    ("(set-logic QF_NIA)\n", "line 1"),
    ("(push 1)\n", "line 1"),
    ("(declare-const z Int)\n(assert (<= 0 z 9))\n(assert (not (distinct z 3)))\n", "distinct"),
    ("(declare-const z Int)\n(assert (<= 0 z 9)))\n", "line 2"),
    ("(declare-const z Int)\n(assert (<= 0 z 9)\n", "line 2"),
    ("(declare-const z Int)\n(assert (<= 0 z -9))\n", "line 2"),
])
def test_unread_constructs_fail_with_their_place(tmp_path, text, needle):
    refused(tmp_path, text, needle)


# Scaled terms on either side, each bound once at a multiple of the factor and once just past it
@pytest.mark.parametrize("body, expected", [
    ("(assert (< (* 2 x) 8))", (0, 3)),
    ("(assert (< (* 2 x) 9))", (0, 4)),
    ("(assert (>= (* 2 x) 8))", (4, 10)),
    ("(assert (>= (* 2 x) 9))", (5, 10)),
    ("(assert (> (* 2 x) 8))", (5, 10)),
    ("(assert (> (* 2 x) 7))", (4, 10)),
    ("(assert (= (* 2 x) 8))", (4, 4)),
    ("(assert (= (* 2 x) 9))", None),
    ("(assert (<= 9 (* 3 x)))", (3, 10)),
    ("(assert (<= 10 (* 3 x)))", (4, 10)),
    ("(assert (< 9 (* 3 x)))", (4, 10)),
    ("(assert (< 8 (* 3 x)))", (3, 10)),
    ("(assert (>= 9 (* 3 x)))", (0, 3)),
    ("(assert (>= 8 (* 3 x)))", (0, 2)),
    ("(assert (> 9 (* 3 x)))", (0, 2)),
    ("(assert (> 10 (* 3 x)))", (0, 3)),
    ("(assert (= 9 (* 3 x)))", (3, 3)),
    ("(assert (= 10 (* 3 x)))", None),
    ("(assert (<= (* (- 2) x) (- 8)))", (4, 10)),
    ("(assert (<= (* (- 2) x) (- 9)))", (5, 10)),
    ("(assert (> (* (- 2) x) (- 8)))", (0, 3)),
    ("(assert (> (* (- 2) x) (- 9)))", (0, 4)),
    ("(assert (<= (* 2 x) (* 3 y)))\n(assert (= y 2))", (0, 3)),
    ("(assert (< (* 2 x) (* 3 y)))\n(assert (= y 2))", (0, 2)),
    ("(assert (>= (* 3 y) (* 2 x)))\n(assert (= y 4))", (0, 6)),
    ("(assert (> (* 3 y) (* 2 x)))\n(assert (= y 4))", (0, 5)),
    ("(assert (> (* 3 y) (* 2 x)))\n(assert (= y 3))", (0, 4)),
])
def test_scaled_comparisons_at_and_past_their_edge(tmp_path, body, expected):
    assert extremes(tmp_path, body) == expected


@pytest.mark.parametrize("text, needle", [
    ("(declare-const z Int)\n(assert (<= 0 z))\n(assert (<= (* 2 z) 7))\n", "z has no upper bound"),
    ("(declare-const z Int)\n(assert (<= z 9))\n(assert (>= (* 2 z) 1))\n", "z has no lower bound"),
    ("(declare-const z Int)\n(assert (<= z 9))\n(assert (>= (* (- 2) z) (- 7)))\n", "z has no lower bound"),
])
def test_a_scaled_comparison_is_no_bound(tmp_path, text, needle):
    # only a factor of 1 or -1 gives a bound, so a scaled one alone leaves the domain open
    refused(tmp_path, text, needle)


@pytest.mark.parametrize("comparison, truth", [
    ("(< 3 4)", True),
    ("(< 4 4)", False),
    ("(< 0 0)", False),
    ("(< (- 1) 0)", True),
    ("(<= 4 4)", True),
    ("(<= 5 4)", False),
    ("(> 5 4)", True),
    ("(> 4 4)", False),
    ("(>= 4 4)", True),
    ("(>= 3 4)", False),
    ("(= 4 4)", True),
    ("(= 5 4)", False),
    ("(< 1 2 2)", False),
    ("(< (* 2 x) (+ x x 1))", True),
    ("(< (* 2 x) (+ x x))", False),
    ("(> (+ x 3) (+ 3 x))", False),
    ("(>= (+ x 3) (+ 3 x))", True),
])
def test_constant_comparisons_at_and_past_their_edge(tmp_path, comparison, truth):
    # terms that cancel leave a comparison of constants, decided as the model is read
    assert extremes(tmp_path, f"(assert {comparison})") == ((0, 10) if truth else None)
    assert extremes(tmp_path, f"(assert (or {comparison} (<= x 2)))") == (0, 10 if truth else 2)


@pytest.mark.parametrize("body, expected", [
    ("(assert (<= (- x) (- 4)))", (4, 10)),
    ("(assert (<= (- x y) 1))", (0, 4)),
    ("(assert (<= (- x y 1) 1))", (0, 5)),
    ("(assert (>= (- 9 y x) 2))", (0, 4)),
    ("(assert (<= (- x 1 y 2) 0))", (0, 6)),
    ("(assert (>= (- 12 y 1 x) 0))", (0, 8)),
])
def test_minus_of_one_to_four_terms(tmp_path, body, expected):
    # every term after the first is subtracted
    assert extremes(tmp_path, body + "\n(assert (= y 3))") == expected


# Folders of models

def folder(tmp_path, models, listing=None):
    """A model folder with the given files and an orders.txt listing them in this order."""
    path = tmp_path / "models"
    path.mkdir()
    for name, text in models.items():
        (path / name).write_text(text)
    if listing is None:
        listing = "# candidates\n" + "".join(f"{name}  runs 1  gates\n" for name in models)
    (path / "orders.txt").write_text(listing)
    return path


def run_folder(tmp_path, path, *extra):
    answer = tmp_path / "answer.txt"
    return call([str(path), str(answer), *extra]), answer


def placed(width, wire):
    """A model whose least first objective is `width` and whose second, at that width, is `wire`."""
    return f"""\
(set-logic QF_LIA)
(declare-const sites Int)
(declare-const length Int)
(assert (and (<= 1 sites) (<= sites 20) (<= 0 length) (<= length 100)))
(assert (>= sites {width}))
(assert (>= (+ length sites) {wire + width}))
(minimize sites)
(minimize length)
"""


def random_clauses(variables, objectives=False, wire=0):
    """Random 3-SAT at 4.26 clauses a variable, drawn with seed 1: costly to settle either way.

    Alone, with ortools 9.15.6755 and seed 1, 150 variables are sat after 0.108 work units (0.130
    with the objectives of `placed`), 170 are unsat after 0.336, and 200 are unsat after 3.15 (1.73).
    """
    draw = random.Random(1)
    lines = [f"(declare-const v{index} Bool)" for index in range(variables)]
    for _ in range(int(4.26 * variables)):
        literals = [f"v{index}" if draw.random() < 0.5 else f"(not v{index})"
                    for index in draw.sample(range(variables), 3)]
        lines.append(f"(assert (or {' '.join(literals)}))")
    if objectives:
        lines += placed(1, wire).splitlines()[1:]
    return "\n".join(lines) + "\n"


UNSAT_PLACED = placed(5, 3) + "(assert (<= sites 4))\n"


def test_folder_keeps_the_narrowest_model(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": UNSAT_PLACED, "order_1.smt2": placed(5, 3), "order_2.smt2": placed(4, 9)})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "sat with order_2.smt2 (1 run), the best of 3 models (1 at its width)" in result.stdout
    fields = read_answer(answer)
    assert fields["status"] == "sat"
    assert fields["model"] == "order_2.smt2"
    assert fields["objective"] == {"0": "4", "1": "9"}
    assert (fields["value"]["sites"], fields["value"]["length"]) == ("4", "9")


@pytest.mark.parametrize("step", [-1, 0, 1])
def test_width_just_below_equal_and_above_the_best(tmp_path, step):
    # order b is `step` sites wider than order a, and it has the shorter wire, in both list orders
    for first, second in (("a.smt2", "b.smt2"), ("b.smt2", "a.smt2")):
        base = tmp_path / f"{step}_{first}"
        base.mkdir()
        path = folder(base, {"a.smt2": placed(6, 20), "b.smt2": placed(6 + step, 10)}, f"{first}  runs 1\n{second}  runs 1\n")
        result, answer = run_folder(base, path)
        assert result.returncode == 0, result.stderr
        fields = read_answer(answer)
        chosen = "a.smt2" if step > 0 else "b.smt2"
        assert fields["model"] == chosen, (step, first)
        assert fields["objective"]["0"] == str(min(6, 6 + step))
        assert fields["objective"]["1"] == ("20" if chosen == "a.smt2" else "10")
        assert f"({1 + (step == 0)} at its width)" in result.stdout


def test_equal_models_keep_the_earlier(tmp_path):
    for first, second in (("a.smt2", "c.smt2"), ("c.smt2", "a.smt2")):
        base = tmp_path / first
        base.mkdir()
        path = folder(base, {"a.smt2": placed(6, 20), "c.smt2": placed(6, 20)}, f"{first}  runs 1\n{second}  runs 1\n")
        result, answer = run_folder(base, path)
        assert result.returncode == 0, result.stderr
        assert read_answer(answer)["model"] == first


def test_folder_of_models_without_objectives_takes_the_first_sat(tmp_path):
    plain = "\n".join(line for line in LEX_MODEL.splitlines() if not line.startswith("(minimize"))
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": plain, "order_2.smt2": random_clauses(200)})
    result, answer = run_folder(tmp_path, path, "--limit", "0.5")
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["model"] == "order_1.smt2"
    assert fields["objective"] == {}


def both_ways(tmp_path, models):
    """Each listing order of a folder of two models, with what solve.py answered for it."""
    first, second = models
    for listing in ((first, second), (second, first)):
        base = tmp_path / listing[0]
        base.mkdir()
        result, answer = run_folder(base, folder(base, models, "".join(f"{name}  runs 1\n" for name in listing)))
        assert result.returncode == 0, result.stderr
        yield listing[0], result, read_answer(answer)


def test_folder_of_models_with_the_width_alone_keeps_the_earlier(tmp_path):
    narrow = "\n".join(line for line in placed(4, 9).splitlines() if line != "(minimize length)")
    for first, result, fields in both_ways(tmp_path, {"a.smt2": narrow, "c.smt2": narrow}):
        assert (fields["model"], fields["objective"]) == (first, {"0": "4"})
        assert "(2 at its width)" in result.stdout


def test_folder_models_must_share_their_objectives(tmp_path):
    plain = "\n".join(line for line in LEX_MODEL.splitlines() if not line.startswith("(minimize y"))
    path = folder(tmp_path, {"order_0.smt2": LEX_MODEL, "order_1.smt2": plain})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 1
    assert "order_1.smt2 has 1 objectives" in result.stderr
    assert not answer.exists()


def test_folder_all_unsat(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": UNSAT_MODEL})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "unsat in all 2 models of 1 run" in result.stdout
    assert status_without_values(answer) == "unsat"


def test_folder_stops_at_an_undecided_model(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": random_clauses(200), "order_1.smt2": LEX_MODEL})
    result, answer = run_folder(tmp_path, path, "--limit", "0.5")
    assert result.returncode == 0, result.stderr
    assert "limit at order_0.smt2 (1 run) of 2 models" in result.stdout
    assert status_without_values(answer) == "limit"


def test_folder_stops_at_an_undecided_model_after_a_sat_one(tmp_path):
    # order_0 is sat well within the limit, order_1 runs out of it, and order_2 would be narrower than order_0
    models = {"order_0.smt2": placed(6, 20), "order_1.smt2": random_clauses(200, objectives=True), "order_2.smt2": placed(4, 20)}
    result, answer = run_folder(tmp_path, folder(tmp_path, models), "--limit", "0.5")
    assert result.returncode == 0, result.stderr
    assert "limit at order_1.smt2 (1 run) of 3 models" in result.stdout
    assert status_without_values(answer) == "limit"


def work_alone(tmp_path, text):
    result, answer = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    return float(read_answer(answer)["work_used"])


def test_folder_limit_covers_the_models_together(tmp_path):
    # each copy fits in the limit alone, the two together do not
    alone = work_alone(tmp_path, random_clauses(170))
    assert alone > 0.01
    models = {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": random_clauses(170), "order_2.smt2": random_clauses(170)}
    listing = "order_1.smt2  runs 1\norder_2.smt2  runs 1\n"
    result, answer = run_folder(tmp_path, folder(tmp_path, models, listing), "--limit", f"{1.5 * alone:.6f}")
    assert result.returncode == 0, result.stderr
    assert "limit at order_2.smt2 (1 run) of 2 models" in result.stdout
    assert status_without_values(answer) == "limit"


def phase_work(path, below_width=None, below_later=None):
    """Work of one model's two phases, run as solve_orders runs them with the given bounds."""
    model = solve.Model(str(path))
    width_status, _, width = model.solve(20.0, 1, last=1, below=below_width)
    if width_status != "sat":
        return width, 0.0
    _, _, later = model.solve(20.0, 1, first=1, below=below_later, strict=True)
    return width, later


def test_folder_work_used_counts_every_model(tmp_path):
    # Each model gets a CP-SAT model of its own. order_0 is solved unbounded, placed(3, 5) is wider
    # than its bound, and order_2 beats order_0 by one unit of wire under the bound (1, 1).
    models = {"order_0.smt2": random_clauses(150, objectives=True, wire=1), "order_1.smt2": placed(3, 5),
              "order_2.smt2": random_clauses(150, objectives=True)}
    path = folder(tmp_path, models)
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["model"] == "order_2.smt2"

    runs = [phase_work(path / "order_0.smt2"), phase_work(path / "order_1.smt2", [1]),
            phase_work(path / "order_2.smt2", [1], [1])]
    width, later = sum(run[0] for run in runs), sum(run[1] for run in runs)
    assert min(runs[0] + runs[2]) > 0.01, runs
    assert abs(float(fields["work_used"]) - (width + later)) < 0.00001, (fields["work_used"], runs)
    assert f"work used {width + later:.6f} (width {width:.6f}, later {later:.6f})" in result.stdout


# The bound carried from order to order

def ranked(width, wire, contacts):
    """A model whose least objectives, one after another, are width, wire and contacts."""
    return f"""\
(set-logic QF_LIA)
(declare-const sites Int)
(declare-const length Int)
(declare-const cuts Int)
(assert (and (<= 1 sites) (<= sites 20) (<= 0 length) (<= length 100) (<= 0 cuts) (<= cuts 20)))
(assert (>= sites {width}))
(assert (>= (+ length sites) {wire + width}))
(assert (>= (+ cuts length) {contacts + wire}))
(minimize sites)
(minimize length)
(minimize cuts)
"""


@pytest.mark.parametrize("later, taken", [
    ((19, 5), True),   # one grid unit less wire
    ((20, 4), True),   # equal wire, one contact fewer
    ((20, 5), False),  # a tie keeps the earlier
    ((21, 0), False),  # more wire, whatever the contacts
    ((20, 6), False),  # equal wire, one contact more
])
def test_bound_takes_only_a_better_order(tmp_path, later, taken):
    best, other = ranked(6, 20, 5), ranked(6, *later)
    for first, _, fields in both_ways(tmp_path, {"best.smt2": best, "other.smt2": other}):
        expected = "other.smt2" if taken or (later == (20, 5) and first == "other.smt2") else "best.smt2"
        assert fields["model"] == expected, (later, first)
        assert (fields["objective"]["1"], fields["objective"]["2"]) == \
            tuple(map(str, later if expected == "other.smt2" else (20, 5)))

    # the bound alone, as the later of the two orders meets it
    path = tmp_path / "alone.smt2"
    path.write_text(other)
    model = solve.Model(str(path))
    status, reached, _ = model.solve(20.0, 1, last=1)
    assert (status, reached) == ("sat", [6])
    status, reached, _ = model.solve(20.0, 1, first=1, below=[20, 5], strict=True)
    assert (status, reached) == (("sat", list(later)) if taken else ("unsat", [])), later


def test_bound_on_the_width_keeps_ties_and_refuses_wider(tmp_path):
    for width, status in ((5, "sat"), (6, "sat"), (7, "unsat")):
        path = tmp_path / f"{width}.smt2"
        path.write_text(ranked(width, 20, 5))
        found, reached, _ = solve.Model(str(path)).solve(20.0, 1, last=1, below=[6])
        assert (found, reached) == (status, [width] if status == "sat" else []), width


def test_bound_of_the_wrong_length_is_refused(tmp_path):
    path = tmp_path / "model.smt2"
    path.write_text(ranked(6, 20, 5))
    for first, values in ((1, [20, 5, 0]), (1, []), (3, [1])):
        with pytest.raises(solve.ModelError, match="bound"):
            solve.Model(str(path)).solve(20.0, 1, first=first, below=values, strict=True)


def guarded(width, wire, variables, costly=("width", "wire")):
    """A model at `width` sites and `wire` units whose own least width or wire, where `costly` says
    so, needs a proof that random 3-SAT of `variables` is unsat: below width + 2 or wire + 2, the
    clauses must all hold. A bound below `width` or `wire` ends it at once."""
    draw = random.Random(1)
    lines = ["(set-logic QF_LIA)", "(declare-const sites Int)", "(declare-const length Int)",
             "(assert (and (<= 1 sites) (<= sites 20) (<= 0 length) (<= length 100)))",
             f"(assert (>= sites {width}))", f"(assert (>= length {wire}))"]
    for objective, term, floor in (("width", "sites", width), ("wire", "length", wire)):
        if objective not in costly:
            continue
        lines.append(f"(declare-const free_{objective} Bool)")
        lines.append(f"(assert (or free_{objective} (>= {term} {floor + 2})))")
        lines += [f"(declare-const {objective}{index} Bool)" for index in range(variables)]
        for _ in range(int(4.26 * variables)):
            literals = [f"{objective}{index}" if draw.random() < 0.5 else f"(not {objective}{index})"
                        for index in draw.sample(range(variables), 3)]
            lines.append(f"(assert (or {' '.join(literals)} (not free_{objective})))")
    lines += ["(minimize sites)", "(minimize length)"]
    return "\n".join(lines) + "\n"


def test_an_order_that_cannot_beat_the_best_ends_early(tmp_path):
    # Alone, the guarded order needs more than the limit to settle its own least wire (or width).
    # After order_0 (1 site, wire 3) the bound ends it at once, in both phases.
    for costly, hard in (("wire", guarded(1, 3, 200, ("wire",))), ("width", guarded(2, 0, 200, ("width",)))):
        base = tmp_path / costly
        base.mkdir()
        alone, answer = run(base, hard, "--limit", "0.5")
        assert alone.returncode == 0, alone.stderr
        assert status_without_values(answer) == "limit", costly
        path = folder(base, {"order_0.smt2": placed(1, 3), "order_1.smt2": hard})
        result, answer = run_folder(base, path, "--limit", "0.5")
        assert result.returncode == 0, result.stderr
        fields = read_answer(answer)
        assert fields["model"] == "order_0.smt2", costly
        assert float(fields["work_used"]) < 0.05, (costly, fields["work_used"])


def test_both_phases_count_against_one_limit(tmp_path):
    # Each phase of the guarded model fits in the limit alone, and the two together do not.
    hard = guarded(1, 0, 170)
    path = folder(tmp_path, {"order_0.smt2": hard})
    width, later = phase_work(path / "order_0.smt2")
    assert width > 0.05 and later > 0.05, (width, later)
    limit = max(width, later) + 0.5 * min(width, later)
    assert limit < width + later
    result, answer = run_folder(tmp_path, path, "--limit", f"{limit:.6f}")
    assert result.returncode == 0, result.stderr
    assert "limit at order_0.smt2 (1 run) of 1 models" in result.stdout
    assert status_without_values(answer) == "limit"


@pytest.mark.parametrize("first", ["width", "later"])
def test_folder_limit_just_at_and_past_its_work(tmp_path, first):
    # b needs a proof of its least wire. a needs one of its least width (3 sites, wider than b) or,
    # at the width of b, one of its least wire. Each proof takes about 0.29 units.
    costly = ("width", "wire") if first == "width" else ("wire",)
    models = {"a.smt2": guarded(1, 3, 170, costly), "b.smt2": guarded(1, 0, 170, ("wire",))}
    path = folder(tmp_path, models)
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["model"] == "b.smt2"
    work = float(fields["work_used"])
    width, later = map(float, re.search(r"\(width ([0-9.]+), later ([0-9.]+)\)", result.stdout).groups())
    assert (width > 0.2) == (first == "width") and later > 0.2, result.stdout

    for step, status in ((0.0001, "sat"), (-0.0001, "limit")):
        base = tmp_path / status
        base.mkdir()
        result, answer = run_folder(base, path, "--limit", f"{work + step:.6f}")
        assert result.returncode == 0, result.stderr
        assert read_answer(answer)["status"] == status, step
        if status == "limit":
            assert "limit at b.smt2 (1 run) of 2 models" in result.stdout


SITES = "(set-logic QF_LIA)\n(declare-const sites Int)\n(assert (<= 1 sites 20))\n(minimize sites)\n"


def covered(before):
    """The model `before` with one more objective last: the least vertex cover of a random graph of
    80 nodes and 240 edges, drawn with seed 1.

    With ortools 9.15.6755 and seed 1, CP-SAT finds a cover at once and still has no proof of the
    least one after 2 work units, so it stops at the limit with status FEASIBLE.
    """
    draw = random.Random(1)
    lines = [f"(declare-const c{index} Int)\n(assert (<= 0 c{index} 1))" for index in range(80)]
    for _ in range(240):
        one, other = draw.sample(range(80), 2)
        lines.append(f"(assert (>= (+ c{one} c{other}) 1))")
    lines.append(f"(minimize (+ {' '.join(f'c{index}' for index in range(80))}))")
    return before + "\n".join(lines) + "\n"


@pytest.mark.parametrize("where", ["file", "width", "later"])
def test_a_feasible_answer_at_the_limit_is_no_optimum(tmp_path, where):
    text = covered("(set-logic QF_LIA)\n" if where == "width" else SITES)
    path = tmp_path / "alone.smt2"
    path.write_text(text)
    model = solve.Model(str(path))
    _, _, used = model.solve(0.05, 1, last=len(model.objectives) - 1)
    status, _ = model.run(model.objectives[-1], 0.05 - used, 1)
    assert status == cp_model.FEASIBLE

    if where == "file":
        result, answer = run(tmp_path, text, "--limit", "0.05")
    else:
        result, answer = run_folder(tmp_path, folder(tmp_path, {"order_0.smt2": text}), "--limit", "0.05")
        assert "limit at order_0.smt2 (1 run) of 1 models" in result.stdout
    assert result.returncode == 0, result.stderr
    assert status_without_values(answer) == "limit"
    assert read_answer(answer)["objective"] == {}


@pytest.mark.parametrize("where", ["file", "folder"])
def test_objectives_of_one_model_share_the_limit(tmp_path, where):
    # The least wire takes a proof of about 0.29 units and the cover is never proved, so the cover
    # gets only what the wire left. CP-SAT checks its limit between steps, so a run may go a little
    # past it.
    text = covered(guarded(1, 3, 170, ("wire",)))
    path = tmp_path / "alone.smt2"
    path.write_text(text)
    status, reached, used = solve.Model(str(path)).solve(20.0, 1, last=2)
    assert (status, reached) == ("sat", [1, 5]) and used > 0.2, used

    if where == "file":
        result, answer = run(tmp_path, text, "--limit", "0.5")
    else:
        result, answer = run_folder(tmp_path, folder(tmp_path, {"order_0.smt2": text}), "--limit", "0.5")
    assert result.returncode == 0, result.stderr
    assert status_without_values(answer) == "limit"
    assert float(read_answer(answer)["work_used"]) < 0.5 * 1.02


def test_folder_listing_faults_fail(tmp_path):
    cases = {
        "no_listing": None,
        "empty": "# nothing\n",
        "absent_file": "order_0.smt2  runs 1\norder_9.smt2  runs 1\n",
        "outside": "../order_0.smt2  runs 1\n",
        "not_a_model": "orders.txt  runs 1\n",
        "no_run_count": "order_0.smt2  A B\n",
        "run_count_zero": "order_0.smt2  runs 0\n",
        "run_count_garbled": "order_0.smt2  runs two\n",
        "refused_without_reason": "order_0.smt2  runs 1\nrefused  runs 1  A [B/C] Y\n",
    }
    for name, listing in cases.items():
        base = tmp_path / name
        base.mkdir()
        stale = base / "answer.txt"
        stale.write_text("status sat\n")
        path = folder(base, {"order_0.smt2": LEX_MODEL}, listing or "")
        if listing is None:
            (path / "orders.txt").unlink()
        result, answer = run_folder(base, path)
        assert result.returncode == 1, (name, result.stderr)
        assert "orders.txt" in result.stderr, (name, result.stderr)
        assert not answer.exists(), name


def test_folder_with_a_garbled_model_fails(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": "(declare-const x Int)\n(assert (<= x 3)\n"})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 1
    assert "order_1.smt2" in result.stderr
    assert not answer.exists()


def test_later_lp_gives_the_same_answer(tmp_path):
    # The full LP in the later runs changes how CP-SAT proves, never what an optimum is
    text = guarded(1, 3, 30, ("wire",))
    answers = []
    for flag in ([], ["--later-lp"]):
        base = tmp_path / ("full" if flag else "default")
        base.mkdir()
        result, answer = run(base, text, *flag)
        assert result.returncode == 0, result.stderr
        fields = read_answer(answer)
        answers.append((fields["status"], fields["objective"]))
    assert answers[0] == answers[1] == ("sat", {"0": "1", "1": "3"})


# Run counts

def listed(entries):
    """orders.txt text of (file, run count) entries; a file of None is an order refused before the solver."""
    return "".join(f"{name}  runs {runs}  A [B] Y\n" if name else f"refused  runs {runs}  A [B/C] Y  # no room\n"
                   for name, runs in entries)


def test_next_run_count_only_where_the_fewest_are_unsat(tmp_path):
    # one run unsat: the answer has two runs, whichever count is listed first
    models = {"order_0.smt2": UNSAT_PLACED, "order_1.smt2": UNSAT_PLACED, "order_2.smt2": placed(4, 9)}
    for name, entries in (("fewest_first", [("order_0.smt2", 1), ("order_1.smt2", 1), ("order_2.smt2", 2)]),
                          ("fewest_last", [("order_2.smt2", 2), ("order_0.smt2", 1), ("order_1.smt2", 1)])):
        base = tmp_path / name
        base.mkdir()
        result, answer = run_folder(base, folder(base, models, listed(entries)))
        assert result.returncode == 0, result.stderr
        assert "sat with order_2.smt2 (2 runs), the best of 1 models (1 at its width) after 2 unsat models of fewer runs," \
            in result.stdout, name
        assert read_answer(answer)["model"] == "order_2.smt2"

    # one run sat though wider: the narrower order of two runs is never solved
    models = {"order_0.smt2": placed(6, 20), "order_1.smt2": placed(4, 9)}
    for name, entries in (("wide_first", [("order_0.smt2", 1), ("order_1.smt2", 2)]),
                          ("wide_last", [("order_1.smt2", 2), ("order_0.smt2", 1)])):
        base = tmp_path / name
        base.mkdir()
        result, answer = run_folder(base, folder(base, models, listed(entries)))
        assert result.returncode == 0, result.stderr
        assert "sat with order_0.smt2 (1 run), the best of 1 models" in result.stdout, name
        assert "fewer runs" not in result.stdout
        assert read_answer(answer)["objective"] == {"0": "6", "1": "20"}


def test_a_limit_in_the_fewest_runs_stops_the_run(tmp_path):
    models = {"order_0.smt2": random_clauses(200), "order_1.smt2": placed(4, 9)}
    result, answer = run_folder(tmp_path, folder(tmp_path, models, listed([("order_0.smt2", 1), ("order_1.smt2", 2)])),
                                "--limit", "0.5")
    assert result.returncode == 0, result.stderr
    assert "limit at order_0.smt2 (1 run) of 1 models" in result.stdout
    assert status_without_values(answer) == "limit"


def test_refused_orders_are_counted_and_named(tmp_path):
    base = tmp_path / "some"
    base.mkdir()
    entries = [(None, 1), ("order_0.smt2", 2), (None, 2)]
    result, answer = run_folder(base, folder(base, {"order_0.smt2": placed(4, 9)}, listed(entries)))
    assert result.returncode == 0, result.stderr
    assert "sat with order_0.smt2 (2 runs), the best of 1 models (1 at its width), 2 orders refused before the solver," \
        in result.stdout
    assert "reason" not in read_answer(answer)

    base = tmp_path / "all"
    base.mkdir()
    result, answer = run_folder(base, folder(base, {}, listed([(None, 1), (None, 2)])))
    assert result.returncode == 0, result.stderr
    assert "unsat in all 0 models of 1 and 2 runs, 2 orders refused before the solver," in result.stdout
    fields = read_answer(answer)
    assert fields["status"] == "unsat"
    assert fields["reason"] == "2 orders refused before the solver, the first because its no room"
