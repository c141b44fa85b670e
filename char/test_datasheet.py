import argparse
import os
import re
from pathlib import Path

import pytest

from cell import Cell, Latch, parse_expression, read_source
from characterise import Arc, CellResult
from datasheet import (SheetError, SpecRow, bench_figures, bench_lines, kit_cell, latch_summary, loaded_constraints,
                       max_capacitance, nearest, our_figures, our_latch_figures, sample_figures, setup_row,
                       simulated_figures, simulated_latch_figures, spec_rows, spreads, state_arcs, summary)
from liberty import library_text
from libread import parse, read
from measure import Corner
from test_latch import Threshold

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNERS = [Corner("typ_1p20V_25C", "tt", 1.2, 25.0), Corner("slow_1p08V_125C", "ss", 1.08, 125.0)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_delay_and_slew_in_either_order(order):
    fall = [(0.30, "A"), (0.25, "B")]
    rise = [(0.10, "A"), (0.12, "B")]
    slews = {"fall": [0.31, 0.29], "rise": [0.11, 0.13]}
    pick = lambda values: [values[index] for index in order]
    figures = summary({"fall": pick(fall), "rise": pick(rise)},
                      {edge: pick(values) for edge, values in slews.items()},
                      pick([0.004, 0.006]), pick([0.0031, 0.0029]), 80.0)
    assert figures["delay_fall"] == (pytest.approx(300.0), "A")
    assert figures["delay_rise"] == (pytest.approx(120.0), "B")
    assert figures["slew_fall"] == pytest.approx(310.0)
    assert figures["slew_rise"] == pytest.approx(130.0)
    assert figures["energy"] == pytest.approx(5.0)
    assert figures["capacitance"] == pytest.approx(3.1)


def made_up_tables(delay_rise, delay_fall, slew_rise, slew_fall, power_rise, power_fall):
    """Tables whose entry (2,1) holds the given figures, and every other entry ten times as much."""
    def table(value):
        return [[value * 10, value * 10], [value, value * 10]]
    return {"cell_rise": table(delay_rise), "cell_fall": table(delay_fall), "rise_transition": table(slew_rise),
            "fall_transition": table(slew_fall), "rise_power": table(power_rise), "fall_power": table(power_fall)}


def made_up_result(swap):
    # A is worst in its rise delay and fall slew, B in its fall delay and rise slew; swap trades the pins
    output, tree = parse_expression("Y=~(A&B);")
    cell = Cell("case_nand2", tree.pins(), {output: tree}, area=5.0)
    first, second = ("B", "A") if swap else ("A", "B")
    tables = {first: made_up_tables(0.30, 0.15, 0.11, 0.17, 0.004, 0.001),
              second: made_up_tables(0.20, 0.25, 0.13, 0.12, 0.006, 0.003)}
    slower = made_up_tables(9.0, 9.0, 9.0, 9.0, 9.0, 9.0)
    arcs = [Arc(pin, "Y", "negative_unate", tables[pin]) for pin in "AB"]
    arcs.append(Arc("A", "Y", "negative_unate", slower, "B", "B == 1'b1"))
    capacitance = {first: (0.002, 0.004), second: (0.0035, 0.0015)}
    return CellResult(cell, arcs, capacitance, [("!A&!B", 40.0), ("A&B", 44.0)], 42.0), first, second


@pytest.mark.parametrize("swap", [False, True])
def test_our_figures_are_the_liberty_entries(swap):
    result, first, second = made_up_result(swap)
    text = library_text("case_typ", CORNERS[0], [result], (0.01, 0.1), (0.001, 0.01), 0.1)
    figures = our_figures(parse(text), "case_nand2", (2, 1))
    assert figures["delay_rise"] == (pytest.approx(300.0), first)
    assert figures["delay_fall"] == (pytest.approx(250.0), second)
    assert figures["slew_rise"] == pytest.approx(130.0)
    assert figures["slew_fall"] == pytest.approx(170.0)
    # Mean of (4 + 1) and (6 + 3) fJ
    assert figures["energy"] == pytest.approx(7.0)
    assert figures["capacitance"] == pytest.approx(3.0)
    assert figures["leakage"] == pytest.approx(42.0)


@pytest.mark.parametrize("swap", [False, True])
def test_kit_figures_from_the_characteriser(swap):
    result, first, second = made_up_result(swap)
    for arc in result.arcs:
        arc.tables = {name: [row[:1] for row in values[1:]] for name, values in arc.tables.items()}
    figures = simulated_figures(result)
    assert figures["delay_rise"] == (pytest.approx(300.0), first)
    assert figures["delay_fall"] == (pytest.approx(250.0), second)
    assert (figures["slew_rise"], figures["slew_fall"]) == (pytest.approx(130.0), pytest.approx(170.0))
    assert figures["energy"] == pytest.approx(7.0)
    assert figures["capacitance"] == pytest.approx(3.0)
    assert figures["leakage"] == 42.0


def test_missing_figure_fails():
    with pytest.raises(SheetError):
        summary({"fall": [], "rise": [(0.1, "A")]}, {"fall": [], "rise": [0.1]}, [0.004], [0.003], 80.0)


def mux_result(slower):
    """A mux whose data arcs each carry their select state, and whose select has two data states; the input
    named by slower is the slower data input."""
    output, tree = parse_expression("Y=A0&~S|A1&S;")
    cell = Cell("case_mux", tree.pins(), {output: tree}, area=12.7)
    fast, slow = made_up_tables(0.10, 0.12, 0.2, 0.2, 0.001, 0.001), made_up_tables(0.14, 0.13, 0.2, 0.2, 0.003, 0.003)
    tables = {"A0": slow if slower == "A0" else fast, "A1": slow if slower == "A1" else fast}
    arcs = [Arc("A0", "Y", "positive_unate", tables["A0"], "!S", "S == 1'b0"),
            Arc("A1", "Y", "positive_unate", tables["A1"], "S", "S == 1'b1"),
            Arc("S", "Y", "non_unate", made_up_tables(0.20, 0.18, 0.1, 0.1, 0.005, 0.005)),
            Arc("S", "Y", "positive_unate", made_up_tables(0.20, 0.15, 0.1, 0.1, 0.009, 0.009), "!A0&A1", ""),
            Arc("S", "Y", "negative_unate", made_up_tables(0.16, 0.18, 0.1, 0.1, 0.009, 0.009), "A0&!A1", "")]
    capacitance = {pin: (0.005, 0.006) for pin in cell.inputs}
    return CellResult(cell, arcs, capacitance, [("!A0&!S&!A1", 10.0)], 10.0)


@pytest.mark.parametrize("slower", ["A0", "A1"])
def test_data_arcs_with_only_a_when_count_and_select_states_do_not(slower):
    text = library_text("case_typ", CORNERS[0], [mux_result(slower)], (0.01, 0.1), (0.001, 0.01), 0.1)
    figures = our_figures(parse(text), "case_mux", (2, 1))
    # S's arc without when is the slowest; its state arcs are left out of the worst and of the mean energy
    assert figures["delay_rise"] == (pytest.approx(200.0), "S")
    assert figures["delay_fall"] == (pytest.approx(180.0), "S")
    # Mean of A0, A1 and S without when: (2 + 6 + 10) / 3 fJ
    assert figures["energy"] == pytest.approx(6.0)
    result = mux_result(slower)
    for arc in result.arcs:
        arc.tables = {name: [row[:1] for row in values[1:]] for name, values in arc.tables.items()}
    assert simulated_figures(result)["energy"] == pytest.approx(6.0)


@pytest.mark.parametrize("slower", ["A0", "A1"])
def test_state_spread_takes_the_slower_state_over_the_faster_in_either_order(slower):
    text = library_text("case_typ", CORNERS[0], [mux_result(slower)], (0.01, 0.1), (0.001, 0.01), 0.1)
    arcs = state_arcs(parse(text), "case_mux", (2, 1))
    assert [(pin, when) for pin, when, _, _ in arcs] == [("A0", "!S"), ("A1", "S"), ("S", "!A0&A1"), ("S", "A0&!A1")]
    data, select = spreads(arcs)
    assert data[0] == "A0 (!S) against A1 (S)"
    assert data[1] == (pytest.approx(40.0), pytest.approx(0.4))
    assert data[2] == (pytest.approx(10.0), pytest.approx(0.13 / 0.12 - 1))
    assert select[0] == "S (!A0&A1) against S (A0&!A1)"
    assert select[1] == (pytest.approx(40.0), pytest.approx(0.25))
    assert select[2] == (pytest.approx(30.0), pytest.approx(0.2))


def test_max_capacitance_is_read_and_its_absence_fails():
    text = library_text("case_typ", CORNERS[0], [mux_result("A0")], (0.01, 0.1), (0.001, 0.01), 0.1)
    assert max_capacitance(parse(text), "case_mux", "Y") == pytest.approx(0.01)
    with pytest.raises(SheetError, match="no max_capacitance"):
        max_capacitance(parse(re.sub(r"^ +max_capacitance : 0.01;\n", "", text, flags=re.M)), "case_mux", "Y")


def test_spec_row_bound_is_read_and_a_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "tgmux_delay"\nfigure = "cmp_tgmux.delay_ratio"\nmax = 1.25\n'
                      'about = "data to output"\n')
    assert spec_rows(limits, ["tgmux_delay"]) == {"tgmux_delay": SpecRow("tgmux_delay", "max", 1.25, "", "data to output")}
    with pytest.raises(SheetError, match="no row latch_delay"):
        spec_rows(limits, ["latch_delay"])


