import json
import os
from pathlib import Path

import pytest

from lef_tracks import main, space

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef_tracks"
TEMPLATE = ROOT / "tech" / "slice_template.toml"
JUMPER = "RECT 1.340 0.695 1.540 3.085 ;"
PIN_C = "RECT 2.255 1.155 2.545 1.365 ;"


def check(*lefs, sources=(CASES,), template=TEMPLATE):
    folders = [word for folder in sources for word in ("--sources", str(folder))]
    return main(["--template", str(template), *folders, *map(str, lefs)])


def faults(capsys, lef):
    prefix = f"lef_tracks: {lef}: "
    printed = capsys.readouterr().err.splitlines()
    assert printed and all(line.startswith(prefix) for line in printed)
    return [line[len(prefix):] for line in printed]


def demo(tmp_path, old=None, new=None):
    text = (CASES / "urf_demo_1.lef").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    lef = tmp_path / "urf_demo_1.lef"
    lef.write_text(text)
    return lef


def pin_metal2(tmp_path, pin, rect):
    old = f"        END\n    END {pin}\n"
    return demo(tmp_path, old, f"            LAYER Metal2 ;\n                {rect}\n{old}")


# The demo slice

def test_demo_passes(tmp_path, capsys):
    lef = demo(tmp_path)
    assert check(lef) == 0
    assert capsys.readouterr().out == (
        f"lef_tracks: {lef}: urf_demo_1: 1 Metal2 shape checked, access tracks A 1, B 2, C 5, Y 1 2\n"
    )


@pytest.mark.parametrize(
    "rect, reasons",
    [
        ("RECT 1.820 0.695 2.020 3.085 ;", ["reserved track 4"]),
        ("RECT -0.100 0.695 0.100 3.085 ;", ["the left edge track 0"]),
        ("RECT 2.780 0.695 2.980 3.085 ;", ["the right edge track 6"]),
        ("RECT 2.300 0.695 2.500 3.085 ;", ["access track 5 of pin C"]),
        ("RECT 0.380 0.695 0.580 3.085 ;", ["access track 1 of pin A", "access track 1 of pin Y"]),
    ],
    ids=["reserved", "left edge", "right edge", "pin C", "pins A and Y"],
)
def test_jumper_moved_fails(tmp_path, capsys, rect, reasons):
    lef = demo(tmp_path, JUMPER, rect)
    assert check(lef) == 1
    shape = "OBS Metal2 " + rect.rstrip(" ;")
    assert faults(capsys, lef) == [f"urf_demo_1: {shape} lies on {reason}" for reason in reasons]


def test_pin_metal2_on_its_own_access_track_passes(tmp_path, capsys):
    lef = pin_metal2(tmp_path, "C", "RECT 2.300 0.800 2.500 1.600 ;")
    assert check(lef) == 0
    assert "2 Metal2 shapes checked" in capsys.readouterr().out


def test_pin_metal2_on_a_shared_access_track_fails(tmp_path, capsys):
    # track 2 belongs to B and to Y
    lef = pin_metal2(tmp_path, "B", "RECT 0.860 1.400 1.060 2.000 ;")
    assert check(lef) == 1
    assert faults(capsys, lef) == [
        "urf_demo_1: pin B Metal2 RECT 0.860 1.400 1.060 2.000 lies on access track 2 of pin Y"
    ]


def test_pin_metal2_on_another_pins_track_fails(tmp_path, capsys):
    lef = pin_metal2(tmp_path, "C", "RECT 0.380 0.800 0.580 1.600 ;")
    assert check(lef) == 1
    assert faults(capsys, lef) == [
        "urf_demo_1: pin C Metal2 RECT 0.380 0.800 0.580 1.600 lies on access track 1 of pin A",
        "urf_demo_1: pin C Metal2 RECT 0.380 0.800 0.580 1.600 lies on access track 1 of pin Y",
    ]


# Limits

def test_jumper_at_the_metal2_space_from_a_reserved_track_passes(tmp_path):
    # the wire of track 4 spans 1.82 .. 2.02, Mn_b is 0.21
    assert check(demo(tmp_path, JUMPER, "RECT 1.410 0.695 1.610 3.085 ;")) == 0


def test_jumper_one_grid_step_closer_fails(tmp_path, capsys):
    lef = demo(tmp_path, JUMPER, "RECT 1.415 0.695 1.615 3.085 ;")
    assert check(lef) == 1
    assert faults(capsys, lef) == ["urf_demo_1: OBS Metal2 RECT 1.415 0.695 1.615 3.085 lies on reserved track 4"]


