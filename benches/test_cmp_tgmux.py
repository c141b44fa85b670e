import re
import subprocess
from pathlib import Path

import pytest

import benchrun
import cmp_tgmux

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
POST = HERE / "cmp_tgmux.py"
EDGES = ("rise", "fall")
# Switching pin, the held data levels as the bench names them, and those levels as nets
ARCS = (("a0", "a1_low", {"a1": "0", "s": "0"}),
        ("a0", "a1_high", {"a1": "hi", "s": "0"}),
        ("a1", "a0_low", {"a0": "0", "s": "hi"}),
        ("a1", "a0_high", {"a0": "hi", "s": "hi"}),
        ("s", "a0_low_a1_high", {"a0": "0", "a1": "hi"}),
        ("s", "a0_high_a1_low", {"a0": "hi", "a1": "0"}))
KEYS = [(pin, held, edge) for pin, held, _ in ARCS for edge in EDGES]


# ---------------------------------------------------------------- the post script

def log_text(delays):
    """run.log as ngspice writes it, from {(cell, pin, held, edge): delay}."""
    lines = ["Note: No compatibility mode selected!", "", "No. of Data Rows : 6213"]
    for cell in ("urf", "kit"):
        for pin, held, edge in KEYS:
            lines.append(f"{cell}_{pin}_{edge}_{held}_delay    =  {delays[cell, pin, held, edge]:.6e} "
                         "targ=  2.6e-10 trig=  2.3e-10")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def run_post(folder, text=None, env_dir=True):
    return benchrun.run_post(POST, folder, text, env_dir)


def arcs(value):
    return {(cell, *key): value for cell in ("urf", "kit") for key in KEYS}


@pytest.mark.parametrize("swap", [False, True], ids=["ours_slower", "kit_slower"])
def test_worst_arc(tmp_path, swap):
    # Ours is worst on a data fall arc, the kit on a select rise arc, and each cell's least
    # arc is elsewhere, so a pick of the least, an arc-by-arc ratio or an inverted ratio
    # gives another number. swap exchanges the two cells' values.
    delays = arcs(100e-12)
    delays["urf", "a1", "a0_high", "fall"] = 300e-12
    delays["urf", "s", "a0_low_a1_high", "rise"] = 50e-12
    delays["kit", "s", "a0_high_a1_low", "rise"] = 200e-12
    delays["kit", "a0", "a1_low", "fall"] = 80e-12
    worst = {"urf": "a1_fall_a0_high", "kit": "s_rise_a0_high_a1_low"}
    if swap:
        other = {"urf": "kit", "kit": "urf"}
        delays = {(other[c], *key): v for (c, *key), v in delays.items()}
        worst = {other[c]: arc for c, arc in worst.items()}
    rc, figures, err = run_post(tmp_path, log_text(delays))
    assert rc == 0, err
    assert set(figures) == {"delay_ratio"}
    assert figures["delay_ratio"] == pytest.approx(200 / 300 if swap else 300 / 200, rel=1e-5)
    assert f"urf_tgmux2_1 {worst['urf']} " in err and f"sg13g2_mux2_1 {worst['kit']} " in err, err


def faulty(kind):
    """A run.log with one fault of the given kind, and the words its message must hold."""
    name = "kit_s_fall_a0_high_a1_low_delay"
    text = log_text(arcs(100e-12))
    line = next(l for l in text.splitlines() if l.startswith(name))
    if kind == "missing":
        return text.replace(line + "\n", ""), ["missing", name]
    if kind == "failed_measure":
        said = (f" meas tran {name} trig v(in) val=0.6 rise=1 targ v(y_ks10) "
                "val=0.6 rise=1 failed!")
        return text.replace(line, said), ["missing", name, "failed!"]
    if kind == "garbled_number":
        return text.replace(line, f"{name}    =  1.2e-1x0 targ=  1e-09"), ["garbled", name]
    if kind == "garbled_nan":
        return text.replace(line, f"{name}    =  nan"), ["garbled", name]
    if kind == "garbled_no_value":
        return text.replace(line, f"{name}    ="), ["garbled", name]
    if kind == "duplicated":
        return text.replace(line, line + "\n" + line), ["duplicated", name]
    if kind == "duplicated_other_value":
        other = line.replace("1.000000e-10", "1.100000e-10")
        return text.replace(line, line + "\n" + other), ["duplicated", name]
    if kind == "zero":
        return text.replace(line, f"{name}    =  0.000000e+00"), ["not positive", name]
    if kind == "negative":
        return text.replace(line, f"{name}    =  -3.2e-11 targ=  2e-10 trig=  2.3e-10"), \
            ["not positive", name]
    if kind == "empty":
        return "", ["missing", "urf_a0_rise_a1_low_delay", "kit_s_fall_a0_high_a1_low_delay"]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", [
    "missing", "failed_measure", "garbled_number", "garbled_nan", "garbled_no_value",
    "duplicated", "duplicated_other_value", "zero", "negative", "empty"])
def test_bad_input_fails(tmp_path, kind):
    text, words = faulty(kind)
    rc, figures, err = run_post(tmp_path, text)
    assert rc == 1
    assert figures == {}, "a faulty run.log must give no figure"
    for word in words:
        assert word in err, f"message lacks {word!r}: {err}"