def test_spec_row_with_a_min_and_samples_is_read_and_one_with_both_bounds_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "latch_disturb_mismatch"\nfigure = "disturb.max_load_ff"\nmin = 20\n'
                      'unit = "fF"\nsamples = 30\n\n[[spec]]\nname = "both"\nfigure = "disturb.max_load_ff"\n'
                      'min = 20\nmax = 3000\n')
    row = spec_rows(limits, ["latch_disturb_mismatch"])["latch_disturb_mismatch"]
    assert (row.side, row.bound, row.unit, row.samples) == ("min", 20.0, "fF", 30)
    assert row.phrase() == "latch_disturb_mismatch at 20 fF or more"
    with pytest.raises(SheetError, match="no row both with one max or one min"):
        spec_rows(limits, ["both"])


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,layout\n"
                                                             for row, where, value in rows))
    return path


def test_bench_figures_read_per_corner(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", 0.99), ("nand4_energy", "typ_1p20V_25C", 0.98),
                                  ("nand4_delay", "slow_1p08V_125C", 1.01), ("nand4_energy", "slow_1p08V_125C", 0.97)])
    found = bench_figures(path, CORNERS, ["nand4_delay", "nand4_energy"])
    assert found[("nand4_delay", "slow_1p08V_125C")] == 1.01
    assert found[("nand4_energy", "typ_1p20V_25C")] == 0.98


