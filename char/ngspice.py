"""ngspice runs in worker folders, one thread each."""

import os
import queue
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path


class RunError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*(?:Error|.*\bfailed!|.*measure\s+\S+\s+.*out of interval)", re.I)

OSDI = ("psp103.osdi", "psp103_nqs.osdi")


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise RunError(f"{folder}/models has no cornerMOSlv.lib")
    return folder


def spiceinit():
    # The kit's MOS models are compiled Verilog-A, loaded before the deck is read
    folder = model_folder() / "osdi"
    lines = ["set num_threads=1"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise RunError(f"{folder} has no {name}")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def header(process, vdd, temp, seed=1):
    models = model_folder() / "models"
    return (f".lib {models}/cornerMOSlv.lib mos_{process}\n"
            f".option seed={seed}\n"
            f".temp {temp}\n"
            f".param vdd={vdd}\n")


def parse_measures(text, wanted, what, optional=()):
    """The wanted figures of a run, and those of optional that it gave: a search expects some measures to
    fail, and a failure that names one of them is no error."""
    values = {}
    expected = re.compile(r"\b(?:" + "|".join(map(re.escape, optional)) + r")\b", re.I) if optional else None
    for line in text.splitlines():
        if FAILED.match(line):
            if expected and expected.search(line):
                continue
            raise RunError(f"{what}: ngspice says: {line.strip()}")
        match = MEASURE.match(line)
        if match and match.group(1).lower() in list(wanted) + list(optional):
            name = match.group(1).lower()
            if name in values:
                raise RunError(f"{what}: measure {name} printed twice")
            values[name] = float(match.group(2))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise RunError(f"{what}: no value for {', '.join(missing[:4])}" + (" ..." if len(missing) > 4 else ""))
    return values


def run_deck(folder, deck, wanted, what, optional=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{what}: ngspice did not start ({error})") from error
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{what}: ngspice exited {result.returncode}, see {folder}/run.out")
    return parse_measures(result.stdout + "\n" + result.stderr, [name.lower() for name in wanted], what,
                          [name.lower() for name in optional])


class Pool:
    """Runs jobs on a fixed number of workers, each in its own folder."""

    def __init__(self, workers, root, label="char"):
        if workers < 1:
            raise RunError("the pool needs at least one worker")
        self.workers = workers
        self.root = Path(root)
        self.label = label
        self.folders = queue.Queue()
        for index in range(workers):
            self.folders.put(self.root / f"worker_{index}")

    def _run(self, job):
        folder = self.folders.get()
        try:
            optional = job.optional() if hasattr(job, "optional") else ()
            return run_deck(folder, job.deck(), job.wanted(), job.what(), optional)
        finally:
            self.folders.put(folder)

    def map(self, jobs):
        jobs = list(jobs)
        results = [None] * len(jobs)
        step = max(1, len(jobs) // 10)
        done = 0
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            futures = {executor.submit(self._run, job): index for index, job in enumerate(jobs)}
            try:
                for future in as_completed(futures):
                    results[futures[future]] = future.result()
                    done += 1
                    if done % step == 0 or done == len(jobs):
                        print(f"{self.label}: {done}/{len(jobs)} runs", file=sys.stderr, flush=True)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return results
