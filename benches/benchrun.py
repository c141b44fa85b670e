"""A bench run through signoff sim at one corner, for the tests that hold it against plain transients."""

import csv
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/urf_cells.toml"
EXTRACTED = ROOT / "build" / "extracted"


def tools(netlists):
    """ngspice, the kit's root and the extracted netlists that the plain transients include."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert shutil.which("signoff"), "signoff is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk and Path(pdk, "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib").is_file(), \
        f"no kit models under PDK_ROOT={pdk!r}"
    for name in netlists:
        assert (EXTRACTED / name).is_file(), \
            f"{EXTRACTED / name} is missing: signoff extract {CONFIG} {' '.join(Path(n).stem for n in netlists)}"
    return ngspice, pdk


def run(bench, corner, rows):
    """(text of run.log, {row: value}) of the bench as signoff runs it at one corner. The output folder
    is emptied first, so that no old figure counts."""
    out = ROOT / "build" / "signoff" / f"urf_cells.sim.{bench}"
    shutil.rmtree(out, ignore_errors=True)
    sim = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, capture_output=True,
                         text=True)
    # signoff sim exits 1 also when a row is missed, and the comparison needs the figures only
    log = out / "spec" / bench / corner / "run.log"
    assert log.is_file(), f"signoff sim left no run.log:\n{sim.stdout}{sim.stderr}"
    with open(out / "spec" / "values.csv", newline="") as handle:
        judged = {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["where"] == corner}
    assert set(rows) <= set(judged), f"{judged}\n{sim.stdout}{sim.stderr}"
    return log.read_text(), judged


def spiceinit(folder, pdk):
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\n"
        f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
