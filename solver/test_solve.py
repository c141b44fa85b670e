import os
import subprocess
import sys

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


def run(tmp_path, text, *extra):
    model = tmp_path / "model.smt2"
    answer = tmp_path / "answer.txt"
    if text is not None:
        model.write_text(text)
    result = subprocess.run(
        [sys.executable, SOLVE, str(model), str(answer), *extra],
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result, answer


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
    result, answer = run(tmp_path, LEX_MODEL)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"solve {tmp_path / 'model.smt2'}: sat, rlimit used ")
    fields = read_answer(answer)
    assert fields["status"] == "sat"
    assert int(fields["rlimit_used"]) > 0
    assert fields["objective"] == {"0": "0", "1": "10"}
    assert fields["value"]["x"] == "0"
    assert fields["value"]["y"] == "10"
    assert fields["value"]["brk"] == "false"
    # declared but unused, still reported; labels are not constants
    assert set(fields["value"]) == {"x", "y", "spare", "brk"}
    int(fields["value"]["spare"])


def test_unsat(tmp_path):
    result, answer = run(tmp_path, UNSAT_MODEL)
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["status"] == "unsat"
    assert fields["value"] == {}
    assert "unsat" in result.stdout


def test_tiny_rlimit_is_never_sat(tmp_path):
    result, answer = run(tmp_path, LEX_MODEL, "--rlimit", "1")
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["status"] in ("rlimit", "unknown")
    assert fields["value"] == {}
    assert fields["objective"] == {}


def test_missing_model_fails(tmp_path):
    stale = tmp_path / "answer.txt"
    stale.write_text("status sat\n")
    result, answer = run(tmp_path, None)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not answer.exists()


def test_unreadable_model_fails(tmp_path):
    result, answer = run(tmp_path, "(declare-const x Int)\n(assert (<= x 3)\n")
    assert result.returncode != 0
    assert "line" in result.stderr
    assert not answer.exists()


def test_zero_rlimit_refused(tmp_path):
    result, answer = run(tmp_path, LEX_MODEL, "--rlimit", "0")
    assert result.returncode != 0
    assert not answer.exists()


def folder(tmp_path, models, listing=None):
    """A model folder with the given files and an orders.txt listing them in this order."""
    path = tmp_path / "models"
    path.mkdir()
    for name, text in models.items():
        (path / name).write_text(text)
    if listing is None:
        listing = "# candidates\n" + "".join(f"{name}  gates\n" for name in models)
    (path / "orders.txt").write_text(listing)
    return path


def run_folder(tmp_path, path, *extra):
    answer = tmp_path / "answer.txt"
    result = subprocess.run(
        [sys.executable, SOLVE, str(path), str(answer), *extra], capture_output=True, text=True, timeout=120
    )
    return result, answer


# x is the first objective, and here it can go no lower than 3
WIDE_MODEL = LEX_MODEL.replace("(and (<= 0 x) (<= x 10))", "(and (<= 3 x) (<= x 10))")
assert WIDE_MODEL != LEX_MODEL


def pigeon_model(holes):
    """holes + 1 pigeons, each in one of `holes` holes, no two in the same hole: unsat, and costly to show.

    Alone, with z3 5.5.0.0 and seed 1, six holes take 17,221 units and eight take 694,961. WIDE_MODEL
    takes 974.
    """
    pigeons = range(holes + 1)
    lines = [f"(declare-const p{p}h{h} Bool)" for p in pigeons for h in range(holes)]
    lines += [f"(assert (or {' '.join(f'p{p}h{h}' for h in range(holes))}))" for p in pigeons]
    pairs = [(a, b) for a in pigeons for b in pigeons if a < b]
    lines += [f"(assert (not (and p{a}h{h} p{b}h{h})))" for h in range(holes) for a, b in pairs]
    return "\n".join(lines) + "\n(check-sat)\n"