# 1e999 is past the range of a double and reads as inf
@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "1e999"])
def test_non_finite_delay_fails_for_every_arc(tmp_path, capsys, value):
    good = log_text(arcs(100e-12))
    accepted = []
    for name in cmp_tgmux.NAMES:
        line = next(text for text in good.splitlines() if text.startswith(name + " "))
        (tmp_path / "run.log").write_text(good.replace(line, f"{name}    =  {value}"))
        code = cmp_tgmux.main(["cmp_tgmux.py", str(tmp_path)])
        printed = capsys.readouterr()
        if code != 1 or printed.out or "garbled: line" not in printed.err or name not in printed.err:
            accepted.append(name)
    assert accepted == []


def test_good_input_passes(tmp_path):
    rc, figures, err = run_post(tmp_path, log_text(arcs(100e-12)))
    assert rc == 0, err
    assert figures == {"delay_ratio": 1.0}


def test_no_run_log_fails(tmp_path):
    rc, figures, err = run_post(tmp_path)
    assert rc == 1 and figures == {} and "run.log" in err


def test_no_signoff_dir_fails(tmp_path):
    rc, figures, err = run_post(tmp_path, log_text(arcs(100e-12)), env_dir=False)
    assert rc == 1 and figures == {} and "SIGNOFF_DIR" in err


# ---------------------------------------------------------------- against our own transient

CORNER = "typ_1p20V_25C"
VDD = 1.2
CLOAD = "10f"
EXTRACTED = benchrun.EXTRACTED
NETLISTS = ("sg13g2_inv_1.spice", "urf_tgmux2_1.spice", "sg13g2_mux2_1.spice")
ARC_TOL = 0.01      # each of the 24 arc delays
RATIO_TOL = 0.005


def own_arc(folder, ngspice, pdk, pin, held, ties, edge):
    """One plain transient of both cells for one arc; returns {'urf'|'kit': delay}.

    Each cell has its own inv_1 driver, fed by one pulse of 60 ps at 200 ps, on the switching
    pin, the other inputs on the rails and 10 fF on the output. Delay: the pulse at 50% to the
    output's last crossing of 50%.
    """
    # The pin falls when the driver's input rises. The output follows the pin, except when
    # S switches with A0 high and A1 low.
    v0, v1 = (0, VDD) if edge == "fall" else (VDD, 0)
    other = {"rise": "fall", "fall": "rise"}
    y_edge = other[edge] if held == "a0_high_a1_low" else edge
    half = VDD / 2
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    deck = [f"tgmux arc {pin} {edge} {held}, both cells",
            f".lib {models}/cornerMOSlv.lib mos_tt",
            ".temp 25",
            *(f".include {EXTRACTED / name}" for name in NETLISTS),
            f"vs s_in 0 pulse({v0} {v1} 200p 60p 60p 100n 200n)",
            f"vhi hi 0 {VDD}"]
    for cell in ("u", "k"):
        ins = " ".join(ties.get(p, f"in_{cell}") for p in ("a0", "a1", "s"))
        dut = f"xu {ins} y_u scu 0 urf_tgmux2_1" if cell == "u" else f"xk y_k {ins} sck 0 sg13g2_mux2_1"
        deck += [f"vdrv_{cell} sd{cell} 0 {VDD}",
                 f"vcell_{cell} sc{cell} 0 {VDD}",
                 f"xd{cell} in_{cell} s_in sd{cell} 0 sg13g2_inv_1",
                 dut,
                 f"cl{cell} y_{cell} 0 {CLOAD}",
                 f".meas tran d_{cell} trig v(s_in) val={half} {other[edge]}=1 "
                 f"targ v(y_{cell}) val={half} {y_edge}=last"]
    deck += [".tran 1p 2.2n", ".control", "set num_threads=1", ".endc", ".end"]
    name = f"arc_{pin}_{edge}_{held}.sp"
    (folder / name).write_text("\n".join(deck) + "\n")
    done = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {name}:\n{out[-2000:]}"
    got = {}
    for cell, key in (("urf", "d_u"), ("kit", "d_k")):
        values = re.findall(rf"^{key}\s*=\s*(\S+)", out, re.M)
        assert len(values) == 1, f"{name}: measure {key} gave {values}:\n{out[-2000:]}"
        got[cell] = float(values[0])
    return got


def test_bench_matches_own_transient(tmp_path):
    ngspice, pdk = benchrun.tools(NETLISTS)
    text, judged = benchrun.run("cmp_tgmux", CORNER, ["tgmux_delay"])
    bench = {}
    for cell, pin, edge, held, value in re.findall(
            r"^(urf|kit)_(a0|a1|s)_(rise|fall)_(\w+?)_delay\s*=\s*(\S+)", text, re.M):
        assert (cell, pin, held, edge) not in bench
        bench[cell, pin, held, edge] = float(value)

    # Our own transient, one ngspice run per arc
    benchrun.spiceinit(tmp_path, pdk)
    own = {}
    for pin, held, ties in ARCS:
        for edge in EDGES:
            for cell, value in own_arc(tmp_path, ngspice, pdk, pin, held, ties, edge).items():
                own[cell, pin, held, edge] = value

    assert set(bench) == set(own), f"the bench's arcs: {sorted(bench)}"
    far = {key: (bench[key], own[key]) for key in own
           if abs(bench[key] - own[key]) > ARC_TOL * abs(own[key])}
    assert not far, f"arcs off by more than {ARC_TOL:.0%} (bench, own): {far}"

    delay_ratio = (max(v for (c, *_), v in own.items() if c == "urf")
                   / max(v for (c, *_), v in own.items() if c == "kit"))
    assert judged["tgmux_delay"] == pytest.approx(delay_ratio, rel=RATIO_TOL)
