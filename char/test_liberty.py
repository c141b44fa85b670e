from pathlib import Path

import pytest

from cell import Cell, parse_expression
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
