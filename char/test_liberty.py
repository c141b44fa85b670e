from pathlib import Path

import pytest

from cell import Cell, Latch, parse_expression
from characterise import Arc, CellResult
from liberty import library_text
from libread import parse, read
from measure import Corner

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


def nand2(capacitance):
    output, tree = parse_expression("Y=~(A&B);")
    cell = Cell("case_nand2", tree.pins(), {output: tree}, area=5.0)
    tables = {name: [[0.1, 0.2], [0.3, 0.4]] for name in NAMES}
    arcs = [Arc(pin, "Y", "negative_unate", tables) for pin in cell.inputs]
    result = CellResult(cell, arcs, capacitance, [("!A&!B", 5.0)], 5.0)
    text = library_text("case_typ", TYPICAL, [result], (0.01, 0.1), (0.001, 0.01), 0.1)
    return parse(text).cell("case_nand2")


@pytest.mark.parametrize("rise, fall", [(0.002, 0.004), (0.0035, 0.0015)])
def test_pin_capacitance_is_the_mean_of_rise_and_fall(rise, fall):
    cell = nand2({"A": (rise, fall), "B": (0.001, 0.001)})
    pin = cell.pin("A")
    assert pin.capacitance == pytest.approx((rise + fall) / 2, rel=1e-6)
    assert (pin.rise_capacitance, pin.fall_capacitance) == (rise, fall)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_committed_liberty_pin_capacitance_is_the_mean(corner):
    cell = read(ROOT / "lib" / f"urf_{corner}.lib").cell("urf_nand4_1")
    inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
    assert [pin.name for pin in inputs] == ["A", "B", "C", "D"]
    for pin in inputs:
        assert pin.rise_capacitance != pin.fall_capacitance
        assert pin.capacitance == pytest.approx((pin.rise_capacitance + pin.fall_capacitance) / 2, rel=1e-5)


def latch_library(latch=True):
    output, tree = parse_expression("QN=~D;")
    pins = Latch("D", "WL", "WLB", True, "S") if latch else None
    cell = Cell("case_latch", ["D", "WL", "WLB"] if latch else ["D"], {output: tree}, area=10.0, latch=pins)
    tables = {name: [[0.1, 0.2], [0.3, 0.4]] for name in NAMES}
    arcs = [Arc("D", "QN", "negative_unate", tables)]
    if latch:
        arcs.append(Arc("WL", "QN", "non_unate", tables, kind="rising_edge"))
    capacitance = {pin: (0.002, 0.003) for pin in cell.inputs}
    result = CellResult(cell, arcs, capacitance, [("!D&!WL&WLB&QN", 5.0)], 5.0)
    if latch:
        result.constraints = {"setup_falling": {"rise": [[0.05, 0.06], [0.07, 0.08]], "fall": [[0.04, 0.05], [0.06, 0.07]]},
                              "hold_falling": {"rise": [[-0.02, -0.03], [-0.04, -0.05]], "fall": [[-0.01, -0.02], [-0.03, -0.04]]}}
        result.pulse_width = [0.06, 0.3]
    return library_text("case_typ", TYPICAL, [result], (0.01, 0.1), (0.001, 0.01), 0.1, (0.02, 0.5))


def test_latch_reads_back_with_its_groups():
    text = latch_library()
    cell = parse(text).cell("case_latch")
    assert cell.group.subgroups("latch")[0].get("enable").strip('"') == "WL"
    assert cell.pin("QN").function.strip('"') == "IQN"
    assert [timing.timing_type for timing in cell.pin("QN").timing] == ["combinational", "rising_edge"]
    kinds = {timing.timing_type: timing for timing in cell.pin("D").timing}
    assert kinds["hold_falling"].tables["rise_constraint"].entry(2, 1) == -0.04
    assert kinds["setup_falling"].tables["fall_constraint"].entry(1, 2) == 0.05
    width = cell.pin("WL").timing[0]
    assert width.timing_type == "min_pulse_width" and width.tables["rise_constraint"].entry(2) == 0.3
    assert cell.pin("WL").group.get("clock") == "true"
    assert "clock" not in cell.pin("WLB").group.attributes and not cell.pin("WLB").timing


def test_constraint_templates_only_in_a_library_with_a_latch():
    assert "lu_table_template (constraint_4x4)" in latch_library()
    assert "lu_table_template (constraint_4x4)" not in latch_library(latch=False)