def test_reserved_track_approached_from_the_right(tmp_path, capsys):
    # track 2 reserved instead, its wire spans 0.86 .. 1.06
    sources = tmp_path / "sources"
    sources.mkdir()
    (sources / "urf_demo_1.toml").write_text("reserved_tracks = [2]\n")
    assert check(demo(tmp_path, JUMPER, "RECT 1.270 0.695 1.470 3.085 ;"), sources=[sources]) == 0
    lef = demo(tmp_path, JUMPER, "RECT 1.265 0.695 1.465 3.085 ;")
    assert check(lef, sources=[sources]) == 1
    reasons = [fault.split(" lies on ")[1] for fault in faults(capsys, lef)]
    assert reasons == ["reserved track 2", "access track 2 of pin B", "access track 2 of pin Y"]


@pytest.mark.parametrize(
    "first, second, expected",
    [((0, 10), (30, 40), 20), ((30, 40), (0, 10), 20), ((0, 10), (10, 20), 0), ((0, 30), (10, 20), 0)],
)
def test_space_either_order(first, second, expected):
    assert space(first, second) == expected


@pytest.mark.parametrize(
    "strap",
    ["RECT 2.260 1.155 2.545 1.365 ;", "RECT 2.255 1.155 2.540 1.365 ;", "RECT 2.255 1.160 2.545 1.365 ;"],
    ids=["left", "right", "height"],
)
def test_landing_one_grid_step_short_fails(tmp_path, capsys, strap):
    lef = demo(tmp_path, PIN_C, strap)
    assert check(lef) == 1
    assert faults(capsys, lef) == ["urf_demo_1: signal pin C has no access track"]


@pytest.mark.parametrize(
    "strap, edge, pin",
    [
        ("RECT 0.335 1.155 0.625 1.365 ;", "RECT -0.145 1.155 0.145 1.365 ;", "A"),
        (PIN_C, "RECT 2.735 1.155 3.025 1.365 ;", "C"),
    ],
)
def test_landing_on_an_edge_track_only_fails(tmp_path, capsys, strap, edge, pin):
    lef = demo(tmp_path, strap, edge)
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"urf_demo_1: signal pin {pin} has no access track"]


# Reserved tracks in the slice source

def source(tmp_path, text):
    sources = tmp_path / "sources"
    sources.mkdir(exist_ok=True)
    (sources / "urf_demo_1.toml").write_text(text)
    return sources


@pytest.mark.parametrize("text", ["reserved_tracks = [1, 5]\n", "name = \"urf_demo_1\"\n"])
def test_interior_or_no_reserved_tracks_pass(tmp_path, text):
    assert check(demo(tmp_path), sources=[source(tmp_path, text)]) == 0


@pytest.mark.parametrize(
    "text, fault",
    [
        ("reserved_tracks = [0]\n", "reserved track 0 is not an interior track (1 .. 5)"),
        ("reserved_tracks = [6]\n", "reserved track 6 is not an interior track (1 .. 5)"),
        ("reserved_tracks = [\"4\"]\n", "reserved_tracks is not a list of track numbers"),
        ("reserved_tracks = [true]\n", "reserved_tracks is not a list of track numbers"),
        ("reserved_tracks = 4\n", "reserved_tracks is not a list of track numbers"),
    ],
)
def test_bad_reserved_tracks_fail(tmp_path, capsys, text, fault):
    sources = source(tmp_path, text)
    lef = demo(tmp_path)
    assert check(lef, sources=[sources]) == 1
    assert faults(capsys, lef) == [f"{sources / 'urf_demo_1.toml'}: {fault}"]


def test_first_source_folder_wins(tmp_path, capsys):
    sources = source(tmp_path, "reserved_tracks = [3]\n")
    lef = demo(tmp_path)
    assert check(lef, sources=[CASES, sources]) == 0
    assert check(lef, sources=[sources, CASES]) == 1
    assert faults(capsys, lef) == [f"urf_demo_1: OBS Metal2 {JUMPER.rstrip(' ;')} lies on reserved track 3"]


def test_missing_slice_source_fails(tmp_path, capsys):
    lef = demo(tmp_path)
    assert check(lef, sources=[tmp_path / "none"]) == 1
    assert faults(capsys, lef) == [f"urf_demo_1: no slice source urf_demo_1.toml in {tmp_path / 'none'}"]


# Garbled input

MACRO_END = "END urf_demo_1\nEND LIBRARY\n"


