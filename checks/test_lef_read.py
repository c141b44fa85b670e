import os
from pathlib import Path

import pytest

from lef_read import judge, main

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = sorted((ROOT / "lef").glob("*.lef"))
KIT_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
TECH = KIT_LEF / "sg13g2_tech.lef"
STDCELL = KIT_LEF / "sg13g2_stdcell.lef"


def check(*lefs, openroad="openroad"):
    return main(["--tech", str(TECH), "--stdcell", str(STDCELL), "--openroad", openroad, *map(str, lefs)])


@pytest.fixture
def slice_lef(tmp_path):
    source = ROOT / "lef" / "urf_nand4_1.lef"
    copy = tmp_path / "urf_nand4_1.lef"
    copy.write_text(source.read_text())
    return copy


# OpenROAD on real files

def test_committed_lef_reads_clean():
    assert COMMITTED
    assert check(*COMMITTED) == 0


def test_semicolon_after_macro_name_fails(slice_lef):
    text = slice_lef.read_text()
    assert "MACRO urf_nand4_1\n" in text
    slice_lef.write_text(text.replace("MACRO urf_nand4_1\n", "MACRO urf_nand4_1 ;\n"))
    assert check(slice_lef) == 1


def test_missing_file_fails(tmp_path):
    assert check(tmp_path / "urf_nand4_1.lef") == 1


def test_truncated_file_fails(slice_lef):
    lines = slice_lef.read_text().splitlines(keepends=True)
    slice_lef.write_text("".join(lines[: len(lines) // 2]))
    assert check(slice_lef) == 1


def test_version_line_alone_fails(slice_lef):
    slice_lef.write_text(slice_lef.read_text().splitlines(keepends=True)[0])
    assert check(slice_lef) == 1


def test_macro_named_otherwise_fails(slice_lef, tmp_path):
    other = tmp_path / "urf_nand3_1.lef"
    other.write_text(slice_lef.read_text())
    assert check(other) == 1


def test_one_bad_file_among_good_fails(slice_lef, tmp_path):
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "urf_nand4_1.lef").write_text("MACRO urf_nand4_1 ;\n")
    assert check(slice_lef, bad / "urf_nand4_1.lef") == 1
    assert check(bad / "urf_nand4_1.lef", slice_lef) == 1


def test_missing_kit_lef_fails(slice_lef, tmp_path):
    assert main(["--tech", str(tmp_path / "sg13g2_tech.lef"), "--stdcell", str(STDCELL), str(slice_lef)]) == 1


def test_openroad_absent_fails(slice_lef):
    assert check(slice_lef, openroad="no-such-openroad") == 1


# Output of one run, judged without OpenROAD

LEF = Path("/lef/urf_nand4_1.lef")
TECH_LINE = f"[INFO ODB-0227] LEF file: {TECH}, created 19 layers, 70 vias"
STDCELL_LINE = f"[INFO ODB-0227] LEF file: {STDCELL}, created 84 library cells"
SLICE_LINE = f"[INFO ODB-0227] LEF file: {LEF}, created 1 library cells"


def output(*lines):
    return "\n".join([TECH_LINE, STDCELL_LINE, SLICE_LINE, *lines]) + "\n"


def test_clean_output_passes():
    assert judge(LEF, TECH, STDCELL, output("urf-macro urf_nand4_1 2880 3780 1"), 0) == []


GOOD = "urf-macro urf_nand4_1 2880 3780 7"


@pytest.mark.parametrize(
    "text, status",
    [
        (output("urf-macro urf_nand4_1 2880 3780 0"), 0),
        (output("urf-macro urf_nand4_1 0 3780 7"), 0),
        (output("urf-macro urf_nand4_1 wide 3780 7"), 0),
        (output("[WARNING ODB-0229] Error: library (urf_nand4_1) already exists", GOOD), 0),
        (output(GOOD, "something else"), 0),
        (output(GOOD, "urf-macro urf_nand3_1 2400 3780 6"), 0),
        (output(GOOD).replace("84 library cells", "0 library cells"), 0),
        (output(GOOD), 1),
        ("", 0),
    ],
    ids=["no pins", "no width", "garbled macro line", "error warning", "unexpected line", "two macros",
         "empty kit library", "nonzero exit", "empty output"],
)
def test_bad_output_fails(text, status):
    assert judge(LEF, TECH, STDCELL, text, status)