def test_bench_figures_of_a_run_at_another_load(tmp_path):
    path = values_file(tmp_path, [("tgmux_delay", "typ_1p20V_25C cload=300f", 1.36),
                                  ("tgmux_delay", "slow_1p08V_125C cload=300f", 1.39),
                                  ("tgmux_delay", "slow_1p08V_125C", 0.45)])
    found = bench_figures(path, CORNERS, ["tgmux_delay"], "cload=300f")
    assert found == {("tgmux_delay", "typ_1p20V_25C"): 1.36, ("tgmux_delay", "slow_1p08V_125C"): 1.39}
    with pytest.raises(SheetError, match="no tgmux_delay at typ_1p20V_25C$"):
        bench_figures(path, CORNERS, ["tgmux_delay"])


def test_bench_corner_missing_fails(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", 0.99), ("nand4_energy", "typ_1p20V_25C", 0.98)])
    with pytest.raises(SheetError, match="slow_1p08V_125C"):
        bench_figures(path, CORNERS, ["nand4_delay", "nand4_energy"])


def test_bench_value_garbled_fails(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", "n/a")])
    with pytest.raises(SheetError, match="unreadable"):
        bench_figures(path, CORNERS, ["nand4_delay"])


def test_kit_function_becomes_our_expression(tmp_path):
    netlist = tmp_path / "sg13g2_nand4_1.spice"
    netlist.write_text(".subckt sg13g2_nand4_1 Y A B C D VDD VSS\n.ends\n")
    cell = kit_cell(read(KIT_LIBERTY), "sg13g2_nand4_1", netlist)
    assert sorted(cell.inputs) == ["A", "B", "C", "D"]
    for state in cell.states():
        assert cell.evaluate("Y", state) == int(not all(state.values()))
    assert cell.ports == ["Y", "A", "B", "C", "D", "VDD", "VSS"]


# The committed pages against the committed Liberty

PAGES = {"urf_nand4_1": ["A", "B", "C", "D"], "urf_tgmux2_1": ["A0", "S", "A1"]}
CORNER_NAMES = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
PAGE_FIGURES = {"delay to Y falling": "delay_fall", "delay to Y rising": "delay_rise", "Y fall slew": "slew_fall",
                "Y rise slew": "slew_rise", "energy, rise and fall": "energy",
                "largest input capacitance": "capacitance", "leakage": "leakage"}


def page(cell):
    return (ROOT / "doc" / "datasheets" / f"{cell}.md").read_text()


def page_rows(cell):
    rows, corner = {}, None
    for line in page(cell).splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[1] in PAGE_FIGURES:
            corner = cells[0] or corner
            value = re.fullmatch(r"(\d+\.\d+) (?:ps|fJ|fF|pW)(?: \((\w+)\))?", cells[2])
            assert value, line
            digits = len(value.group(1).split(".")[1])
            rows[corner, PAGE_FIGURES[cells[1]]] = (float(value.group(1)), value.group(2), digits)
    return rows


def liberty_figures(name, corner):
    """Entry (2,2) of every table, read straight from the Liberty, in ps, fJ and fF. An input's arcs
    without when count, or all of its arcs where each has a when."""
    library = read(ROOT / "lib" / f"urf_{corner}.lib")
    cell = library.cell(name)
    output = cell.pin("Y")

    def counted(groups):
        pins = {group.related_pin for group in groups}
        plain = {group.related_pin for group in groups if not group.when}
        return [group for group in groups if not group.when or group.related_pin not in plain] if pins else []

    timings = counted(output.timing)
    figures = {}
    for edge in ("rise", "fall"):
        delays = [(timing.tables[f"cell_{edge}"].entry(2, 2) * 1000, timing.related_pin) for timing in timings]
        figures[f"delay_{edge}"] = max(delays)
        figures[f"slew_{edge}"] = (max(timing.tables[f"{edge}_transition"].entry(2, 2) * 1000
                                       for timing in timings), None)
    energies = [(power.rise_power.entry(2, 2) + power.fall_power.entry(2, 2)) * 1000
                for power in counted(output.internal_power)]
    assert len(energies) == len(PAGES[name])
    figures["energy"] = (sum(energies) / len(energies), None)
    figures["capacitance"] = (max(cell.pin(pin).capacitance * 1000 for pin in PAGES[name]), None)
    figures["leakage"] = (cell.group.number("cell_leakage_power"), None)
    return figures, output.timing[0].cell_rise


@pytest.mark.parametrize("name", sorted(PAGES))
@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_page_figures_are_the_liberty_entries(name, corner):
    rows = page_rows(name)
    figures, table = liberty_figures(name, corner)
    assert {key for row_corner, key in rows if row_corner == corner} == set(figures)
    for key, (value, pin) in figures.items():
        shown, shown_pin, digits = rows[corner, key]
        assert shown == pytest.approx(value, abs=0.51 * 10 ** -digits), key
        assert shown_pin == pin, key
    assert f"at {table.index_1[1] * 1000:.1f} ps input slew and {table.index_2[1] * 1000:.1f} fF load" in page(name)


@pytest.mark.parametrize("name", sorted(PAGES))
def test_committed_page_pin_capacitance_is_the_liberty_entry(name):
    cell = read(ROOT / "lib" / "urf_typ_1p20V_25C.lib").cell(name)
    shown = dict(re.findall(r"^\| (\w+) \| input \| \| (\d+\.\d\d) fF \|$", page(name), re.M))
    assert set(shown) == set(PAGES[name])
    for pin, text in shown.items():
        assert float(text) == pytest.approx(cell.pin(pin).capacitance * 1000, abs=0.0051), pin


@pytest.mark.parametrize("name", sorted(PAGES))
def test_committed_page_states_the_max_capacitance_of_every_liberty(name):
    stated = re.findall(r"^Y may drive at most (\d+(?:\.\d+)?) fF \(its max_capacitance at every corner\)",
                        page(name), re.M)
    assert len(stated) == 1
    for corner in CORNER_NAMES:
        output = read(ROOT / "lib" / f"urf_{corner}.lib").cell(name).pin("Y")
        value = output.group.number("max_capacitance")
        assert value is not None, corner
        assert float(stated[0]) == pytest.approx(value * 1000)
        # until the latch's disturb limit is known, the limit is the largest load of the tables
        assert value == max(output.timing[0].cell_rise.index_2)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_leaf_page_state_arcs_are_the_liberty_entries(corner):
    rows, current = [], None
    for line in page("urf_tgmux2_1").splitlines():
        found = re.fullmatch(r"\| (\S*) \| (\w+) \| `([^`]+)` \| (\d+\.\d) ps \| (\d+\.\d) ps \|", line)
        if found:
            current = found.group(1) or current
            if current == corner:
                rows.append((found.group(2), found.group(3), float(found.group(4)), float(found.group(5))))
    output = read(ROOT / "lib" / f"urf_{corner}.lib").cell("urf_tgmux2_1").pin("Y")
    expected = [(timing.related_pin, timing.when, timing.cell_rise.entry(2, 2) * 1000,
                 timing.cell_fall.entry(2, 2) * 1000) for timing in output.timing if timing.when]
    assert [(pin, when) for pin, when, _, _ in rows] == [("A0", "!S"), ("S", "!A0&A1"), ("S", "A0&!A1"), ("A1", "S")]
    assert [(pin, when) for pin, when, _, _ in expected] == [(pin, when) for pin, when, _, _ in rows]
    for (_, _, rise, fall), (_, _, want_rise, want_fall) in zip(rows, expected):
        assert rise == pytest.approx(want_rise, abs=0.051)
        assert fall == pytest.approx(want_fall, abs=0.051)


# The latch page

CASES = ROOT / "tests" / "cases" / "char"
GRID = (0.0186, 0.51636, 1.263, 2.5074)
CORNERS_3 = CORNERS + [Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)]


def test_nearest_grid_point_takes_the_first_of_two_as_near():
    assert nearest(GRID, 0.0966) == 1
    assert nearest(GRID, 1.0) == 3
    assert nearest((0.125, 0.375), 0.25) == 1


def latch_arcs(data_slew, enable_slew):
    arcs = {"data": {"delay_rise": 0.21, "delay_fall": 0.17, "slew_rise": data_slew, "slew_fall": 0.12, "energy": 0.004},
            "enable": {"delay_rise": 0.2, "delay_fall": 0.18, "slew_rise": enable_slew, "slew_fall": 0.11,
                       "energy": 0.003}}
    constraints = {"setup_rise": 0.05, "setup_fall": 0.045, "hold_rise": -0.028, "hold_fall": -0.03, "pulse": 0.058}
    return arcs, constraints


@pytest.mark.parametrize("data_slew, enable_slew", [(0.15, 0.14), (0.14, 0.15)])
def test_latch_slew_is_the_worse_of_both_arcs_in_either_order(data_slew, enable_slew):
    arcs, constraints = latch_arcs(data_slew, enable_slew)
    figures = latch_summary(arcs, constraints, {"data": 0.0054, "enable": 0.0019}, 81.0)
    assert figures["slew_rise"] == pytest.approx(150.0)
    assert figures["slew_fall"] == pytest.approx(120.0)
    assert (figures["data_delay_rise"], figures["enable_delay_fall"]) == (pytest.approx(210.0), pytest.approx(180.0))
    assert (figures["hold_fall"], figures["pulse"]) == (pytest.approx(-30.0), pytest.approx(58.0))
    assert figures["capacitance_enable"] == pytest.approx(1.9)
    assert "capacitance_complement" not in figures


def test_latch_summary_without_a_constraint_fails():
    arcs, constraints = latch_arcs(0.15, 0.14)
    del constraints["pulse"]
    with pytest.raises(SheetError, match="missing"):
        latch_summary(arcs, constraints, {"data": 0.0054, "enable": 0.0019}, 81.0)


def latch_result(swap):
    """A latch on the real slice source with made-up tables. swap trades the setup of the two data edges."""
    cell = read_source(ROOT / "cells" / "urf_latch_1.toml")
    cell.area = 10.89
    data = made_up_tables(0.21, 0.17, 0.15, 0.12, 0.004, 0.001)
    enable = made_up_tables(0.20, 0.18, 0.14, 0.11, 0.003, 0.002)
    arcs = [Arc("D", "QN", "negative_unate", data), Arc("WL", "QN", "non_unate", enable, kind="rising_edge")]
    early = [[0.05, 0.4, 1.0, 2.0], [0.1] * 4, [0.2] * 4, [0.3] * 4]
    late = [[0.04, 0.5, 0.9, 2.1], [0.1] * 4, [0.2] * 4, [0.3] * 4]
    hold = [[-0.03, -0.1, -0.2, -0.3]] + [[-0.4] * 4] * 3
    rise, fall = (late, early) if swap else (early, late)
    constraints = {"setup_falling": {"rise": rise, "fall": fall},
                   "hold_falling": {"rise": hold, "fall": [[value - 0.001 for value in row] for row in hold]}}
    capacitance = {"D": (0.0054, 0.0055), "WL": (0.0022, 0.0016), "WLB": (0.0017, 0.0011)}
    leakage = [("!D&!WL&WLB&QN", 70.0), ("D&WL&!WLB&!QN", 90.0)]
    return CellResult(cell, arcs, capacitance, leakage, 80.0, constraints, [0.058, 0.3, 0.42, 0.54])


@pytest.mark.parametrize("swap", [False, True])
def test_latch_figures_are_the_liberty_entries(swap):
    text = library_text("case_typ", CORNERS[0], [latch_result(swap)], (0.01, 0.1), (0.001, 0.01), 0.1, GRID)
    library = parse(text)
    figures = our_latch_figures(library, "urf_latch_1", (2, 1), (1, 1))
    assert (figures["data_delay_rise"], figures["data_delay_fall"]) == (pytest.approx(210.0), pytest.approx(170.0))
    assert (figures["enable_delay_rise"], figures["enable_delay_fall"]) == (pytest.approx(200.0), pytest.approx(180.0))
    assert (figures["slew_rise"], figures["slew_fall"]) == (pytest.approx(150.0), pytest.approx(120.0))
    assert (figures["data_energy"], figures["enable_energy"]) == (pytest.approx(5.0), pytest.approx(5.0))
    assert figures["setup_rise" if not swap else "setup_fall"] == pytest.approx(50.0)
    assert figures["hold_fall"] == pytest.approx(-31.0)
    assert figures["pulse"] == pytest.approx(58.0)
    assert figures["capacitance_complement"] == pytest.approx(1.4)
    assert figures["leakage"] == pytest.approx(80.0)
    assert setup_row(library, "urf_latch_1", 1) == [pytest.approx(value) for value in (50.0, 500.0, 1000.0, 2100.0)]


def test_latch_liberty_without_its_pulse_width_fails():
    text = library_text("case_typ", CORNERS[0], [latch_result(False)], (0.01, 0.1), (0.001, 0.01), 0.1, GRID)
    text = text.replace("timing_type : min_pulse_width;", "timing_type : min_period;")
    with pytest.raises(SheetError, match="0 min_pulse_width tables of WL"):
        our_latch_figures(parse(text), "urf_latch_1", (2, 1), (1, 1))


def test_kit_latch_figures_from_the_characteriser():
    result = latch_result(False)
    for arc in result.arcs:
        arc.tables = {name: [row[:1] for row in values[1:]] for name, values in arc.tables.items()}
    result.constraints = {kind: {edge: [rows[0][:1]] for edge, rows in tables.items()}
                          for kind, tables in result.constraints.items()}
    result.pulse_width = [0.058]
    figures = simulated_latch_figures(result)
    assert figures["data_delay_rise"] == pytest.approx(210.0)
    assert figures["slew_rise"] == pytest.approx(150.0)
    assert figures["setup_fall"] == pytest.approx(40.0)
    assert figures["capacitance_enable"] == pytest.approx(1.9)
    assert figures["leakage"] == 80.0


def test_kit_latch_is_read_from_its_liberty_and_a_bad_one_fails(tmp_path):
    netlist = tmp_path / "sg13g2_dlhq_1.spice"
    netlist.write_text(".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n.ends\n")
    cell = kit_cell(read(KIT_LIBERTY), "sg13g2_dlhq_1", netlist, "qint")
    assert (cell.latch.data, cell.latch.enable, cell.latch.complement, cell.latch.inverting) == ("D", "GATE", "", False)
    assert cell.inputs == ["D", "GATE"] and list(cell.outputs) == ["Q"]
    with pytest.raises(SheetError, match="storage node"):
        kit_cell(read(KIT_LIBERTY), "sg13g2_dlhq_1", netlist)
    text = library_text("case_typ", CORNERS[0], [latch_result(False)], (0.01, 0.1), (0.001, 0.01), 0.1, GRID)
    with pytest.raises(SheetError, match="enable that are its pins"):
        kit_cell(parse(text.replace('enable : "WL";', 'enable : "!WL";')), "urf_latch_1", netlist, "s")


class Widths:
    """Answers the searches from a threshold per cell and trial: setups from 0.01 ns, pulses from the
    cell's width for each written value."""

    def __init__(self, widths):
        self.widths = widths
        self.loads = set()

    def map(self, jobs):
        self.loads |= {job.load_pf for job in jobs}
        return [Threshold(self.widths[job.bench.cell][job.edge] if job.kind == "pulse" else 0.01).values(job)
                for job in jobs]


def test_loaded_searches_take_the_longer_pulse_of_each_cell_in_either_order():
    ours = read_source(ROOT / "cells" / "urf_latch_1.toml")
    ours.ports = ["D", "WL", "WLB", "QN", "VDD", "VSS"]
    kit = Cell("sg13g2_dlhq_1", ["D", "GATE"], {"Q": parse_expression("Q=D;")[1]}, ["Q", "D", "GATE", "VDD", "VSS"],
               latch=Latch("D", "GATE", "", False, "qint"))
    pool = Widths({"urf_latch_1": {"rise": 0.07, "fall": 0.05}, "sg13g2_dlhq_1": {"rise": 0.03, "fall": 0.09}})
    found = loaded_constraints([(ours, "ours.spice"), (kit, "kit.spice")], CORNERS[0], 0.0186, 0.0234, pool)
    assert pool.loads == {0.0234}
    assert [figures["pulse"] for figures in found] == [pytest.approx(70.0, abs=0.2), pytest.approx(90.0, abs=0.2)]
    assert found[1]["setup_rise"] == pytest.approx(10.0, abs=0.2)


# Read disturb from the bench's values.csv

def disturb_args(values, rows=("latch_disturb", "latch_disturb_mismatch")):
    return argparse.Namespace(limits=ROOT / "signoff" / "urf_cells.limits.toml", bench_rows=list(rows),
                              bench_values=values, large_values=None, bench_title="Read disturb",
                              bench_about="Bench disturb.")


def test_disturb_section_reads_the_values_that_signoff_writes():
    lines = bench_lines(disturb_args(CASES / "disturb_values.csv"), CORNERS_3)
    assert "latch_disturb at 20 fF or more and latch_disturb_mismatch at 20 fF or more in each of its 30 samples" \
        in " ".join(lines)
    assert "| typ_1p20V_25C | 131.5 fF |" in lines
    assert "| fast_1p32V_m40C | 3000.0 fF |" in lines
    assert "| latch_disturb_mismatch | typ_1p20V_25C | 30 | 118.2 fF | 149.8 fF |" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_samples_least_and_greatest_in_either_order(tmp_path, order):
    values = [151.0, 120.5, 133.0][::order]
    path = values_file(tmp_path, [("latch_disturb_mismatch", f"typ_1p20V_25C sample {index}", value)
                                  for index, value in enumerate(values, 1)])
    row = SpecRow("latch_disturb_mismatch", "min", 20.0, "fF", "", 3)
    assert sample_figures(path, row) == [("typ_1p20V_25C", 3, 120.5, 151.0)]


@pytest.mark.parametrize("lines, message", [
    ([("latch_disturb_mismatch", f"typ_1p20V_25C sample {index}", 130.0) for index in range(1, 30)], "holds 29 samples"),
    ([("latch_disturb_mismatch", "typ_1p20V_25C", 130.0)], "is not a sample"),
    ([("latch_disturb_mismatch", "typ_1p20V_25C sample 1", 130.0)] * 2, "given twice"),
    ([("latch_disturb", "typ_1p20V_25C", 130.0)], "no samples of latch_disturb_mismatch"),
    ([("latch_disturb_mismatch", "typ_1p20V_25C sample 1", "130 fF")], "unreadable"),
    ([("latch_disturb_mismatch", "typ_1p20V_25C sample 1", "nan")], "unreadable")])
def test_missing_or_garbled_samples_fail(tmp_path, lines, message):
    row = SpecRow("latch_disturb_mismatch", "min", 20.0, "fF", "", 30)
    with pytest.raises(SheetError, match=message):
        sample_figures(values_file(tmp_path, lines), row)


def test_bench_value_given_twice_fails(tmp_path):
    path = values_file(tmp_path, [("latch_disturb", "typ_1p20V_25C", 131.0), ("latch_disturb", "typ_1p20V_25C", 90.0)])
    with pytest.raises(SheetError, match="given twice"):
        bench_figures(path, CORNERS[:1], ["latch_disturb"])


# The committed latch page against the committed Liberty

LATCH_FIGURES = {"D to QN falling": "data_delay_fall", "D to QN rising": "data_delay_rise",
                 "WL to QN falling": "enable_delay_fall", "WL to QN rising": "enable_delay_rise",
                 "QN fall slew": "slew_fall", "QN rise slew": "slew_rise", "energy from D, rise and fall": "data_energy",
                 "energy from WL, rise and fall": "enable_energy", "D capacitance": "capacitance_data",
                 "WL capacitance": "capacitance_enable", "WLB capacitance": "capacitance_complement",
                 "leakage": "leakage", "setup, D rising": "setup_rise", "setup, D falling": "setup_fall",
                 "hold, D rising": "hold_rise", "hold, D falling": "hold_fall", "WL pulse width": "pulse"}


def latch_page_rows():
    """Our column of the two tables that hold our Liberty's figures, by corner and key."""
    rows, corner, section = {}, None, ""
    for line in page("urf_latch_1").splitlines():
        if line.startswith("| Corner | Figure at"):
            section = "loaded"
        elif line.startswith("## "):
            section = line
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if section != "loaded" and len(cells) == 4 and cells[1] in LATCH_FIGURES:
            corner = cells[0] or corner
            value = re.fullmatch(r"(-?\d+\.\d+) (?:ps|fJ|fF|pW)", cells[2])
            assert value, line
            rows[corner, LATCH_FIGURES[cells[1]]] = (float(value.group(1)), len(value.group(1).split(".")[1]))
    return rows


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_committed_latch_page_figures_are_the_liberty_entries(corner):
    rows = latch_page_rows()
    library = read(ROOT / "lib" / f"urf_{corner}.lib")
    figures = our_latch_figures(library, "urf_latch_1", (2, 2), (1, 1))
    assert {key for row_corner, key in rows if row_corner == corner} == set(figures)
    for key, value in figures.items():
        shown, digits = rows[corner, key]
        assert shown == pytest.approx(value, abs=0.51 * 10 ** -digits), key
    setup = re.search(rf"^\| {corner} \| ([^\n]+) \|$", page("urf_latch_1").split("## Setup against WL slew")[1], re.M)
    shown = [float(cell.removesuffix(" ps")) for cell in setup.group(1).split(" | ")]
    assert shown == [pytest.approx(value, abs=0.051) for value in setup_row(library, "urf_latch_1", 1)]


def test_committed_latch_page_pins_and_max_capacitance_are_the_liberty_entries():
    cell = read(ROOT / "lib" / "urf_typ_1p20V_25C.lib").cell("urf_latch_1")
    shown = dict(re.findall(r"^\| (\w+) \| input \| [^|]+ \| (\d+\.\d\d) fF \|$", page("urf_latch_1"), re.M))
    assert set(shown) == {"D", "WL", "WLB"}
    for pin, text in shown.items():
        assert float(text) == pytest.approx(cell.pin(pin).capacitance * 1000, abs=0.0051), pin
    stated = re.findall(r"^QN may drive at most (\d+) fF \(its max_capacitance at every corner\)", page("urf_latch_1"),
                        re.M)
    for corner in CORNER_NAMES:
        output = read(ROOT / "lib" / f"urf_{corner}.lib").cell("urf_latch_1").pin("QN")
        assert [float(value) for value in stated] == [pytest.approx(output.group.number("max_capacitance") * 1000)]
