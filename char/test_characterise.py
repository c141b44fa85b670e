import os
import subprocess
from pathlib import Path

import pytest

import characterise as characterise_command
from cell import Cell, CellError, load_cell, netlist_ports, parse_expression, read_source
from characterise import (CAPACITANCE_POINT, LOADS, SLEWS, Arc, CellResult, CharError, StateFigures, arcs_of,
                          characterise, read_corners, side_states, slowest, state_tables)
from measure import SETTLED, ArcRow, Corner, Leakage
from ngspice import Pool, RunError, header, parse_measures, run_deck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "urf_nand4_1.spice"
LIMITS = ROOT / "signoff" / "urf_cells.limits.toml"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def figures(side, rise, fall, sense="negative_unate"):
    """Two by two tables whose slews and energies tell which state they came from."""
    tables = {"cell_rise": rise, "cell_fall": fall}
    marker = side[0][1]
    for edge in ("rise", "fall"):
        tables[f"{edge}_transition"] = [[10 + marker, 20 + marker], [30 + marker, 40 + marker]]
        tables[f"{edge}_power"] = [[100 + marker, 200 + marker], [300 + marker, 400 + marker]]
    return StateFigures(side, sense, tables)


def nand4():
    cell = read_source(ROOT / "cells" / "urf_nand4_1.toml")
    cell.ports = ["A", "B", "C", "D", "Y", "VDD", "VSS"]
    return cell


# Side states and the slowest pick

def test_nand4_has_one_side_state_per_arc():
    cell = nand4()
    for pin in "ABCD":
        states = side_states(cell, pin, "Y")
        assert len(states) == 1
        side, sense = states[0]
        assert sense == "negative_unate"
        assert all(value == 1 for _, value in side)


