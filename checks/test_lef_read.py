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


def faults(capsys, lef):
    prefix = f"lef_read: {lef}: "
    printed = capsys.readouterr().err.splitlines()
    assert all(line.startswith(prefix) for line in printed)
    return [line[len(prefix):] for line in printed]


def parse_failure(lef, line, token=";"):
    return [
        f"OpenROAD: [WARNING ODB-0219] Error: ERROR (LEFPARS-1): Lef parser has encountered an error in file {lef} at line {line}, on token {token}.",
        "OpenROAD: Problem can be syntax error on the lef file or an invalid parameter name.",
        "unexpected line from OpenROAD: Double check the syntax on the lef file with the LEFDEF Reference Manual.",
        f"unexpected line from OpenROAD: [INFO ODB-0227] LEF file: {lef}",
        f"OpenROAD: [ERROR ODB-0292] LEF data from {lef} is discarded due to errors",
        "OpenROAD: Error: read.tcl, 3 ODB-0292",
        "OpenROAD exited 1",
        f"OpenROAD did not report reading {lef}",
        f"expected exactly macro {lef.stem}, OpenROAD holds none",
    ]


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


def test_semicolon_after_macro_name_fails(slice_lef, capsys):
    text = slice_lef.read_text()
    assert text.splitlines()[1] == "MACRO urf_nand4_1"
    slice_lef.write_text(text.replace("MACRO urf_nand4_1\n", "MACRO urf_nand4_1 ;\n"))
    assert check(slice_lef) == 1
    assert faults(capsys, slice_lef) == parse_failure(slice_lef, 2)


def test_missing_file_fails(tmp_path, capsys):
    lef = tmp_path / "urf_nand4_1.lef"
    assert check(lef) == 1
    assert faults(capsys, lef) == [f"{lef}: no such file"]


def test_truncated_file_fails(slice_lef, capsys):
    lines = slice_lef.read_text().splitlines(keepends=True)
    kept = lines[: len(lines) // 2]
    slice_lef.write_text("".join(kept))
    assert check(slice_lef) == 1

    # the parser stops on the last token, one line past the end
    assert faults(capsys, slice_lef) == parse_failure(slice_lef, len(kept) + 1, kept[-1].split()[-1])


def test_version_line_alone_fails(slice_lef, capsys):
    slice_lef.write_text(slice_lef.read_text().splitlines(keepends=True)[0])
    assert check(slice_lef) == 1
    assert faults(capsys, slice_lef) == [
        f"unexpected line from OpenROAD: [INFO ODB-0227] LEF file: {slice_lef}",
        f"OpenROAD did not report reading {slice_lef}",
        "expected exactly macro urf_nand4_1, OpenROAD holds none",
    ]


def test_macro_named_otherwise_fails(slice_lef, tmp_path, capsys):
    other = tmp_path / "urf_nand3_1.lef"
    other.write_text(slice_lef.read_text())
    assert check(other) == 1
    assert faults(capsys, other) == ["expected exactly macro urf_nand3_1, OpenROAD holds ['urf_nand4_1']"]


def test_one_bad_file_among_good_fails(slice_lef, tmp_path, capsys):
    bad = tmp_path / "bad"
    bad.mkdir()
    (bad / "urf_nand4_1.lef").write_text("MACRO urf_nand4_1 ;\n")
    for order in [(slice_lef, bad / "urf_nand4_1.lef"), (bad / "urf_nand4_1.lef", slice_lef)]:
        assert check(*order) == 1
        printed = capsys.readouterr()
        assert f"lef_read: {slice_lef}: read by OpenROAD with no error" in printed.out.splitlines()
        assert printed.out.splitlines()[-1] == "lef_read: 1 of 2 LEF files read clean"
        assert printed.err.splitlines() == [
            f"lef_read: {bad / 'urf_nand4_1.lef'}: {fault}" for fault in parse_failure(bad / "urf_nand4_1.lef", 1)
        ]


def test_missing_kit_lef_fails(slice_lef, tmp_path, capsys):
    assert main(["--tech", str(tmp_path / "sg13g2_tech.lef"), "--stdcell", str(STDCELL), str(slice_lef)]) == 1
    assert faults(capsys, slice_lef) == [f"{tmp_path / 'sg13g2_tech.lef'}: no such file"]


def test_openroad_absent_fails(slice_lef, capsys):
    assert check(slice_lef, openroad="no-such-openroad") == 1
    assert capsys.readouterr().err == "lef_read: no-such-openroad is not on PATH\n"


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
    "text, status, expected",
    [
        pytest.param(output("urf-macro urf_nand4_1 2880 3780 0"), 0, ["macro urf_nand4_1 has no pins"], id="no pins"),
        pytest.param(output("urf-macro urf_nand4_1 0 3780 7"), 0, ["macro urf_nand4_1 has no size"], id="no width"),
        pytest.param(output("urf-macro urf_nand4_1 2880 0 7"), 0, ["macro urf_nand4_1 has no size"], id="no height"),
        pytest.param(
            output("urf-macro urf_nand4_1 wide 3780 7"),
            0,
            [
                "unexpected line from OpenROAD: urf-macro urf_nand4_1 wide 3780 7",
                "expected exactly macro urf_nand4_1, OpenROAD holds none",
            ],
            id="garbled macro line",
        ),
        pytest.param(
            output("[WARNING ODB-0229] Error: library (urf_nand4_1) already exists", GOOD),
            0,
            ["OpenROAD: [WARNING ODB-0229] Error: library (urf_nand4_1) already exists"],
            id="error warning",
        ),
        pytest.param(
            output(GOOD, "Error: read.tcl, 3 ODB-0292"),
            1,
            ["OpenROAD: Error: read.tcl, 3 ODB-0292", "OpenROAD exited 1"],
            id="tcl error",
        ),
        pytest.param(output(GOOD, "something else"), 0, ["unexpected line from OpenROAD: something else"], id="unexpected line"),
        pytest.param(
            output(GOOD, "urf-macro urf_nand3_1 2400 3780 6"),
            0,
            ["expected exactly macro urf_nand4_1, OpenROAD holds ['urf_nand4_1', 'urf_nand3_1']"],
            id="two macros",
        ),
        pytest.param(
            output(GOOD).replace("84 library cells", "0 library cells"),
            0,
            [f"OpenROAD created no cells from {STDCELL}"],
            id="empty kit library",
        ),
        pytest.param(
            output(GOOD).replace(SLICE_LINE + "\n", ""),
            0,
            [f"OpenROAD did not report reading {LEF}"],
            id="slice read not reported",
        ),
        pytest.param(
            output(GOOD).replace(SLICE_LINE, SLICE_LINE + " with errors"),
            0,
            [f"OpenROAD: {SLICE_LINE} with errors", f"OpenROAD did not report reading {LEF}"],
            id="fault word in the read line",
        ),
        pytest.param(output(GOOD), 1, ["OpenROAD exited 1"], id="nonzero exit"),
        pytest.param(
            "",
            0,
            [
                f"OpenROAD did not report reading {TECH}",
                f"OpenROAD did not report reading {STDCELL}",
                f"OpenROAD did not report reading {LEF}",
                f"OpenROAD created no cells from {STDCELL}",
                "expected exactly macro urf_nand4_1, OpenROAD holds none",
            ],
            id="empty output",
        ),
    ],
)
def test_bad_output_fails(text, status, expected):
    assert judge(LEF, TECH, STDCELL, text, status) == expected
