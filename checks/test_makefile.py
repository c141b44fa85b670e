import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "Makefile"

SOURCES = [
    "Cargo.toml",
    "Cargo.lock",
    "gen/Cargo.toml",
    "gen/src/main.rs",
    "requirements.txt",
    "cells/urf_nand4_1.toml",
    "cells/urf_tgmux2_1.toml",
    "cells/urf_latch_1.toml",
    "tech/slice_template.toml",
    "tests/cases/expressions.txt",
    "solver/solve.py",
    "cdl/urf_nand4_1.cdl",
    "cdl/urf_tgmux2_1.cdl",
    "cdl/urf_latch_1.cdl",
    "signoff/urf_cells.toml",
    "signoff/urf_cells.limits.toml",
    "char/characterise.py",
    "char/cell.py",
    "char/measure.py",
    "char/ngspice.py",
    "char/liberty.py",
    "char/latch.py",
    "char/specify.py",
    "char/libread.py",
    "verilog/urf_nand4_1.v",
    "verilog/urf_tgmux2_1.v",
    "verilog/urf_latch_1.v",
]

# Build outputs in the order they are made
OUTPUTS = [
    [".venv/installed", "target/release/urfgen"],
    ["build/model/urf_nand4_1/orders.txt", "build/model/urf_tgmux2_1/orders.txt", "build/model/urf_latch_1/orders.txt"],
    ["build/model/urf_nand4_1.answer", "build/model/urf_nand4_1.solve", "build/model/urf_tgmux2_1.answer",
     "build/model/urf_tgmux2_1.solve", "build/model/urf_latch_1.answer", "build/model/urf_latch_1.solve"],
    ["build/gds/urf_nand4_1.gds", "build/lef/urf_nand4_1.lef", "build/gds/urf_tgmux2_1.gds",
     "build/lef/urf_tgmux2_1.lef", "build/gds/urf_latch_1.gds", "build/lef/urf_latch_1.lef"],
    ["build/extracted/urf_nand4_1.spice", "build/extracted/urf_tgmux2_1.spice", "build/extracted/urf_latch_1.spice"],
    [f"build/lib/urf_{corner}.lib" for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")],
    ["build/verilog/urf_nand4_1.v", "build/verilog/urf_tgmux2_1.v", "build/verilog/urf_latch_1.v"],
]


def built_tree(root):
    stamp = 1_700_000_000
    for group in [SOURCES, *OUTPUTS]:
        for name in group:
            path = root / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
            os.utime(path, (stamp, stamp))
        stamp += 100


def dry_run(root, *targets):
    # Drop the flags of an enclosing make, which runs this suite in make unit
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["PDK_ROOT"] = str(root / "pdk")
    result = subprocess.run(["make", "-n", "-f", str(MAKEFILE), *(targets or ["views"])], cwd=root, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_built_tree_is_current(tmp_path):
    built_tree(tmp_path)
    commands = dry_run(tmp_path)
    assert "urfgen draw" not in commands
    assert "signoff extract" not in commands
    assert "char/characterise.py" not in commands


@pytest.mark.parametrize("removed", [
    ["build/gds", "build/lef"],
    ["build/gds", "build/lef", "build/model"],
])
def test_new_layout_is_extracted_and_characterised(tmp_path, removed):
    built_tree(tmp_path)
    for name in removed:
        shutil.rmtree(tmp_path / name)

    commands = dry_run(tmp_path)
    assert "urfgen draw" in commands
    assert "signoff extract" in commands
    assert "char/characterise.py" in commands


def test_new_schematic_draws_the_leaf_again(tmp_path):
    built_tree(tmp_path)
    os.utime(tmp_path / "cdl/urf_tgmux2_1.cdl", (1_800_000_000, 1_800_000_000))
    commands = dry_run(tmp_path)
    assert "urfgen model cells/urf_tgmux2_1.toml" in commands
    assert "urfgen model cells/urf_nand4_1.toml" not in commands
    # the leaf has Liberty, so a new layout is characterised again
    assert "signoff extract signoff/urf_cells.toml urf_tgmux2_1" in commands
    assert "char/characterise.py" in commands


def test_new_sweep_schematic_models_its_case_again(tmp_path):
    built_tree(tmp_path)
    stamp = 1_700_001_000
    sweep = (ROOT / "tests/cases/sweep.txt").read_text()
    cases = [line.split()[0] for line in sweep.splitlines() if line.split() and not line.startswith("#")]
    assert "latch_042_042" in cases and "gate_oai21_042_042" in cases
    inputs = [tmp_path / "tests/cases/sweep.txt", tmp_path / "checks/sweep.py"]
    files = [tmp_path / f"build/gates/{folder}/{case}.{suffix}" for case in cases
             for folder, suffix in (("cells", "toml"), ("cdl", "cdl"), ("verilog", "v"))]
    models = [tmp_path / f"build/gates/model/{case}/orders.txt" for case in ("latch_042_042", "gate_oai21_042_042")]
    answers = [tmp_path / f"build/gates/model/{case}.{suffix}" for case in ("latch_042_042", "gate_oai21_042_042")
               for suffix in ("answer", "solve")]
    for group in (inputs, files, models, answers):
        for path in group:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(sweep if path == inputs[0] else "")
            os.utime(path, (stamp, stamp))
        stamp += 100
    for case in ("latch_042_042", "gate_oai21_042_042"):
        os.utime(tmp_path / f"build/gates/cdl/{case}.cdl", (stamp, stamp))

    commands = dry_run(tmp_path, "build/gates/model/latch_042_042.answer", "build/gates/model/gate_oai21_042_042.answer")
    assert "urfgen model build/gates/cells/latch_042_042.toml" in commands
    assert "urfgen model build/gates/cells/gate_oai21_042_042.toml" not in commands
    assert "checks/sweep.py" not in commands