def test_folder_keeps_the_narrowest_model(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": WIDE_MODEL, "order_2.smt2": LEX_MODEL})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "sat with order_2.smt2, the narrowest of 3 models" in result.stdout
    fields = read_answer(answer)
    assert fields["status"] == "sat"
    assert fields["model"] == "order_2.smt2"
    assert (fields["value"]["x"], fields["value"]["y"]) == ("0", "10")
    assert fields["objective"] == {"0": "0", "1": "10"}
    assert int(fields["rlimit_used"]) > 0


def test_folder_narrowest_wins_from_either_place(tmp_path):
    # unequal widths in both orders, then equal widths, where the earlier model is kept
    for first, second, chosen in (("a.smt2", "b.smt2", "b.smt2"), ("b.smt2", "a.smt2", "b.smt2"),
                                  ("a.smt2", "c.smt2", "a.smt2"), ("c.smt2", "a.smt2", "c.smt2")):
        base = tmp_path / f"{first}_{second}"
        base.mkdir()
        path = folder(base, {"a.smt2": WIDE_MODEL, "b.smt2": LEX_MODEL, "c.smt2": WIDE_MODEL}, f"{first}\n{second}\n")
        result, answer = run_folder(base, path)
        assert result.returncode == 0, result.stderr
        fields = read_answer(answer)
        assert fields["model"] == chosen, (first, second)
        assert fields["value"]["x"] == ("0" if chosen == "b.smt2" else "3")


def test_folder_takes_a_model_without_objectives_as_it_is(tmp_path):
    plain = "\n".join(line for line in LEX_MODEL.splitlines() if not line.startswith("(minimize"))
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": plain, "order_2.smt2": LEX_MODEL})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["model"] == "order_1.smt2"
    assert fields["objective"] == {}


def test_folder_all_unsat(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": UNSAT_MODEL, "order_1.smt2": UNSAT_MODEL})
    result, answer = run_folder(tmp_path, path)
    assert result.returncode == 0, result.stderr
    assert "unsat in all 2 models" in result.stdout
    assert status_without_values(answer) == "unsat"


def test_folder_stops_at_an_undecided_model(tmp_path):
    path = folder(tmp_path, {"order_0.smt2": LEX_MODEL, "order_1.smt2": UNSAT_MODEL})
    result, answer = run_folder(tmp_path, path, "--rlimit", "1")
    assert result.returncode == 0, result.stderr
    assert "at order_0.smt2 of 2 models" in result.stdout
    assert status_without_values(answer) in ("rlimit", "unknown")


def test_folder_stops_at_an_undecided_model_after_a_sat_one(tmp_path):
    # order_0 is sat well within the limit, order_1 runs out of it, and order_2 would be narrower than order_0
    models = {"order_0.smt2": WIDE_MODEL, "order_1.smt2": pigeon_model(8), "order_2.smt2": LEX_MODEL}
    result, answer = run_folder(tmp_path, folder(tmp_path, models), "--rlimit", "20000")
    assert result.returncode == 0, result.stderr
    assert "rlimit at order_1.smt2 of 3 models" in result.stdout
    assert status_without_values(answer) == "rlimit"


def test_folder_rlimit_covers_the_models_together(tmp_path):
    # each copy fits in the limit alone, the two together do not
    models = {"order_0.smt2": pigeon_model(6), "order_1.smt2": pigeon_model(6)}
    result, answer = run_folder(tmp_path, folder(tmp_path, models), "--rlimit", "26000")
    assert result.returncode == 0, result.stderr
    assert "rlimit at order_1.smt2 of 2 models" in result.stdout
    assert status_without_values(answer) == "rlimit"


def test_folder_rlimit_used_counts_every_model(tmp_path):
    # The first model of a folder starts in a fresh process, as it does alone, so it takes the same
    # units, and the second adds to them. A later model's units depend on what ran before it in the
    # process, so the total is not compared with a sum of runs alone.
    alone, alone_answer = run(tmp_path, pigeon_model(6))
    assert alone.returncode == 0, alone.stderr
    first = int(read_answer(alone_answer)["rlimit_used"])
    models = {"order_0.smt2": pigeon_model(6), "order_1.smt2": LEX_MODEL}
    result, answer = run_folder(tmp_path, folder(tmp_path, models))
    assert result.returncode == 0, result.stderr
    fields = read_answer(answer)
    assert fields["model"] == "order_1.smt2"
    assert int(fields["rlimit_used"]) > first, (fields["rlimit_used"], first)


def test_folder_listing_faults_fail(tmp_path):
    cases = {
        "no_listing": None,
        "empty": "# nothing\n",
        "absent_file": "order_0.smt2\norder_9.smt2\n",
        "outside": "../order_0.smt2\n",
        "not_a_model": "orders.txt\n",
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
