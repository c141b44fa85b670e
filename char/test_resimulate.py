import os
import re
from pathlib import Path

import pytest

import resimulate as command
from characterise import read_corners
from libread import parse
from measure import Corner
from ngspice import Pool
from resimulate import (CONVERGED_PS, FLOOR_PS, LOAD_PF, STEPS_PS, TOLERANCE, ResimError, Run, compare, converged,
                        evaluate, figures, plan, resimulate, slowest, states, within)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("urf_nand4_1", "urf_tgmux2_1", "urf_latch_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
LIMITS = ROOT / "signoff" / "urf_cells.limits.toml"
NETLISTS = ROOT / "build" / "extracted"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def committed(corner="typ_1p20V_25C"):
    return (ROOT / "lib" / f"urf_{corner}.lib").read_text()


def netlists(tmp_path):
    """Stand-in netlists that hold only the subcircuit lines, for plans that run nothing."""
    for cell, ports in (("urf_nand4_1", "A B C D Y VDD VSS"), ("urf_tgmux2_1", "A0 A1 S Y VDD VSS"),
                        ("urf_latch_1", "D WL WLB QN VDD VSS")):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    return tmp_path


# Tolerance and convergence limits, just inside and just past

@pytest.mark.parametrize("sign", [1, -1])
def test_within_five_percent_above_the_floor(sign):
    reference = 100.0
    assert within(reference + sign * (TOLERANCE * reference - 0.01), reference)
    assert not within(reference + sign * (TOLERANCE * reference + 0.01), reference)


@pytest.mark.parametrize("sign", [1, -1])
def test_within_two_ps_below_the_floor(sign):
    reference = 20.0
    assert within(reference + sign * (FLOOR_PS - 0.01), reference)
    assert not within(reference + sign * (FLOOR_PS + 0.01), reference)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_halving_the_step_may_move_a_figure_by_half_a_ps(order):
    pair = (50.0, 50.0 + CONVERGED_PS - 0.01)
    assert converged(*(pair[index] for index in order))
    pair = (50.0, 50.0 + CONVERGED_PS + 0.01)
    assert not converged(*(pair[index] for index in order))


# Figures of one run

def run_values(delay=40.0, slew=60.0, moved=0.0, off=0.0):
    values = {}
    for step in range(len(STEPS_PS)):
        for edge in ("rise", "fall"):
            values[f"delay_{edge}_{step}"] = (delay + (moved if step else 0.0)) * 1e-12
            values[f"slew_{edge}_{step}"] = slew * 1e-12
            values[f"off_{edge}_{step}"] = off
    return values


def nand4_run(slew=0.0966):
    return Run("urf_nand4_1", "x.spice", ("A", "B", "C", "D", "Y", "VDD", "VSS"), TYPICAL, "A", "Y",
               (("B", 1), ("C", 1), ("D", 1)), 1, 0, slew)


def test_figures_are_those_of_the_finer_step():
    found = figures(nand4_run(), run_values(moved=0.4))
    assert found["rise"] == pytest.approx((40.4, 60.0))


def test_figure_that_moves_when_the_step_is_halved_fails():
    with pytest.raises(ResimError, match="moves from 40.00 to 40.51 ps when the step is halved"):
        figures(nand4_run(), run_values(moved=CONVERGED_PS + 0.01))


def test_output_that_has_not_settled_fails():
    with pytest.raises(ResimError, match="has not settled"):
        figures(nand4_run(), run_values(off=0.011))


def test_figure_not_positive_fails():
    with pytest.raises(ResimError, match="not positive"):
        figures(nand4_run(), run_values(delay=-1.0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_gives_its_own_slew_in_either_order(order):
    states_found = [{"rise": (30.0, 70.0), "fall": (25.0, 50.0)}, {"rise": (31.0, 60.0), "fall": (24.0, 55.0)}]
    chosen = [states_found[index] for index in order]
    assert slowest(chosen, "rise") == (31.0, 60.0)
    assert slowest(chosen, "fall") == (25.0, 50.0)


# Functions and side states

@pytest.mark.parametrize("function, levels, value", [
    ("!(A&B&C&D)", {"A": 1, "B": 1, "C": 1, "D": 1}, 0),
    ("!(A&B&C&D)", {"A": 1, "B": 0, "C": 1, "D": 1}, 1),
    ("A0&!S|A1&S", {"A0": 1, "A1": 0, "S": 0}, 1),
    ("A0&!S|A1&S", {"A0": 1, "A1": 0, "S": 1}, 0),
])
def test_liberty_functions(function, levels, value):
    assert evaluate(function, levels, "case") == value


@pytest.mark.parametrize("function, named", [
    ("!(A&B", "can't be read"), ("A&", "can't be read"), ("A)B", "can't be read"), ("", "can't be read"),
    ("A^B", "can't be read"), ("A&E", "names 'E'"),
])
def test_garbled_function_fails(function, named):
    with pytest.raises(ResimError, match=named):
        evaluate(function, {"A": 1, "B": 0}, "case")


def test_mux_data_arc_takes_both_states_of_the_other_data_input():
    found = states("A0&!S|A1&S", "A0", ["A0", "S", "A1"], "!S", "case")
    assert [side for side, _, _ in found] == [(("S", 0), ("A1", 0)), (("S", 0), ("A1", 1))]
    assert all((low, high) == (0, 1) for _, low, high in found)


def test_mux_select_without_when_takes_both_senses():
    found = states("A0&!S|A1&S", "S", ["A0", "S", "A1"], "", "case")
    assert [(side, low, high) for side, low, high in found] == [((("A0", 0), ("A1", 1)), 0, 1),
                                                                 ((("A0", 1), ("A1", 0)), 1, 0)]


def test_arc_whose_pin_never_moves_the_output_fails():
    with pytest.raises(ResimError, match="no state"):
        states("A0&!S|A1&S", "A1", ["A0", "S", "A1"], "!S", "case")


# Plans of the committed library

def test_plan_of_the_committed_library(tmp_path):
    library = parse(committed(), "typ")
    arcs, runs = plan(library, CELLS, TYPICAL, netlists(tmp_path), ROOT / "cells")
    names = [arc.name() for arc in arcs]
    assert names == ["urf_nand4_1 A to Y", "urf_nand4_1 B to Y", "urf_nand4_1 C to Y", "urf_nand4_1 D to Y",
                     "urf_tgmux2_1 A0 to Y when !S", "urf_tgmux2_1 S to Y", "urf_tgmux2_1 S to Y when !A0&A1",
                     "urf_tgmux2_1 S to Y when A0&!A1", "urf_tgmux2_1 A1 to Y when S", "urf_latch_1 D to QN",
                     "urf_latch_1 WL to QN (rising_edge)"]
    assert all(len(runs[arc]) == 7 for arc in arcs)
    assert [len(runs[arc][0]) for arc in arcs] == [1, 1, 1, 1, 2, 2, 1, 1, 2, 1, 1]
    data, enable = (runs[arc][0][0] for arc in arcs[-2:])
    assert data.side == (("WL", 1), ("WLB", 0)) and (data.low, data.high) == (1, 0)
    assert enable.enable and enable.complement == "WLB" and enable.data == "D" and (enable.low, enable.high) == (1, 0)


def test_enable_run_opens_on_data_that_differs_from_the_stored_value():
    run = Run("urf_latch_1", "x.spice", ("D", "WL", "WLB", "QN", "VDD", "VSS"), TYPICAL, "WL", "QN", (), 1, 0, 0.174,
              enable=True, complement="WLB", data="D")
    sources, windows, stop = run.windows()
    for points in sources.values():
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
    assert [level for _, level in sources["WLB"]] == [1 - level for _, level in sources["WL"]]
    # data 0 is written first, so QN rises in the first window and falls in the second
    rise, fall = windows["rise"], windows["fall"]
    assert rise[1] < fall[1] < stop

    def level(name, time):
        points = sources[name]
        return next(value for moment, value in reversed(points) if moment <= time)

    assert level("D", rise[1]) == 0 and level("WL", rise[1]) == 0
    assert level("D", fall[1]) == 1 and level("WL", fall[1]) == 0


@pytest.mark.parametrize("change, named", [
    (lambda text: text.replace('cell (urf_tgmux2_1)', 'cell (urf_other)'), "no cell urf_tgmux2_1"),
    (lambda text: re.sub(r'(related_pin : "A0";.*?)rise_transition', r"\1other_transition", text, count=1,
                         flags=re.S), "no rise_transition"),
    (lambda text: text.replace('function : "IQN"', 'function : "IQX"'), "neither IQ nor IQN"),
    (lambda text: text.replace('index_2 ("0.001,', 'index_2 ("0.002,'), "first load is not 0.001 pF"),
    (lambda text: text.split("cell (urf_tgmux2_1)")[0].replace("timing ()", "other ()") + "cell (urf_tgmux2_1)" +
     text.split("cell (urf_tgmux2_1)")[1], "urf_nand4_1 .* has no timing arc"),
])
def test_library_that_can_not_be_planned_fails(tmp_path, change, named):
    library = parse(change(committed()), "typ")
    with pytest.raises(ResimError, match=named):
        arcs, runs = plan(library, CELLS, TYPICAL, netlists(tmp_path), ROOT / "cells")
        compare(library, TYPICAL, arcs, runs, {run: {"rise": (1.0, 1.0), "fall": (1.0, 1.0)}
                                                for arc in arcs for row in runs[arc] for run in row})


def test_netlist_without_the_subcircuit_fails(tmp_path):
    folder = netlists(tmp_path)
    (folder / "urf_tgmux2_1.spice").write_text(".subckt urf_other A0 A1 S Y VDD VSS\n.ends\n")
    with pytest.raises(ResimError, match="0 subcircuits named urf_tgmux2_1"):
        plan(parse(committed(), "typ"), CELLS, TYPICAL, folder, ROOT / "cells")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ResimError, match="urf_nand4_1.spice"):
        plan(parse(committed(), "typ"), CELLS, TYPICAL, tmp_path, ROOT / "cells")


# Comparison against results that a test sets

def echoed(library, arcs, runs, scale=1.0):
    """Results that repeat the library's own column, every state alike."""
    results = {}
    for arc in arcs:
        for row, slew_runs in enumerate(runs[arc], 1):
            figure = {edge: (arc.timing.tables[f"cell_{edge}"].entry(row, 1) * 1e3 * scale,
                             arc.timing.tables[f"{edge}_transition"].entry(row, 1) * 1e3 * scale)
                      for edge in ("rise", "fall")}
            for run in slew_runs:
                results[run] = figure
    return results


def test_library_that_repeats_the_reference_has_no_miss(tmp_path):
    library = parse(committed(), "typ")
    arcs, runs = plan(library, CELLS, TYPICAL, netlists(tmp_path), ROOT / "cells")
    entries = compare(library, TYPICAL, arcs, runs, echoed(library, arcs, runs))
    assert all(entry.holds() for entry in entries) and len(entries) == 11 * 7 * 4


@pytest.mark.parametrize("factor, missed", [(1 / (1 + TOLERANCE) * 1.001, False), (1 / (1 + TOLERANCE) * 0.999, True)])
def test_reference_just_past_five_percent_is_a_miss(tmp_path, factor, missed):
    library = parse(committed(), "typ")
    arcs, runs = plan(library, CELLS, TYPICAL, netlists(tmp_path), ROOT / "cells")
    results = echoed(library, arcs, runs)
    # the latch's D to QN fall at the slowest slew is far above the 2 ps floor
    arc = next(arc for arc in arcs if arc.name() == "urf_latch_1 D to QN")
    run = runs[arc][-1][0]
    delay, slew = results[run]["fall"]
    results[run] = {**results[run], "fall": (delay * factor, slew)}
    misses = [entry for entry in compare(library, TYPICAL, arcs, runs, results) if not entry.holds()]
    assert [(miss.arc, miss.table, miss.slew_ns) for miss in misses] == \
        ([("urf_latch_1 D to QN", "cell_fall", 2.5074)] if missed else [])


def test_slower_state_of_the_reference_sets_the_miss(tmp_path):
    library = parse(committed(), "typ")
    arcs, runs = plan(library, CELLS, TYPICAL, netlists(tmp_path), ROOT / "cells")
    results = echoed(library, arcs, runs)
    arc = next(arc for arc in arcs if arc.name() == "urf_tgmux2_1 A0 to Y when !S")
    slower = runs[arc][3][1]
    delay, slew = results[slower]["rise"]
    results[slower] = {**results[slower], "rise": (delay + FLOOR_PS + 0.5 + TOLERANCE * delay, slew)}
    misses = [entry for entry in compare(library, TYPICAL, arcs, runs, results) if not entry.holds()]
    named = sorted({miss.arc for miss in misses})
    assert named == ["urf_tgmux2_1 A0 to Y when !S"]
    assert [miss.table for miss in misses] == ["cell_rise"]


# Command

def test_command_fails_on_a_missing_library(tmp_path, capsys):
    status = command.main(["--cells", *CELLS, "--corners", "typ_1p20V_25C", "--limits", str(LIMITS),
                           "--liberty", str(tmp_path), "--netlists", str(netlists(tmp_path)),
                           "--sources", str(ROOT / "cells"), "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert status == 2
    assert "urf_typ_1p20V_25C.lib" in capsys.readouterr().err


def entry(liberty, reference, arc="case A to Y"):
    return command.Entry("typ_1p20V_25C", arc, "cell_rise", 0.0966, liberty, reference)


def run_command(tmp_path):
    return command.main(["--cells", "urf_nand4_1", "--corners", "typ_1p20V_25C", "--limits", str(LIMITS),
                         "--work", str(tmp_path), "--jobs", "1"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_command_names_the_farthest_entry_in_either_order(tmp_path, monkeypatch, capsys, order):
    found = [entry(40.0, 41.0, "case A to Y"), entry(60.0, 58.5, "case B to Y")]
    monkeypatch.setattr(command, "resimulate", lambda *args: [found[index] for index in order])
    assert run_command(tmp_path) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("resimulate: 0 of 2 entries") and "case B to Y" in last and "+1.50 ps" in last


def test_command_exits_1_on_a_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(command, "resimulate", lambda *args: [entry(40.0, 41.0), entry(60.0, 63.2 + 0.01)])
    assert run_command(tmp_path) == 1
    assert capsys.readouterr().out.startswith("typ_1p20V_25C | case A to Y | cell_rise | 0.0966 ns | 60.0 ps")


# The committed Liberty against plain transients

def test_smallest_load_column_of_the_committed_liberty_at_every_corner(tmp_path):
    for cell in CELLS:
        assert (NETLISTS / f"{cell}.spice").is_file(), f"{NETLISTS / cell}.spice is missing; make builds it"
    corners = read_corners(LIMITS, CORNERS)
    paths = {corner.name: ROOT / "lib" / f"urf_{corner.name}.lib" for corner in corners}
    pool = Pool(os.cpu_count() or 1, tmp_path, "resimulate")
    entries = resimulate(paths, CELLS, corners, NETLISTS, ROOT / "cells", pool)
    assert len(entries) == 3 * 11 * 7 * 4
    misses = [entry for entry in entries if not entry.holds()]
    assert not misses, f"{len(misses)} of {len(entries)} entries of the {LOAD_PF} pF column miss:\n" + \
        "\n".join(miss.line() for miss in misses)
