import os
from pathlib import Path

import pytest

from datasheet import SheetError, bench_figures, kit_cell, summary
from libread import read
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


def test_missing_figure_fails():
    with pytest.raises(SheetError):
        summary({"fall": [], "rise": [(0.1, "A")]}, {"fall": [], "rise": [0.1]}, [0.004], [0.003], 80.0)


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,layout\n"
                                                             for row, where, value in rows))
    return path


def test_bench_figures_read_per_corner(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", 0.99), ("nand4_energy", "typ_1p20V_25C", 0.98),
                                  ("nand4_delay", "slow_1p08V_125C", 1.01), ("nand4_energy", "slow_1p08V_125C", 0.97)])
    found = bench_figures(path, CORNERS)
    assert found[("nand4_delay", "slow_1p08V_125C")] == 1.01
    assert found[("nand4_energy", "typ_1p20V_25C")] == 0.98


def test_bench_corner_missing_fails(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", 0.99), ("nand4_energy", "typ_1p20V_25C", 0.98)])
    with pytest.raises(SheetError, match="slow_1p08V_125C"):
        bench_figures(path, CORNERS)


def test_bench_value_garbled_fails(tmp_path):
    path = values_file(tmp_path, [("nand4_delay", "typ_1p20V_25C", "n/a")])
    with pytest.raises(SheetError, match="unreadable"):
        bench_figures(path, CORNERS)


def test_kit_function_becomes_our_expression(tmp_path):
    netlist = tmp_path / "sg13g2_nand4_1.spice"
    netlist.write_text(".subckt sg13g2_nand4_1 Y A B C D VDD VSS\n.ends\n")
    cell = kit_cell(read(KIT_LIBERTY), "sg13g2_nand4_1", netlist)
    assert sorted(cell.inputs) == ["A", "B", "C", "D"]
    for state in cell.states():
        assert cell.evaluate("Y", state) == int(not all(state.values()))
    assert cell.ports == ["Y", "A", "B", "C", "D", "VDD", "VSS"]