def test_mux_select_is_binate_and_data_is_unate():
    output, tree = parse_expression("Y=A&~S|B&S;")
    cell = Cell("mux", tree.pins(), {output: tree})
    senses = sorted(sense for _, sense in side_states(cell, "S", "Y"))
    assert senses == ["negative_unate", "positive_unate"]
    assert [sense for _, sense in side_states(cell, "A", "Y")] == ["positive_unate", "positive_unate"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_taken_per_point_in_either_order(order):
    first = figures((("B", 0),), rise=[[5.0, 1.0], [1.0, 1.0]], fall=[[1.0, 1.0], [1.0, 2.0]])
    second = figures((("B", 1),), rise=[[4.0, 2.0], [1.0, 1.0]], fall=[[1.0, 1.0], [1.0, 3.0]])
    states = [first, second]
    tables = slowest([states[index] for index in order])
    assert tables["cell_rise"][0] == [5.0, 2.0]
    assert tables["rise_transition"][0] == [10, 21]
    assert tables["rise_power"][0] == [100, 201]
    assert tables["cell_fall"][1] == [1.0, 3.0]
    assert tables["fall_transition"][1][1] == 41
    assert tables["fall_power"][1][1] == 401


def mux_states(delays, senses=None):
    """StateFigures of one mux arc, a state for each (side, delay of every entry)."""
    found = []
    for index, (side, delay) in enumerate(delays):
        table = [[delay, delay], [delay, delay]]
        sense = senses[index] if senses else "positive_unate"
        state = figures(side, rise=table, fall=[[1.0, 1.0], [1.0, 1.0]], sense=sense)
        state.tables["rise_transition"] = [[20 + index] * 2] * 2
        found.append(state)
    return found


@pytest.mark.parametrize("slower", [0, 1])
def test_mux_data_arc_takes_its_select_state_and_the_slower_data_state(slower):
    delays = [1.0, 1.0]
    delays[slower] = 1.5
    states = mux_states([((("S", 0), ("A1", 0)), delays[0]), ((("S", 0), ("A1", 1)), delays[1])])
    found = arcs_of("A0", "Y", states)
    assert [(arc.when, arc.sdf_cond, arc.sense) for arc in found] == [("!S", "S == 1'b0", "positive_unate")]
    assert found[0].tables["cell_rise"][1][1] == 1.5
    assert found[0].tables["rise_transition"][0][0] == 20 + slower


@pytest.mark.parametrize("slower", [0, 1])
def test_mux_select_arcs_for_each_data_state_and_the_slower_without_when(slower):
    delays = [1.0, 1.0]
    delays[slower] = 1.5
    states = mux_states([((("A0", 0), ("A1", 1)), delays[0]), ((("A0", 1), ("A1", 0)), delays[1])],
                        senses=["positive_unate", "negative_unate"])
    found = arcs_of("S", "Y", states)
    assert [(arc.when, arc.sense) for arc in found] == [("", "non_unate"), ("!A0&A1", "positive_unate"),
                                                         ("A0&!A1", "negative_unate")]
    assert found[0].tables["cell_rise"][0][0] == 1.5
    assert [arc.tables["cell_rise"][0][0] for arc in found[1:]] == delays
    assert found[2].sdf_cond == "A0 == 1'b1 && A1 == 1'b0"


def test_arc_whose_state_fixes_every_other_pin_has_no_when():
    state = figures((("B", 1), ("C", 1), ("D", 1)), rise=[[1.0, 1.0], [1.0, 1.0]], fall=[[1.0, 1.0], [1.0, 1.0]])
    found = arcs_of("A", "Y", [state])
    assert [(arc.when, arc.sense) for arc in found] == [("", "negative_unate")]


def test_states_of_one_sense_that_fill_no_cube_get_an_arc_each():
    # Y = ~(A & (B | C)): A moves Y when B or C is high
    sides = [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    states = [figures(side, rise=[[1.0, 1.0], [1.0, 1.0 + index]], fall=[[1.0, 1.0], [1.0, 1.0]])
              for index, side in enumerate(sides)]
    found = arcs_of("A", "Y", states)
    assert [arc.when for arc in found] == ["", "!B&C", "B&!C", "B&C"]
    assert found[0].tables["cell_rise"][1][1] == 3.0
    assert all(arc.sense == "negative_unate" for arc in found)


def test_no_state_fails():
    with pytest.raises(CharError):
        slowest([])


# Pin capacitance from runs that a script answers

class Scripted:
    """A pool whose runs give charge(job, load index) in fF, rise and fall, and fixed other figures."""

    def __init__(self, charge, settled=0.0):
        self.charge = charge
        self.settled = settled

    def map(self, jobs):
        return [self.answer(job) for job in jobs]

    def answer(self, job):
        if isinstance(job, Leakage):
            return {name: 1e-11 for name in job.wanted()}
        values = {}
        for index in range(len(job.loads_pf)):
            for edge in ("first", "second"):
                values.update({f"delay_{edge}_{index}": 1e-10, f"slew_{edge}_{index}": 1e-10,
                               f"energy_{edge}_{index}": 1e-14, f"settled_{edge}_{index}": 0.0})
            rise, fall = self.charge(job, index)
            values[f"charge_first_{index}"] = rise * 1e-15 * TYPICAL.vdd
            values[f"charge_second_{index}"] = -fall * 1e-15 * TYPICAL.vdd
        values["settled_first_0"] = self.settled
        return values


def made_up(name, *expressions):
    outputs = {}
    for text in expressions:
        output, tree = parse_expression(text)
        outputs[output] = tree
    inputs = [pin for tree in outputs.values() for pin in tree.pins()]
    cell = Cell(name, list(dict.fromkeys(inputs)), outputs)
    cell.ports = cell.inputs + list(outputs) + ["VDD", "VSS"]
    return cell


def scripted(cell, charge, settled=0.0, slews=(0.01, 0.1), loads=(0.001, 0.01)):
    return characterise([(cell, Path("nokit.spice"))], TYPICAL, Scripted(charge, settled), slews=slews,
                        loads=loads, capacitance_point=(0, 0))[0]


@pytest.mark.parametrize("larger", [0, 1])
def test_pin_capacitance_is_the_largest_over_side_states(larger):
    # A's two side states differ in B; the rise is larger in one of them and the fall in the other
    def charge(job, index):
        if job.pin != "A":
            return 1.0, 1.0
        return (3.0, 4.0) if dict(job.side)["B"] == larger else (2.0, 5.0)
    result = scripted(made_up("case_mux", "Y=A&~S|B&S;"), charge)
    assert result.capacitance["A"] == (pytest.approx(0.003), pytest.approx(0.005))


@pytest.mark.parametrize("larger", ["Y", "Z"])
def test_pin_capacitance_is_the_largest_over_outputs(larger):
    def charge(job, index):
        return (3.0, 4.0) if job.output == larger else (2.0, 5.0)
    result = scripted(made_up("case_andor", "Y=A&B;", "Z=A|B;"), charge)
    for pin in "AB":
        assert result.capacitance[pin] == (pytest.approx(0.003), pytest.approx(0.005))


def test_pin_capacitance_is_taken_at_the_documented_point():
    # README gives input slew 96.6 ps and load 1 fF; every other point of the grid gives twice the charge
    i, j = CAPACITANCE_POINT
    assert (SLEWS[i], LOADS[j]) == (0.0966, 0.001)

    def charge(job, index):
        if (job.slew_ns, job.loads_pf[index]) == (0.0966, 0.001):
            return 2.5, 3.5
        return 5.0, 7.0
    cell = made_up("case_nand2", "Y=~(A&B);")
    result = characterise([(cell, Path("nokit.spice"))], TYPICAL, Scripted(charge))[0]
    for pin in "AB":
        rise, fall = result.capacitance[pin]
        assert rise == pytest.approx(0.0025, rel=1e-9)
        assert fall == pytest.approx(0.0035, rel=1e-9)


# The load's CV2 in the energy of a rising output

def energy_row(energies, rises=True):
    """One row of runs whose first edge moves the output up (or down) with the given supply energies in pJ."""
    job = ArcRow("case", "nokit.spice", (), TYPICAL, "A", "Y", (), rises, 0.1, tuple(LOADS[:len(energies)]))
    values = {}
    for index, energy in enumerate(energies):
        for edge in ("first", "second"):
            values.update({f"delay_{edge}_{index}": 1e-10, f"slew_{edge}_{index}": 1e-10,
                           f"settled_{edge}_{index}": 0.0, f"energy_{edge}_{index}": energy * 1e-12})
    return job, values


@pytest.mark.parametrize("share, charged", [(0.49, False), (0.51, True)])
def test_load_cv2_is_taken_off_only_where_the_supply_charges_the_load(share, charged):
    # The supply's energy grows by share times the load's CV2: a gate output near 1, a pass-gate output near 0
    square = TYPICAL.vdd ** 2
    energies = [0.005 + share * load * square for load in LOADS]
    job, values = energy_row(energies)
    tables = state_tables([(job, values)], TYPICAL.vdd, LOADS)
    taken = [load * square if charged else 0.0 for load in LOADS]
    assert tables["rise_power"][0] == pytest.approx([energy - cv2 for energy, cv2 in zip(energies, taken)])
    assert tables["fall_power"][0] == pytest.approx(energies)


@pytest.mark.parametrize("energy, charged", [(0.49 * 0.0234 * 1.44, False), (0.51 * 0.0234 * 1.44, True)])
def test_single_load_compares_the_energy_with_half_the_load_cv2(energy, charged):
    job, values = energy_row([energy], rises=False)
    tables = state_tables([(job, values)], TYPICAL.vdd, (0.0234,))
    # The output falls on the first edge and rises on the second
    assert tables["rise_power"][0][0] == pytest.approx(energy - (0.0234 * 1.44 if charged else 0.0))
    assert tables["fall_power"][0][0] == pytest.approx(energy)


@pytest.mark.parametrize("rise, fall", [(0.0, 1.0), (1.0, -1e-6)])
def test_pin_capacitance_not_positive_fails(rise, fall):
    with pytest.raises(CharError, match="pin A capacitance"):
        scripted(made_up("case_nand2", "Y=~(A&B);"), lambda job, index: (rise, fall))


def test_output_just_inside_the_settle_limit_passes():
    assert scripted(made_up("case_nand2", "Y=~(A&B);"), lambda job, index: (1.0, 1.0), SETTLED * 0.99).arcs


def test_output_just_past_the_settle_limit_fails():
    with pytest.raises(CharError, match="not settled at the end of the first edge"):
        scripted(made_up("case_nand2", "Y=~(A&B);"), lambda job, index: (1.0, 1.0), SETTLED * 1.01)


# Inputs that must stop the characterisation

def test_corner_missing_from_limits_fails():
    with pytest.raises(CharError, match="nokit_corner"):
        read_corners(LIMITS, ["nokit_corner"])


def test_expression_garbled_fails():
    with pytest.raises(CellError):
        parse_expression("Y=~(A&B;")


def test_leaf_source_gives_its_function():
    cell = read_source(ROOT / "cells" / "urf_tgmux2_1.toml")
    assert cell.inputs == ["A0", "S", "A1"]
    assert cell.function("Y") == "A0&!S|A1&S"
    assert [cell.evaluate("Y", {"A0": 1, "A1": 0, "S": select}) for select in (0, 1)] == [1, 0]


def test_schematic_source_without_function_fails(tmp_path):
    source = tmp_path / "leaf.toml"
    source.write_text('name = "leaf"\nschematic = "cdl/leaf.cdl"\nmax_sites = 7\n')
    with pytest.raises(CellError, match="drawn from a schematic needs a name and a function"):
        read_source(source)


def test_netlist_without_the_cell_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(CellError):
        netlist_ports(garbled, "urf_nand4_1")


def test_netlist_with_other_ports_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt urf_nand4_1 A B C Y VDD VSS\n.ends\n")
    with pytest.raises(CellError, match="ports"):
        load_cell(ROOT / "cells" / "urf_nand4_1.toml", other, ROOT / "lef" / "urf_nand4_1.lef")


def test_measure_missing_from_output_fails():
    with pytest.raises(RunError, match="delay_first_0"):
        parse_measures("slew_first_0 = 1e-11\n", ["delay_first_0", "slew_first_0"], "test")


def test_failed_measure_fails():
    text = "delay_first_0 = 1e-11\n meas tran slew_first_0 trig v(y) val=0.96 rise=1 failed!\n"
    with pytest.raises(RunError, match="failed"):
        parse_measures(text, ["delay_first_0"], "test")


def test_failing_ngspice_run_fails(tmp_path):
    deck = "* broken deck\n" + header("tt", 1.2, 25) + "xdut a y nokit_cell\n.end\n"
    with pytest.raises(RunError):
        run_deck(tmp_path, deck, ["delay"], "broken deck")


def test_garbled_netlist_fails_in_ngspice(tmp_path):
    garbled = tmp_path / "urf_nand4_1.spice"
    garbled.write_text(NETLIST.read_text().replace("sg13_lv_nmos", "sg13_nokit_nmos", 1))
    job = ArcRow("urf_nand4_1", str(garbled), ("A", "B", "C", "D", "Y", "VDD", "VSS"), TYPICAL, "A", "Y",
                 (("B", 1), ("C", 1), ("D", 1)), False, 0.0966, (0.0234,))
    with pytest.raises(RunError, match="urf_nand4_1 at typ_1p20V_25C, arc A to Y"):
        Pool(1, tmp_path).map([job])


# One point against a plain transient written apart from the characteriser

PLAIN = """* plain transient of urf_nand4_1, A rising then falling, 0.0234 pF
{header}
.include {netlist}
xdut a side side side y vdd 0 urf_nand4_1
vvdd vdd 0 1.2
vside side 0 1.2
va a 0 pwl(0 0 1n 0 1.161n 1.2 11n 1.2 11.161n 0)
cy y 0 23.4f
.option method=gear reltol=1e-5
.tran 1p 21n 0 1p
.meas tran tpfall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran tprise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran tffall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran trrise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.meas tran qvdd_up integ i(vvdd) from=1n to=11n
.meas tran qvdd_down integ i(vvdd) from=11n to=20.99n
.meas tran qin_up integ i(va) from=1n to=11n
.meas tran qin_down integ i(va) from=11n to=20.99n
.end
"""


def test_one_point_against_a_plain_transient(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    plain = PLAIN.format(header=header("tt", 1.2, 25), netlist=NETLIST)
    wanted = ["tpfall", "tprise", "tffall", "trrise", "qvdd_up", "qvdd_down", "qin_up", "qin_down"]
    measured = run_deck(tmp_path / "plain", plain, wanted, "plain transient")

    cell = load_cell(ROOT / "cells" / "urf_nand4_1.toml", NETLIST, ROOT / "lef" / "urf_nand4_1.lef")
    results = characterise([(cell, NETLIST)], TYPICAL, Pool(1, tmp_path / "char"), slews=(0.0966,),
                           loads=(0.0234,), capacitance_point=(0, 0))
    arc = [arc for arc in results[0].arcs if arc.pin == "A"][0]

    # 0.161 ns from 0% to 100% is 0.0966 ns from 20% to 80%
    assert arc.tables["cell_fall"][0][0] == pytest.approx(measured["tpfall"] * 1e9, rel=0.01)
    assert arc.tables["cell_rise"][0][0] == pytest.approx(measured["tprise"] * 1e9, rel=0.01)
    assert arc.tables["fall_transition"][0][0] == pytest.approx(measured["tffall"] * 1e9, rel=0.01)
    assert arc.tables["rise_transition"][0][0] == pytest.approx(measured["trrise"] * 1e9, rel=0.01)

    # Energy in pJ: the supply's charge times vdd, less the load's CV2 on the rising output; the side
    # inputs have their own source, as in the characteriser
    rise_energy = -measured["qvdd_down"] * 1.2 * 1e12 - 0.0234 * 1.44
    fall_energy = -measured["qvdd_up"] * 1.2 * 1e12
    assert arc.tables["rise_power"][0][0] == pytest.approx(rise_energy, rel=0.03)
    assert arc.tables["fall_power"][0][0] == pytest.approx(fall_energy, rel=0.05, abs=2e-5)

    # Capacitance in pF: charge through the input source over the swing
    rise, fall = results[0].capacitance["A"]
    assert rise == pytest.approx(-measured["qin_up"] / 1.2 * 1e12, rel=0.02)
    assert fall == pytest.approx(measured["qin_down"] / 1.2 * 1e12, rel=0.02)



# Liberty text read back

def test_liberty_with_a_when_arc_reads_back():
    from characterise import Arc, CellResult
    from liberty import library_text
    from libread import parse

    output, tree = parse_expression("Y=A&~S|B&S;")
    cell = Cell("case_mux", tree.pins(), {output: tree}, area=12.5)
    grid = [[0.1, 0.2], [0.3, 0.4]]
    tables = {name: [[value + offset for value in row] for row in grid]
              for offset, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                             "rise_power", "fall_power"))}
    arcs = [Arc("S", "Y", "non_unate", tables),
            Arc("S", "Y", "positive_unate", tables, "!A&B", "A == 1'b0 && B == 1'b1")]
    result = CellResult(cell, arcs, {pin: (0.002, 0.003) for pin in cell.inputs}, [("!A&!S&!B", 5.0)], 5.0)
    text = library_text("case_typ", TYPICAL, [result], (0.01, 0.1), (0.001, 0.01), 0.1)
    read = parse(text).cell("case_mux")
    timing = read.pin("Y").timing
    assert [arc.when for arc in timing] == [None, "!A&B"]
    assert timing[1].cell_fall.entry(2, 1) == pytest.approx(2.3)
    assert timing[0].rise_transition.entry(1, 2) == pytest.approx(1.2)
    assert read.pin("Y").function == "A&!S|B&S"
    assert read.pin("S").fall_capacitance == pytest.approx(0.003)


LEAKAGE = """* plain operating point of urf_nand4_1 with every input high
{header}
.include {netlist}
xdut a b c d y vdd 0 urf_nand4_1
vvdd vdd 0 1.2
va a 0 1.2
vb b 0 1.2
vc c 0 1.2
vd d 0 1.2
.control
op
let total = -1.2*(i(vvdd) + i(va) + i(vb) + i(vc) + i(vd))
let supply = -1.2*i(vvdd)
print total supply
.endc
.end
"""


def test_leakage_counts_the_inputs_as_a_plain_operating_point_does(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    plain = run_deck(tmp_path / "plain", LEAKAGE.format(header=header("tt", 1.2, 25), netlist=NETLIST),
                     ["total", "supply"], "plain operating point")
    cell = load_cell(ROOT / "cells" / "urf_nand4_1.toml", NETLIST, ROOT / "lef" / "urf_nand4_1.lef")
    results = characterise([(cell, NETLIST)], TYPICAL, Pool(1, tmp_path / "char"), slews=(0.0966,),
                           loads=(0.0234,), capacitance_point=(0, 0))
    leakage = dict(results[0].leakage)
    assert len(leakage) == 16
    # In pW; with every input high the gates' leakage adds a third to what the supply alone gives
    assert leakage["A&B&C&D"] == pytest.approx(plain["total"] * 1e12, rel=0.01)
    assert plain["total"] > 1.3 * plain["supply"]
    assert results[0].mean_leakage == pytest.approx(sum(leakage.values()) / 16)


# The command's exit status

def stand_in_results(cells, corner, pool):
    table = [[0.1] * len(LOADS) for _ in SLEWS]
    tables = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_power", "fall_power")}
    results = []
    for cell, _ in cells:
        arcs = [Arc(pin, "Y", "negative_unate", tables) for pin in cell.inputs]
        results.append(CellResult(cell, arcs, {pin: (0.002, 0.003) for pin in cell.inputs}, [("!A", 5.0)], 5.0))
    return results


def run_main(tmp_path, corners):
    return characterise_command.main(["--cells", "urf_nand4_1", "--corners", *corners, "--limits", str(LIMITS),
                                      "--sources", str(ROOT / "cells"), "--netlists", str(NETLIST.parent),
                                      "--lef", str(ROOT / "build" / "lef"), "--out", str(tmp_path / "lib"),
                                      "--work", str(tmp_path / "work"), "--jobs", "1"])


def test_main_exits_0_after_writing_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise_command, "characterise", stand_in_results)
    corners = ["typ_1p20V_25C", "fast_1p32V_m40C"]
    assert run_main(tmp_path, corners) == 0
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == [f"urf_{name}.lib" for name in sorted(corners)]


def test_main_exits_1_when_a_corner_fails(tmp_path, monkeypatch, capsys):
    def failing(cells, corner, pool):
        raise CharError(f"urf_nand4_1 at {corner.name}: no arc from A")

    monkeypatch.setattr(characterise_command, "characterise", failing)
    assert run_main(tmp_path, ["typ_1p20V_25C"]) == 1
    assert "no arc from A" in capsys.readouterr().err
    assert not list((tmp_path / "lib").iterdir())
