import csv
import re
import subprocess
from pathlib import Path

import pytest

import benchrun

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
POST = HERE / "disturb.py"
DECK = HERE / "disturb.sp"
STATES = ("qn_high", "qn_low")


# ---------------------------------------------------------------- the post script

def log_text(figures):
    """run.log as the deck writes it, from {state: fF}."""
    lines = ["Note: No compatibility mode selected!", "qn_end              =  1.200005e+00",
             "disturb: qnhigh 1 trial 0 cnode 1E-15 qn_end 1.2 outcome 1"]
    for state in STATES:
        lines.append(f"{state}_max_load_ff = {figures[state]:g}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def run_post(folder, text=None, env_dir=True):
    return benchrun.run_post(POST, folder, text, env_dir)


@pytest.mark.parametrize("weaker", STATES)
def test_least_state(tmp_path, weaker):
    figures = {state: 211.84 for state in STATES}
    figures[weaker] = 44.0031
    rc, printed, err = run_post(tmp_path, log_text(figures))
    assert rc == 0, err
    assert printed == {"max_load_ff": 44.0031}
    assert f"weaker state {weaker}," in err, err


def faulty(kind):
    """A run.log with one fault of the given kind, and the words its message must hold."""
    text = log_text({"qn_high": 44.0031, "qn_low": 211.84})
    line = "qn_high_max_load_ff = 44.0031"
    if kind == "flips_at_floor":
        said = "disturb: qn_high_max_load_ff has no value: the latch flips at the floor"
        return text.replace(line, said), ["missing", "qn_high_max_load_ff", "flips at the floor"]
    if kind == "undecided":
        said = "disturb: qn_high_max_load_ff has no value: the search is undecided"
        return text.replace(line, said), ["missing", "qn_high_max_load_ff", "undecided"]
    if kind == "zero":
        return text.replace(line, "qn_high_max_load_ff = 0"), ["not positive", "qn_high_max_load_ff"]
    if kind == "garbled":
        return text.replace(line, "qn_high_max_load_ff = 4.4e1.5"), ["garbled", "qn_high_max_load_ff"]
    if kind == "no_value":
        return text.replace(line, "qn_high_max_load_ff ="), ["garbled", "qn_high_max_load_ff"]
    if kind == "duplicated":
        return text.replace(line, line + "\nqn_high_max_load_ff = 30"), ["duplicated", "qn_high_max_load_ff"]
    if kind == "empty":
        return "", ["missing", "qn_high_max_load_ff", "qn_low_max_load_ff"]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["flips_at_floor", "undecided", "zero", "garbled", "no_value",
                                  "duplicated", "empty"])
def test_bad_input_fails(tmp_path, kind):
    text, words = faulty(kind)
    rc, printed, err = run_post(tmp_path, text)
    assert rc == 1
    assert printed == {}, "a faulty run.log must give no figure"
    for word in words:
        assert word in err, f"message lacks {word!r}: {err}"


def test_no_run_log_fails(tmp_path):
    rc, printed, err = run_post(tmp_path)
    assert rc == 1 and printed == {} and "run.log" in err


# ---------------------------------------------------------------- the bench through signoff

CORNER = "typ_1p20V_25C"
VDD = 1.2
NETLISTS = ("urf_latch_1.spice", "urf_tgmux2_1.spice")
CONFIG_INCLUDE = 'include = "signoff/urf_cells.limits.toml"'
CONFIG_DECK = 'deck = "benches/disturb.sp"'
FLOOR = "set floor = 1e-15"
CEILING = "set ceiling = 3e-12"
MEASURE = "meas tran qn_end find v(qn) at=$tjudge"


def bench_copy(folder, old, new):
    """A copy of the deck with one line changed, and a copy of the configuration that runs it."""
    deck = DECK.read_text()
    assert deck.count(old) == 1, f"{DECK} no longer holds {old!r} once"
    (folder / "disturb.sp").write_text(deck.replace(old, new))
    config = (ROOT / benchrun.CONFIG).read_text()
    for line in (CONFIG_INCLUDE, CONFIG_DECK):
        assert config.count(line) == 1, f"{benchrun.CONFIG} no longer holds {line!r} once"
    config = config.replace(CONFIG_INCLUDE, f'include = "{ROOT / "signoff/urf_cells.limits.toml"}"')
    config = config.replace(CONFIG_DECK, f'deck = "{folder / "disturb.sp"}"')
    (folder / "config.toml").write_text(config)
    return folder / "config.toml"


