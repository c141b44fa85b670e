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


def run_post(post, folder, text=None, env_dir=True):
    """Run a post script on folder/run.log (written from text) as signoff runs it; return (rc, figures,
    stderr)."""
    if text is not None:
        (folder / "run.log").write_text(text)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    python3 = shutil.which("python3")
    assert python3, "python3 (which signoff runs the post with) is not on PATH"
    done = subprocess.run([python3, str(post)], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        assert name not in figures, f"post printed {name} twice"
        figures[name] = float(value)
    return done.returncode, figures, done.stderr
