import os
from pathlib import Path

import pytest

import libread
from libread import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
SMALL = CASES / "small.lib"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit():
    return libread.read(KIT_LIB)


@pytest.fixture(scope="module")
def small():
    return libread.read(SMALL)


@pytest.fixture
def table(small):
    return small.cell("case_nand2").pin("Y").timing[0].cell_rise


def line_of(text, fragment):
    lines = [number for number, line in enumerate(text.splitlines(), 1) if fragment in line]
    assert len(lines) == 1, fragment
    return lines[0]


def garbled(tmp_path, old, new, count=1):
    text = SMALL.read_text()
    assert text.count(old) >= count
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, count))
    return path, path.read_text()


def fails_at(path, line, match):
    with pytest.raises(LibertyError, match=match) as caught:
        libread.read(path)
    assert str(caught.value).startswith(f"{path}:{line}: "), str(caught.value)


# The kit's library

def test_kit_library_reads_whole(kit):
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert len(kit.cells) == 84
    assert kit.attributes["time_unit"] == "1ns"
    assert kit.attributes["nom_voltage"] == "1.2"
    assert kit.time_unit_ns() == 1.0
    assert kit.load_unit_pf() == 1.0


def test_kit_nand4_tables(kit):
    cell = kit.cell("sg13g2_nand4_1")
    output = cell.pin("Y")
    assert output.direction == "output"
    assert output.function == "!(A*B*C*D)"
    arc = output.timing[0]
    assert (arc.related_pin, arc.timing_sense, arc.timing_type, arc.when) == ("A", "negative_unate", "combinational", None)
    assert arc.cell_rise.entry(1, 1) == 0.0272572
    assert arc.cell_rise.entry(7, 7) == 2.06166
    assert arc.cell_rise.index_1[1] == 0.0966
    assert arc.cell_rise.index_2[1] == 0.0234
    assert [timing.related_pin for timing in output.timing] == ["A", "B", "C", "D"]
    assert [power.related_pin for power in output.internal_power] == ["A", "B", "C", "D"]


def test_kit_nand4_pins_and_leakage(kit):
    cell = kit.cell("sg13g2_nand4_1")
    assert cell.area == 10.8864
    assert list(cell.pins) == ["Y", "A", "B", "C", "D"]
    first = cell.pin("A")
    assert first.direction == "input"
    assert first.capacitance == 0.00287103
    assert first.rise_capacitance == 0.00290247
    assert len(cell.leakage_power) == 16
    assert (cell.leakage_power[0].when, cell.leakage_power[0].value) == ("!A&!B&!C&!D&Y", 89.0856)


def test_kit_statetable_string_joins_its_lines(kit):
    table = kit.cell("sg13g2_lgcp_1").group.subgroups("statetable")[0]
    assert table.args == ["CLK GATE", "int_GATE"]
    assert table.get("table").split(",") == ["L L : - : L ", "               L H : - : H ", "               H - : - : N "]


def test_missing_cell_and_pin_fail(kit):
    with pytest.raises(LibertyError, match="no cell nokit_nand4_1"):
        kit.cell("nokit_nand4_1")
    with pytest.raises(LibertyError, match="has no pin E"):
        kit.cell("sg13g2_nand4_1").pin("E")


# Our own style of library

def test_small_library(small):
    cell = small.cell("case_nand2")
    assert [(power.when, power.value) for power in cell.leakage_power] == [("!A&!B", 12.5), ("A&B", 31.25)]
    arc = cell.pin("Y").timing[1]
    assert arc.related_pin == "B"
    assert arc.rise_transition is None
    assert arc.cell_fall.values[2] == [0.0524, 0.0697, 0.1219, 0.1836]
    assert arc.cell_rise.variables == ("input_net_transition", "total_output_net_capacitance")
    second = cell.pin("B")
    assert (second.capacitance, second.rise_capacitance, second.fall_capacitance) == (0.0019, 0.00194, 0.00186)


