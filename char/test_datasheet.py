import os
import re
from pathlib import Path

import pytest

from cell import Cell, parse_expression
from characterise import Arc, CellResult
from datasheet import (SheetError, bench_figures, kit_cell, max_capacitance, our_figures, simulated_figures, spec_rows,
                       spreads, state_arcs, summary)
from liberty import library_text
from libread import parse, read
from measure import Corner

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
    assert spec_rows(limits, ["tgmux_delay"]) == {"tgmux_delay": (1.25, "data to output")}
    with pytest.raises(SheetError, match="no row latch_delay"):
        spec_rows(limits, ["latch_delay"])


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