def sim(folder, config=None):
    """(exit code, run.log text, {row: value}, signoff's output) of bench disturb at the typical
    corner without mismatch."""
    out = folder / "out"
    done = subprocess.run(["signoff", "sim", str(config or ROOT / benchrun.CONFIG), "disturb",
                           "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    said = done.stdout + done.stderr
    log = out / "spec" / "disturb" / CORNER / "run.log"
    assert log.is_file(), f"signoff sim left no run.log:\n{said}"
    with open(out / "spec" / "values.csv", newline="") as handle:
        values = {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["where"] == CORNER}
    return done.returncode, log.read_text(), values, said


def state_figures(text):
    """{state: fF} as the deck printed them, each once."""
    figures = {}
    for state, value in re.findall(r"^(qn_high|qn_low)_max_load_ff = (\S+)$", text, re.M):
        assert state not in figures, f"{state} printed twice"
        figures[state] = float(value)
    return figures


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The product's bench at the typical corner: ({state: fF}, max_load_ff as signoff judged it)."""
    benchrun.tools(NETLISTS)
    rc, text, values, said = sim(tmp_path_factory.mktemp("typical"))
    figures = state_figures(text)
    assert set(figures) == set(STATES) and "latch_disturb" in values, said
    return figures, values["latch_disturb"]


def own_transient(folder, ngspice, pdk, state, cnode):
    """QN at the end of one plain transient of the latch read onto cnode at the opposite level."""
    high = state == "qn_high"
    opposite = 0 if high else VDD
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    deck = [f"disturb check, {state}, cnode {cnode:.6g}",
            f".lib {models}/cornerMOSlv.lib mos_tt",
            ".temp 25",
            ".option reltol=1e-4",
            *(f".include {benchrun.EXTRACTED / name}" for name in NETLISTS),
            f"vsup sup 0 {VDD}",
            f"vd d 0 {opposite}",
            f"vopp opp 0 {opposite}",
            f"vwl wl 0 pulse({VDD} 0 500p 60p 60p 1 2)",
            f"vwlb wlb 0 pulse(0 {VDD} 500p 60p 60p 1 2)",
            f"vsel sel 0 pulse(0 {VDD} 1.5n 60p 60p 1 2)",
            "xlatch d wl wlb qn sup 0 urf_latch_1",
            "xleaf opp qn sel y sup 0 urf_tgmux2_1",
            f"cnode y 0 {cnode:.6g}",
            ".tran 10p 20n 0 100p",
            ".meas tran qn_end find v(qn) at=19.9n",
            ".control", "set num_threads=1", ".endc", ".end"]
    name = f"{state}_{cnode * 1e15:.4g}f.sp"
    (folder / name).write_text("\n".join(deck) + "\n")
    done = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {name}:\n{out[-2000:]}"
    values = re.findall(r"^qn_end\s*=\s*(\S+)", out, re.M)
    assert len(values) == 1, f"{name}: measure qn_end gave {values}:\n{out[-2000:]}"
    return float(values[0])


@pytest.mark.parametrize("state", STATES)
def test_search_matches_own_transient(tmp_path, typical, state):
    ngspice, pdk = benchrun.tools(NETLISTS)
    figures, judged = typical
    assert judged == pytest.approx(min(figures.values()), rel=1e-6)
    figure = figures[state] * 1e-15
    # Inside the limits, or the figure is a limit and says nothing of the cliff
    assert 1e-15 < figure < 3e-12, figures

    benchrun.spiceinit(tmp_path, pdk)
    own = 1 if state == "qn_high" else 0
    below = own_transient(tmp_path, ngspice, pdk, state, 0.95 * figure)
    above = own_transient(tmp_path, ngspice, pdk, state, 1.05 * figure)
    assert abs(below - own * VDD) < 0.1 * VDD, f"{state} flips at 0.95 x {figure:g} F: QN {below:g} V"
    assert abs(above - (1 - own) * VDD) < 0.1 * VDD, f"{state} holds at 1.05 x {figure:g} F: QN {above:g} V"


def test_holds_at_ceiling_reports_it(tmp_path, typical):
    figures, _ = typical
    ceiling = float(f"{0.95 * figures['qn_high']:.4g}")
    config = bench_copy(tmp_path, CEILING, f"set ceiling = {ceiling:g}e-15")
    rc, text, values, said = sim(tmp_path, config)
    assert state_figures(text) == {state: pytest.approx(ceiling, rel=1e-9) for state in STATES}, said
    assert values["latch_disturb"] == pytest.approx(ceiling, rel=1e-9), said
    assert text.count("holds at the ceiling") == 2, text[-3000:]


def test_flips_at_floor_fails(tmp_path, typical):
    figures, _ = typical
    floor = float(f"{1.05 * figures['qn_high']:.4g}")
    config = bench_copy(tmp_path, FLOOR, f"set floor = {floor:g}e-15")
    rc, text, values, said = sim(tmp_path, config)
    assert rc != 0 and values == {}, said
    assert "qn_high_max_load_ff has no value: the latch flips at the floor" in text
    assert "qn_high_max_load_ff =" not in text
    assert "flips at the floor" in said


def test_failed_measure_fails(tmp_path):
    config = bench_copy(tmp_path, MEASURE, "meas tran qn_end find v(qn) at=1")
    rc, text, values, said = sim(tmp_path, config)
    assert rc != 0 and values == {}, said
    assert state_figures(text) == {}
    assert "qn_end" in said


def test_undecided_fails(tmp_path):
    # QN high ends at half the rail, neither held nor flipped
    config = bench_copy(tmp_path, MEASURE, MEASURE + "\n    let qn_end = qn_end / 2")
    rc, text, values, said = sim(tmp_path, config)
    assert rc != 0 and values == {}, said
    assert "qn_high_max_load_ff has no value: the search is undecided" in text
    assert "qn_high_max_load_ff =" not in text