@pytest.mark.parametrize(
    "old, new, fault",
    [
        ("    SITE CoreSite ;\n", "    SITE CoreSite ;\n    SPACING 1 ;\n", "line 8: unparsed line"),
        ("    END A\n", "    END Z\n", "line 15: unparsed line"),
        ("                RECT 0.815", "                RECT MASK 1 0.815", "line 21: RECT with 6 coordinates, expected 4"),
        (PIN_C, "RECT 2.255 1.155 2.545 ;", "line 29: RECT with 3 coordinates, expected 4"),
        (PIN_C, "RECT 2.255 1.155 2.545 wide ;", "line 29: wide is not a number"),
        (PIN_C, "RECT 2.2551 1.155 2.545 1.365 ;", "line 29: 2.2551 is finer than 1 nm"),
        (PIN_C, "RECT 2.255 1.155 2.545 1.365", "line 29: unparsed line"),
        ("    OBS\n        LAYER Metal1 ;\n", "    OBS\n", "line 58: RECT before any LAYER"),
        ("    PIN B\n", "    PIN A\n", "line 16: PIN A given twice"),
        ("    PIN C\n        DIRECTION INPUT ;\n        USE SIGNAL ;\n", "    PIN C\n", "line 29: PIN C has no USE"),
        ("MACRO urf_demo_1\n", "MACRO urf_demo_1 ;\n", "line 2: unparsed line"),
        (MACRO_END, MACRO_END.replace("END LIBRARY", "MACRO urf_demo_2\nEND urf_demo_2\nEND LIBRARY"),
         "line 68: second MACRO urf_demo_2"),
        (MACRO_END, MACRO_END + "END\n", "line 69: line after END LIBRARY"),
    ],
    ids=["unknown statement", "wrong END", "RECT MASK", "three coordinates", "word", "sub-nm", "no semicolon",
         "no layer", "pin twice", "no use", "semicolon after MACRO", "second macro", "past the end"],
)
def test_garbled_line_fails(tmp_path, capsys, old, new, fault):
    lef = demo(tmp_path, old, new)
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"{lef} {fault}"]


@pytest.mark.parametrize(
    "old, new, fault",
    [
        ("    SIZE 2.880 BY 3.780 ;\n", "", "MACRO urf_demo_1 has no SIZE"),
        ("    ORIGIN 0.000 0.000 ;\n", "    ORIGIN 0.000 0.005 ;\n", "MACRO urf_demo_1 has its ORIGIN off 0 0"),
    ],
    ids=["no size", "origin"],
)
def test_broken_macro_fails(tmp_path, capsys, old, new, fault):
    lef = demo(tmp_path, old, new)
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"{lef}: {fault}"]


@pytest.mark.parametrize(
    "cut, block",
    [("END urf_demo_1\n", "MACRO"), ("    END\nEND urf_demo_1", "OBS"), ("    END VSS\n", "PIN")],
)
def test_truncated_lef_fails(tmp_path, capsys, cut, block):
    text = (CASES / "urf_demo_1.lef").read_text()
    lef = demo(tmp_path, text[text.index(cut):], "")
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"{lef}: {block} not closed at the end of the file"]


def test_width_off_the_metal2_pitch_fails(tmp_path, capsys):
    lef = demo(tmp_path, "SIZE 2.880 BY", "SIZE 2.885 BY")
    assert check(lef) == 1
    assert faults(capsys, lef) == ["urf_demo_1: width 2.885 um is no whole number of Metal2 pitches"]


def test_zero_width_fails(tmp_path, capsys):
    lef = demo(tmp_path, "SIZE 2.880 BY 3.780", "SIZE 0 BY 3.78")
    assert check(lef) == 1
    assert faults(capsys, lef) == ["urf_demo_1: width 0.000 um is no whole number of Metal2 pitches"]


def test_no_macro_fails(tmp_path, capsys):
    lef = tmp_path / "urf_demo_1.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"{lef}: no MACRO"]


def test_missing_lef_among_good_fails(tmp_path, capsys):
    good, missing = demo(tmp_path), tmp_path / "none.lef"
    for order in [(good, missing), (missing, good)]:
        assert check(*order) == 1
        printed = capsys.readouterr()
        assert printed.out.startswith(f"lef_tracks: {good}: urf_demo_1: ")
        assert printed.err.startswith(f"lef_tracks: {missing}: {missing}: [Errno 2]")


# Template and rule file

def rules_with(tmp_path, key, value=None):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    table = json.loads(kit.read_text())
    if value is None:
        del table["drc_rules"][key]
    else:
        table["drc_rules"][key] = value
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    template = tmp_path / "template.toml"
    template.write_text(f'rules = "{rules}"\n\n[tracks]\nmetal2_pitch = 0.48\n')
    return template, rules