def test_index_from_template(small):
    arc = small.cell("case_xor2").pin("Y").timing[0]
    assert arc.when == "!B"
    assert arc.cell_rise.index_1 == [0.01, 0.05, 0.2]
    assert arc.cell_rise.index_2 == [0.001, 0.01, 0.04, 0.1]
    assert arc.cell_fall.entry(2, 3) == 0.0941


def test_one_dimensional_and_scalar_tables(small):
    power = small.cell("case_nand2").pin("Y").internal_power[0]
    assert power.related_pin == "A"
    assert power.rise_power.index_2 == []
    assert power.rise_power.entry(3) == 0.00187
    assert power.rise_power.lookup(0.03) == pytest.approx(0.001275)
    assert power.fall_power.entry(1) == 0.00098
    with pytest.raises(LibertyError, match=r"entry \(4\)"):
        power.rise_power.entry(4)
    with pytest.raises(LibertyError, match="no index"):
        power.fall_power.lookup(0.03)
    with pytest.raises(LibertyError, match="1 index values"):
        power.rise_power.lookup(0.03, 0.01)


# Lookup

def test_lookup_at_grid_point(table):
    assert table.lookup(0.05, 0.04) == 0.1023
    assert table.entry(2, 3) == 0.1023
    assert table.entry(3, 2) == 0.0781


def test_lookup_between_points(table):
    # slew 0.02 is a quarter of the way from 0.01 to 0.05, load 0.0325 three quarters from 0.01 to 0.04:
    # 0.1875 * 0.0352 + 0.5625 * 0.0874 + 0.0625 * 0.0468 + 0.1875 * 0.1023 = 0.07786875
    assert table.lookup(0.02, 0.0325) == pytest.approx(0.07786875, rel=1e-12)


def test_lookup_at_index_ends(table):
    assert table.lookup(0.01, 0.001) == 0.0211
    assert table.lookup(0.01, 0.1) == 0.1539
    assert table.lookup(0.2, 0.001) == 0.0562
    assert table.lookup(0.2, 0.1) == 0.2166
    assert table.lookup(0.2, 0.04) == 0.1417
    assert table.lookup(0.05, 0.1) == 0.1712


@pytest.mark.parametrize("slew, load, named", [
    (0.01 - 1e-6, 0.01, "slew 0.009999"),
    (0.2 + 1e-6, 0.01, "slew 0.200001"),
    (0.05, 0.001 - 1e-6, "load 0.000999"),
    (0.05, 0.1 + 1e-6, "load 0.100001"),
    (float("nan"), 0.01, "slew nan"),
])
def test_lookup_past_an_index_end_fails(table, slew, load, named):
    with pytest.raises(LibertyError, match=rf"cell_rise of case_nand2/Y from A \(.*small.lib:\d+\): {named}") as caught:
        table.lookup(slew, load)
    assert "lies outside" in str(caught.value)


def test_entry_outside_grid_fails(table):
    for i, j in ((0, 1), (1, 0), (4, 1), (1, 5)):
        with pytest.raises(LibertyError, match=rf"entry \({i},{j}\) lies outside its 3x4 grid"):
            table.entry(i, j)


def test_load_first_table_refuses_lookup():
    text = SMALL.read_text().replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                                     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    arc = libread.parse(text, "swapped.lib").cell("case_nand2").pin("Y").timing[0]
    with pytest.raises(LibertyError, match="index_1 is total_output_net_capacitance"):
        arc.cell_rise.lookup(0.05, 0.04)


# Units

@pytest.mark.parametrize("unit, scale", [('"1ns"', 1.0), ('"1ps"', 1e-3), ('"100ps"', 0.1)])
def test_time_unit(unit, scale):
    library = libread.parse(SMALL.read_text().replace('time_unit : "1ns";', f"time_unit : {unit};"))
    assert library.time_unit_ns() == pytest.approx(scale)


