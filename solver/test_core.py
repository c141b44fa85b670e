import os
import subprocess
import sys

from test_solve import LEX_MODEL, UNSAT_MODEL

CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core.py")

# x >= 5 and x <= 3 clash; y's bound plays no part
THREE = """\
(declare-const x Int)
(declare-const y Int)
(assert (! (<= 5 x) :named low))
(assert (! (<= y 9) :named spare))
(assert (! (<= x 3) :named high))
(check-sat)
"""


def run(tmp_path, text):
    model = tmp_path / "model.smt2"
    if text is not None:
        model.write_text(text)
    return subprocess.run([sys.executable, CORE, str(model)], capture_output=True, text=True, timeout=120)


def test_core_names_the_clash_only(tmp_path):
    for text in (THREE, UNSAT_MODEL):
        result = run(tmp_path, text)
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == ["high", "low"]


def test_sat_missing_and_garbled_models_fail(tmp_path):
    sat = "\n".join(line for line in LEX_MODEL.splitlines() if not line.startswith("(assert (not"))
    for text, needle in (
        (sat, "is sat"),
        (None, "model.smt2"),
        ("(declare-const x Int)\n(assert (<= x 3))\n", "not a named assertion"),
        ("(declare-const x Int)\n", "no named assertion"),
        ("(declare-const x Int)\n(assert (! (<= x :named a))\n", "model.smt2"),
    ):
        result = run(tmp_path, text)
        assert result.returncode == 1, (needle, result.stdout)
        assert needle in result.stderr, result.stderr
