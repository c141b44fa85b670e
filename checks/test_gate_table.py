import json
import os

import pytest

import gate_table as gt

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_LEF = os.path.join(KIT, "lef/sg13g2_stdcell.lef")
KIT_LIB = os.path.join(KIT, "lib/sg13g2_stdcell_typ_1p20V_25C.lib")
SITE = 0.48

SAT = "solve build/gates/model/gate_oai22: sat with order_3.smt2 (1 run), the best of 4 models (1 at its width), " \
      "work used 0.089581 (width 0.007846, later 0.081735), 3.33 s\n"
UNSAT = "solve build/gates/model/gate_maj3: unsat in all 32 models of 2 runs, work used 0.045843 (width 0.045843, later 0.000000), " \
        "25.95 s\n"
LIMIT = "solve build/gates/model/gate_maj3: limit at order_2.smt2 (2 runs) of 32 models, work used 20.000131 " \
        "(width 3.000000, later 17.000131), 93.10 s\n"


def write(path, text):
    path.write_text(text)
    return str(path)


def test_kit_widths_match_a_hand_count():
    # sg13g2_nand2_1 is 1.92 um wide and sg13g2_a21oi_1 2.40 um: 4 and 5 sites of 0.48 um
    widths = gt.macro_widths(KIT_LEF)
    assert gt.sites(widths["sg13g2_nand2_1"], SITE) == 4
    assert gt.sites(widths["sg13g2_a21oi_1"], SITE) == 5
    # two NAND2 and an O21AI (2.40 um): 4 + 4 + 5
    assert gt.kit_sites({"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1}, widths, SITE) == 13


def test_width_off_the_site_grid_fails():
    assert gt.sites(1.92, SITE) == 4
    with pytest.raises(gt.TableError, match="whole number"):
        gt.sites(1.925, SITE)


def test_unknown_kit_cell_fails():
    with pytest.raises(gt.TableError, match="nokit_nand2"):
        gt.kit_sites({"nokit_nand2": 1}, {"sg13g2_nand2_1": 1.92}, SITE)


def test_lef_without_size_or_macro_fails(tmp_path):
    with pytest.raises(gt.TableError, match="no SIZE"):
        gt.macro_widths(write(tmp_path / "a.lef", "MACRO g\n  CLASS CORE ;\nEND g\n"))
    with pytest.raises(gt.TableError, match="no MACRO"):
        gt.macro_widths(write(tmp_path / "b.lef", "VERSION 5.8 ;\n"))
    with pytest.raises(gt.TableError, match="absent.lef"):
        gt.macro_widths(str(tmp_path / "absent.lef"))


def test_stat_report():
    good = json.dumps({"modules": {"\\gate": {"num_cells_by_type": {"\\sg13g2_nand2_1": 2}}}})
    assert gt.stat_cells(good, "gate") == {"sg13g2_nand2_1": 2}
    for bad in ("{", json.dumps({"modules": {}}), json.dumps({"modules": {"gate": {"num_cells_by_type": {}}}})):
        with pytest.raises(gt.TableError, match="gate"):
            gt.stat_cells(bad, "gate")


# The latch at 0.74/1.12 um: every order of the fewest runs refused, and the tristate with no model at all
SAT_LATER = "solve build/gates/model/latch_074_112: sat with order_0.smt2 (2 runs), the best of 4 models (2 at its width) " \
            "after 3 unsat models of fewer runs, 30 orders refused before the solver, " \
            "work used 0.551691 (width 0.328378, later 0.223313), 10.86 s\n"
REFUSED = "solve build/gates/model/tristate_074_112: unsat in all 0 models of 1 and 2 runs, 34 orders refused before the " \
          "solver, work used 0.000000 (width 0.000000, later 0.000000), 0.00 s\n"


def test_solve_lines(tmp_path):
    sat = gt.solve_line(write(tmp_path / "a.solve", SAT))
    assert (sat["status"], sat["file"], sat["listed"], sat["tied"], sat["used"]) == ("sat", "order_3.smt2", "4", "1", "0.089581")
    assert (sat["width"], sat["later"], sat["runs"], sat["refused"]) == ("0.007846", "0.081735", "1", 0)
    unsat = gt.solve_line(write(tmp_path / "b.solve", UNSAT))
    assert (unsat["status"], unsat["file"], unsat["seconds"], unsat["listed"]) == ("unsat", None, "25.95", "32")
    undecided = gt.solve_line(write(tmp_path / "c.solve", LIMIT))
    assert (undecided["status"], undecided["file"], undecided["at"], undecided["runs"]) == ("limit", None, "order_2.smt2", "2")
    later = gt.solve_line(write(tmp_path / "d.solve", SAT_LATER))
    assert (later["file"], later["runs"], later["skipped"], later["refused"]) == ("order_0.smt2", "2", "3", 30)
    refused = gt.solve_line(write(tmp_path / "e.solve", REFUSED))
    assert (refused["status"], refused["listed"], refused["runs"], refused["refused"]) == ("unsat", "0", "1 and 2", 34)
    for name, text in (("garbled", SAT.replace("work used", "work")), ("two", SAT + UNSAT), ("empty", ""),
                       ("untied", SAT.replace(" (1 at its width)", "")),
                       ("no_runs", SAT.replace(" (1 run)", "")),
                       ("unsat_after", UNSAT.replace("2 runs,", "2 runs after 3 unsat models of fewer runs,")),
                       ("tied_unsat", UNSAT.replace("runs,", "runs (2 at its width),")),
                       ("whole_work", SAT.replace("0.089581", "89581")),
                       ("no_phases", SAT.replace(" (width 0.007846, later 0.081735)", "")),
                       ("phases_short", SAT.replace("later 0.081735", "later 0.081732")),
                       ("phases_over", SAT.replace("width 0.007846", "width 0.007849"))):
        with pytest.raises(gt.TableError):
            gt.solve_line(write(tmp_path / f"{name}.solve", text))
    with pytest.raises(gt.TableError, match="absent.solve"):
        gt.solve_line(str(tmp_path / "absent.solve"))


def test_phases_rounded_apart_still_add_up(tmp_path):
    # 0.0000004 + 0.0000004 = 0.0000008: printed as 0.000000, 0.000000 and 0.000001
    line = UNSAT.replace("0.045843 (width 0.045843, later 0.000000)", "0.000001 (width 0.000000, later 0.000000)")
    assert gt.solve_line(write(tmp_path / "a.solve", line))["used"] == "0.000001"


ANSWER = "status sat\nmodel order_3.smt2\nwork_used 0.089581\nobjective 0 6\nobjective 1 1337\nobjective 2 5\nvalue x 1\n"


def test_answer_objectives(tmp_path):
    sat = gt.solve_line(write(tmp_path / "a.solve", SAT))
    assert gt.answer_objectives(write(tmp_path / "a.answer", ANSWER), sat) == [6, 1337, 5]
    unsat = gt.solve_line(write(tmp_path / "b.solve", UNSAT))
    assert gt.answer_objectives(str(tmp_path / "absent.answer"), unsat) == []
    for name, text in (("other_model", ANSWER.replace("order_3", "order_2")), ("no_model", ANSWER.replace("model order_3.smt2\n", "")),
                       ("gap", ANSWER.replace("objective 1 1337\n", "")), ("none", "status sat\nmodel order_3.smt2\n"),
                       ("garbled", ANSWER.replace("objective 2 5", "objective 2 five"))):
        with pytest.raises(gt.TableError):
            gt.answer_objectives(write(tmp_path / f"{name}.answer", text), sat)
    with pytest.raises(gt.TableError, match="absent.answer"):
        gt.answer_objectives(str(tmp_path / "absent.answer"), sat)


def solve_row(name, used):
    return {"name": name, "devices": 4, "constraints": 100, "order": "order_0 of 2", "runs": "1", "refused": 3, "tied": 2, "used": used,
            "width_work": used / 4, "later_work": used - used / 4, "seconds": 1.0, "objectives": [4, 1, 498, 0], "width": "4 sites"}


def test_solve_table_names_the_largest_work():
    for rows in ([solve_row("gate_a", 1.5), solve_row("gate_b", 0.25)], [solve_row("gate_b", 0.25), solve_row("gate_a", 1.5)]):
        table = gt.solve_table(rows, 20.0)
        assert table.endswith("The largest work is 1.500 units, by gate_a, against the limit of 20 units.\n")
        assert "| gate_a | 4 | 100 | order_0 of 2 | 1 | 3 | 2 | 4, 1, 498, 0 | 1 | 0.375 | 1.125 | 1.500 | 1.00 s | 4 sites |" in table


def test_solve_table_needs_the_limit(tmp_path, capsys):
    out = tmp_path / "solve.md"
    template = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech", "slice_template.toml")
    code = gt.main(["solve", "--gates", "gate_a", "--sources", str(tmp_path), "--built", str(tmp_path),
                    "--schematics", str(tmp_path), "--template", template, "--out", str(out)])
    assert code == 1
    assert "solve needs --limit" in capsys.readouterr().err
    assert not out.exists()


def test_solve_table_takes_a_fractional_limit(tmp_path, capsys):
    (tmp_path / "lef").mkdir()
    (tmp_path / "model" / "gate_a").mkdir(parents=True)
    write(tmp_path / "gate_a.toml", 'name = "gate_a"\nexpression = "Y=~A;"\n')
    write(tmp_path / "gate_a.cdl", "MN0 Y A VSS VSS sg13_lv_nmos\nMP0 Y A VDD VDD sg13_lv_pmos\n")
    write(tmp_path / "model/gate_a.solve", UNSAT)
    write(tmp_path / "model/gate_a/order_0.smt2", "(assert true)\n")
    out = tmp_path / "solve.md"
    template = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech", "slice_template.toml")
    code = gt.main(["solve", "--gates", "gate_a", "--sources", str(tmp_path), "--built", str(tmp_path),
                    "--schematics", str(tmp_path), "--template", template, "--limit", "2.5", "--out", str(out)])
    assert code == 0, capsys.readouterr().err
    assert out.read_text().endswith("against the limit of 2.5 units.\n")


def test_missing_layout_needs_an_unsat_answer(tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "model").mkdir()
    write(tmp_path / "model/gate_a.solve", UNSAT)
    assert gt.built_sites(str(tmp_path), "gate_a", SITE) is None
    write(tmp_path / "model/gate_b.solve", SAT)
    with pytest.raises(gt.TableError, match="not unsat"):
        gt.built_sites(str(tmp_path), "gate_b", SITE)
    write(tmp_path / "model/gate_d.solve", LIMIT)
    with pytest.raises(gt.TableError, match="limit, not unsat"):
        gt.built_sites(str(tmp_path), "gate_d", SITE)
    write(tmp_path / "lef/gate_b.lef", "MACRO gate_b\n  SIZE 3.360 BY 3.780 ;\nEND gate_b\n")
    assert gt.built_sites(str(tmp_path), "gate_b", SITE) == 7
    with pytest.raises(gt.TableError):
        gt.built_sites(str(tmp_path), "gate_c", SITE)


def test_solve_width_gives_the_sites_or_the_reason(tmp_path):
    (tmp_path / "lef").mkdir()
    sat, unsat, limit = (gt.solve_line(write(tmp_path / f"{name}.solve", text))
                         for name, text in (("sat", SAT), ("unsat", UNSAT), ("limit", LIMIT)))
    assert gt.solve_width(str(tmp_path), "gate_a", sat, SITE) == "not drawn"
    assert gt.solve_width(str(tmp_path), "gate_a", unsat, SITE) == "unsat"
    assert gt.solve_width(str(tmp_path), "gate_a", limit, SITE) == "limit at order_2"
    refused = gt.solve_line(write(tmp_path / "refused.solve", REFUSED))
    assert gt.solve_width(str(tmp_path), "gate_a", refused, SITE) == "refused"
    write(tmp_path / "lef/gate_a.lef", "MACRO gate_a\n  SIZE 3.360 BY 3.780 ;\nEND gate_a\n")
    assert gt.solve_width(str(tmp_path), "gate_a", sat, SITE) == "7 sites"
    # a layout left from an earlier solve
    for solved in (unsat, limit):
        with pytest.raises(gt.TableError, match="a layout, while the solve line"):
            gt.solve_width(str(tmp_path), "gate_a", solved, SITE)


def test_rows_sort_by_devices_then_name_from_either_order():
    rows = [{"name": "b", "devices": 6}, {"name": "a", "devices": 8}, {"name": "c", "devices": 6}]
    expected = ["b", "c", "a"]
    assert [row["name"] for row in gt.by_devices(rows)] == expected
    assert [row["name"] for row in gt.by_devices(list(reversed(rows)))] == expected


def test_gate_sources(tmp_path):
    write(tmp_path / "g1.toml", 'name = "g1"\nexpression = "Y=~(A&B);"\nnmos_width = 0.74\n')
    write(tmp_path / "g2.toml", 'name = "other"\nexpression = "Y=~(A|B);"\n')
    write(tmp_path / "g3.toml", 'name = "g3"\n')
    write(tmp_path / "g4.toml", 'name = "g4\nexpression')
    assert gt.sources(str(tmp_path), ["g1"]) == [("g1", "Y=~(A&B);")]
    for name, needle in (("g2", "not the source"), ("g3", "expression"), ("g4", "g4.toml"), ("g5", "g5.toml")):
        with pytest.raises(gt.TableError, match=needle):
            gt.sources(str(tmp_path), ["g1", name])
    with pytest.raises(gt.TableError, match="no gate"):
        gt.sources(str(tmp_path), [])


def test_extra_slices():
    assert gt.also(["urf_nand4_1:build:cdl"]) == [("urf_nand4_1", "build", "cdl")]
    for bad in ("urf_nand4_1:build", "urf_nand4_1:build:cdl:x", "urf_nand4_1::cdl"):
        with pytest.raises(gt.TableError, match="NAME:BUILD:SCHEMATICS"):
            gt.also([bad])


def test_yosys_maps_a_nand2_to_the_kit_nand2(tmp_path):
    verilog = write(tmp_path / "g.v", "module g (Y, A, B);\n  output Y;\n  input A, B;\n  assign Y = ~(A & B);\nendmodule\n")
    assert gt.kit_mapping(verilog, "g", KIT_LIB) == {"sg13g2_nand2_1": 1}
    with pytest.raises(gt.TableError, match="Yosys"):
        gt.kit_mapping(verilog, "g", KIT_LIB, runner=str(tmp_path / "no_yosys"))
    with pytest.raises(gt.TableError, match="Yosys exited"):
        gt.kit_mapping(verilog, "other_top", KIT_LIB)


def test_widths_without_kit_views_fails(tmp_path):
    template = write(tmp_path / "t.toml", "[site]\nwidth = 0.48\n")
    status = gt.main(["widths", "--gates", "x", "--sources", "x", "--built", "x", "--schematics", "x", "--template", template,
                      "--out", str(tmp_path / "out.md")])
    assert status == 1
    assert not (tmp_path / "out.md").exists()


def test_yosys_version_is_named_or_fails(tmp_path):
    assert gt.yosys_version("yosys").startswith("Yosys ")
    for runner in (str(tmp_path / "no_yosys"), "false"):
        with pytest.raises(gt.TableError, match="Yosys"):
            gt.yosys_version(runner)


def test_solve_row_of_a_case_with_every_order_refused(tmp_path):
    # the tristate at 0.74/1.12 um has no model at all, so no constraint count either
    write(tmp_path / "gate_a.toml", 'name = "gate_a"\nexpression = "Y=~A;"\n')
    for folder in ("model", "lef", "cdl"):
        (tmp_path / folder).mkdir()
    write(tmp_path / "model/gate_a.solve", REFUSED)
    write(tmp_path / "gate_a.cdl", "MN0 Y A VSS VSS sg13_lv_nmos\nMP0 Y A VDD VDD sg13_lv_pmos\n")
    write(tmp_path / "cdl/tristate.cdl", "\n".join(f"M{index} x" for index in range(4)) + "\n")
    write(tmp_path / "model/tristate.solve", REFUSED)
    arguments = gt.argparse.Namespace(sources=str(tmp_path), gates=["gate_a"], built=str(tmp_path),
                                      schematics=str(tmp_path), also=[f"tristate:{tmp_path}:{tmp_path / 'cdl'}"])
    rows = {row["name"]: row for row in gt.solve_rows(arguments, SITE)}
    assert (rows["tristate"]["constraints"], rows["tristate"]["refused"], rows["tristate"]["width"]) == (0, 34, "refused")
    assert rows["tristate"]["runs"] == "1 and 2"