def test_load_unit_in_femtofarads():
    library = libread.parse(SMALL.read_text().replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    assert library.load_unit_pf() == 1e-3


@pytest.mark.parametrize("old, new, match", [
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit '1 fortnight'"),
    ('time_unit : "1ns";', "", "time_unit None"),
])
def test_bad_time_unit_fails(old, new, match):
    library = libread.parse(SMALL.read_text().replace(old, new))
    with pytest.raises(LibertyError, match=match):
        library.time_unit_ns()


@pytest.mark.parametrize("new", ["capacitive_load_unit (1,farad);", "capacitive_load_unit (1);", ""])
def test_bad_load_unit_fails(new):
    library = libread.parse(SMALL.read_text().replace("capacitive_load_unit (1,pf);", new))
    with pytest.raises(LibertyError, match="expected one capacitive_load_unit"):
        library.load_unit_pf()


# Syntax

def test_simple_attribute_may_end_at_line_end():
    text = SMALL.read_text().replace("area : 5.4432;", "area : 5.4432")
    assert libread.parse(text).cell("case_nand2").area == 5.4432


def test_bus_bits_in_names():
    text = SMALL.read_text().replace("pin (B) {", "pin (B[1:0]) {")
    assert "B[1:0]" in libread.parse(text).cell("case_nand2").pins


def test_missing_semicolon_on_one_line_fails(tmp_path):
    path, text = garbled(tmp_path, "area : 5.4432;", "area : 5.4432 dont_use : true;")
    fails_at(path, line_of(text, "dont_use"), "expected ; after the value of area, found dont_use")


def test_unclosed_table_fails_at_next_group(tmp_path):
    path, text = garbled(tmp_path, '"0.0562, 0.0781, 0.1417, 0.2166" \\\n          );\n        }\n',
                         '"0.0562, 0.0781, 0.1417, 0.2166" \\\n          );\n')
    first_transition = line_of(text, "rise_transition (delay_3x4)")
    fails_at(path, first_transition, r"rise_transition opens inside cell_rise \(delay_3x4\) of line \d+, which is not closed")


def test_unclosed_timing_fails_at_next_timing(tmp_path):
    path, text = garbled(tmp_path, '"0.0467, 0.0552, 0.0938, 0.1516" \\\n          );\n        }\n      }\n',
                         '"0.0467, 0.0552, 0.0938, 0.1516" \\\n          );\n        }\n')
    second_timing = [number for number, line in enumerate(text.splitlines(), 1) if "timing () {" in line][1]
    fails_at(path, second_timing, "timing opens inside timing")


def test_unclosed_library_fails_at_its_line(tmp_path):
    path, text = garbled(tmp_path, "  }\n}\n", "  }\n")
    fails_at(path, line_of(text, "library (small_typ)"), r"library \(small_typ\) is not closed at the end of the file")


def test_extra_brace_fails_at_next_group(tmp_path):
    path, text = garbled(tmp_path, "    area : 9.072;\n", "    area : 9.072;\n  }\n")
    output = [number for number, line in enumerate(text.splitlines(), 1) if "pin (Y) {" in line][1]
    fails_at(path, output, r"pin opens inside library \(small_typ\) of line \d+, where it does not belong")


def test_extra_brace_at_end_fails(tmp_path):
    path = tmp_path / "extra.lib"
    path.write_text(SMALL.read_text() + "}\n")
    fails_at(path, len(path.read_text().splitlines()), "} closes no group")


def test_text_after_library_fails(tmp_path):
    path = tmp_path / "after.lib"
    path.write_text(SMALL.read_text() + "cell (case_inv) {\n}\n")
    fails_at(path, len(path.read_text().splitlines()) - 1, r"cell lies outside the library, which the } on line \d+ closed")


def test_short_values_row_fails(tmp_path):
    path, text = garbled(tmp_path, '"0.0305, 0.0468, 0.1023, 0.1712"', '"0.0305, 0.0468, 0.1023"')
    fails_at(path, line_of(text, '"0.0305, 0.0468, 0.1023"'), "values row 2 holds 3 numbers, the index asks for 4")


def test_missing_values_row_fails(tmp_path):
    path, text = garbled(tmp_path, '            "0.0305, 0.0468, 0.1023, 0.1712", \\\n', "")
    values = [number for number, line in enumerate(text.splitlines(), 1) if "values ( \\" in line][0]
    fails_at(path, values, "2 rows of values, the index asks for 3")


@pytest.mark.parametrize("value", ["0.1O23", "nan", "1_0", ""])
def test_non_numeric_value_fails(tmp_path, value):
    path, text = garbled(tmp_path, '"0.0305, 0.0468, 0.1023, 0.1712"', f'"0.0305, 0.0468, {value}, 0.1712"')
    fails_at(path, line_of(text, f'"0.0305, 0.0468, {value}, 0.1712"'), f"value '{value}' is not a number")


@pytest.mark.parametrize("index", ['index_1 ("0.05, 0.01, 0.2");', 'index_2 ("0.001, 0.01, 0.01, 0.1");'])
def test_non_increasing_index_fails(tmp_path, index):
    key = index.split()[0]
    good = 'index_1 ("0.01, 0.05, 0.2");' if key == "index_1" else 'index_2 ("0.001, 0.01, 0.04, 0.1");'
    path, text = garbled(tmp_path, f"          {good}", f"          {index}")
    fails_at(path, line_of(text, index), f"{key} does not increase")


def test_non_increasing_template_index_fails(tmp_path):
    path, text = garbled(tmp_path, '    index_1 ("0.01, 0.05, 0.2");\n    index_2',
                         '    index_1 ("0.01, 0.2, 0.05");\n    index_2')
    fails_at(path, line_of(text, '"0.01, 0.2, 0.05"'), "template delay_3x4: index_1 does not increase")


def test_unclosed_comment_fails(tmp_path):
    path, text = garbled(tmp_path, "/* the tables take their index from the template */", "/* the tables take")
    fails_at(path, line_of(text, "/* the tables take"), "comment is not closed")


def test_unclosed_string_fails(tmp_path):
    path, text = garbled(tmp_path, 'function : "A^B";', 'function : "A^B;')
    fails_at(path, line_of(text, '"A^B;'), "string is not closed on its line")


def test_stray_backslash_fails(tmp_path):
    path, text = garbled(tmp_path, "area : 9.072;", "area : 9.072; \\ x")
    fails_at(path, line_of(text, "9.072; \\"), r"unexpected character '\\\\'")


def test_attribute_given_twice_fails(tmp_path):
    path, text = garbled(tmp_path, "area : 9.072;", "area : 9.072;\n    area : 9.1;")
    fails_at(path, line_of(text, "area : 9.1;"), "area is given twice")


@pytest.mark.parametrize("line, label", [
    ('\n          index_1 ("0.01, 0.05, 0.2");', "cell_rise of case_nand2/Y from A: index_1"),
    ('\n          index_2 ("0.001, 0.01, 0.04, 0.1");', "cell_rise of case_nand2/Y from A: index_2"),
    ('\n    index_1 ("0.01, 0.05, 0.2");', "template delay_3x4: index_1"),
], ids=["table_index_1", "table_index_2", "template_index_1"])
def test_index_given_twice_fails(tmp_path, line, label):
    path, text = garbled(tmp_path, line, line + line)
    second = text[:text.index(line + line) + len(line) + 1].count("\n") + 1
    fails_at(path, second, f"{label} is given twice")


def test_undefined_template_fails(tmp_path):
    path, text = garbled(tmp_path, "rise_power (energy_3)", "rise_power (energy_9)")
    fails_at(path, line_of(text, "energy_9"), "template energy_9 is not defined")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        libread.read(tmp_path / "nokit.lib")