@pytest.mark.parametrize("key", ["V1_c1", "Mn_b"])
def test_missing_rule_key_fails(tmp_path, capsys, key):
    template, rules = rules_with(tmp_path, key)
    assert check(demo(tmp_path), template=template) == 1
    assert capsys.readouterr().err == f"lef_tracks: rule file {rules}: no rule {key}\n"


@pytest.mark.parametrize(
    "value, fault", [("0.21", "rule Mn_b is not a number"), (0.2105, "rule Mn_b = 0.2105 um is not a whole number of nm")]
)
def test_garbled_rule_value_fails(tmp_path, capsys, value, fault):
    template, _ = rules_with(tmp_path, "Mn_b", value)
    assert check(demo(tmp_path), template=template) == 1
    assert capsys.readouterr().err == f"lef_tracks: {fault}\n"


def test_missing_template_or_rule_file_fails(tmp_path, capsys):
    assert check(demo(tmp_path), template=tmp_path / "none.toml") == 1
    assert capsys.readouterr().err.startswith(f"lef_tracks: {tmp_path / 'none.toml'}: [Errno 2]")
    template = tmp_path / "template.toml"
    template.write_text('rules = "$PDK_ROOT/nokit/rules.json"\n\n[tracks]\nmetal2_pitch = 0.48\n')
    assert check(demo(tmp_path), template=template) == 1
    assert "rules.json: no drc_rules table" in capsys.readouterr().err


def test_unset_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert check(demo(tmp_path)) == 1
    assert capsys.readouterr().err == f"lef_tracks: {TEMPLATE}: rules names $PDK_ROOT, which is not set\n"


@pytest.mark.parametrize(
    "text, fault",
    [
        ('rules = "$PDK_ROOT/rules.json"\n', "no tracks.metal2_pitch or rules ('tracks')"),
        ('rules = "$PDK_ROOT/rules.json"\n\n[tracks]\nmetal2_pitch = 0\n', "tracks.metal2_pitch is not positive"),
        ('rules = 1\n\n[tracks]\nmetal2_pitch = 0.48\n', "rules is not a path"),
    ],
)
def test_garbled_template_fails(tmp_path, capsys, text, fault):
    template = tmp_path / "template.toml"
    template.write_text(text)
    assert check(demo(tmp_path), template=template) == 1
    assert capsys.readouterr().err == f"lef_tracks: {template}: {fault}\n"


# Committed slice

def test_committed_nand4_passes(capsys):
    lef = ROOT / "lef" / "urf_nand4_1.lef"
    assert check(lef, sources=[ROOT / "cells"]) == 0
    assert capsys.readouterr().out == (
        f"lef_tracks: {lef}: urf_nand4_1: 0 Metal2 shapes checked, access tracks A 2, B 3, C 4, D 5, Y 1 2 3 4\n"
    )


LEAF_Y_JUMPER = "RECT 0.860 0.640 1.060 2.665 ;"


def leaf(tmp_path, old=None, new=None):
    text = (ROOT / "lef" / "urf_tgmux2_1.lef").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    lef = tmp_path / "urf_tgmux2_1.lef"
    lef.write_text(text)
    return lef


def test_committed_leaf_passes(capsys):
    lef = ROOT / "lef" / "urf_tgmux2_1.lef"
    assert check(lef, sources=[ROOT / "cells"]) == 0
    assert capsys.readouterr().out == (
        f"lef_tracks: {lef}: urf_tgmux2_1: 2 Metal2 shapes checked, access tracks A0 3, A1 3 4 5, S 6, Y 1 2\n"
    )


@pytest.mark.parametrize(
    "rect, reason",
    [
        ("RECT 2.780 0.640 2.980 2.665 ;", "access track 6 of pin S"),
        ("RECT -0.100 0.640 0.100 2.665 ;", "the left edge track 0"),
        ("RECT 3.260 0.640 3.460 2.665 ;", "the right edge track 7"),
    ],
)
def test_leaf_jumper_moved_fails(tmp_path, capsys, rect, reason):
    lef = leaf(tmp_path, LEAF_Y_JUMPER, rect)
    assert check(lef, sources=[ROOT / "cells"]) == 1
    assert any(reason in line for line in faults(capsys, lef))


def test_leaf_jumper_on_a_reserved_track_fails(tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (ROOT / "cells" / "urf_tgmux2_1.toml").read_text()
    (folder / "urf_tgmux2_1.toml").write_text(text + "reserved_tracks = [2]\n")
    lef = leaf(tmp_path)
    assert check(lef, sources=[folder]) == 1
    assert any("reserved track 2" in line for line in faults(capsys, lef))
