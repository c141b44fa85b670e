import re
import subprocess
from pathlib import Path

import pytest

import benchrun
import cmp_nand4

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
POST = HERE / "cmp_nand4.py"
PINS = "abcd"
EDGES = ("rise", "fall")


# ---------------------------------------------------------------- the post script

def log_text(delays, energies):
    """run.log as ngspice writes it: {(cell, pin, edge): value} for delays and energies."""
    lines = ["Note: No compatibility mode selected!", "", "No. of Data Rows : 2213"]
    for cell in ("urf", "kit"):
        for pin in PINS:
            for edge in EDGES:
                d, e = delays[cell, pin, edge], energies[cell, pin, edge]
                lines.append(f"{cell}_{pin}_{edge}_delay    =  {d:.6e} targ=  1.0e-09 trig=  9.0e-10")
                lines.append(f"{cell}_{pin}_{edge}_energy   =  {e:.5e} from=  2.00000e-10 to=  2.20000e-09")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def run_post(folder, text=None, env_dir=True):
    return benchrun.run_post(POST, folder, text, env_dir)


def arcs(value):
    return {(cell, pin, edge): value for cell in ("urf", "kit") for pin in PINS for edge in EDGES}


def good_values():
    delays = arcs(100e-12)
    energies = arcs(5e-15)
    return delays, energies


@pytest.mark.parametrize("swap", [False, True], ids=["ours_slower", "kit_slower"])
def test_worst_arc_and_average(tmp_path, swap):
    # Ours is worst on a fall arc, the kit on a rise arc of another pin, and each cell's
    # least arc is elsewhere, so a pick of the least, an arc-by-arc ratio or an inverted
    # ratio gives another number. swap exchanges the two cells' values.
    delays = arcs(100e-12)
    delays["urf", "a", "fall"] = 300e-12   # worst of ours
    delays["urf", "d", "rise"] = 50e-12    # least of ours
    delays["kit", "c", "rise"] = 200e-12   # worst of the kit's
    delays["kit", "b", "fall"] = 80e-12    # least of the kit's
    # Energies, fJ: ours 1..8 (mean 4.5), the kit's seven times 2 and one 10 (mean 3).
    energies = {}
    for i, (pin, edge) in enumerate((p, e) for p in PINS for e in EDGES):
        energies["urf", pin, edge] = (i + 1) * 1e-15
        energies["kit", pin, edge] = (10 if (pin, edge) == ("a", "rise") else 2) * 1e-15
    if swap:
        other = {"urf": "kit", "kit": "urf"}
        delays = {(other[c], p, e): v for (c, p, e), v in delays.items()}
        energies = {(other[c], p, e): v for (c, p, e), v in energies.items()}
    rc, figures, err = run_post(tmp_path, log_text(delays, energies))
    assert rc == 0, err
    assert set(figures) == {"delay_ratio", "energy_ratio"}
    want_delay, want_energy = (200 / 300, 3 / 4.5) if swap else (300 / 200, 4.5 / 3)
    assert figures["delay_ratio"] == pytest.approx(want_delay, rel=1e-5)
    assert figures["energy_ratio"] == pytest.approx(want_energy, rel=1e-5)


def faulty(kind):
    """A run.log with one fault of the given kind, and the words its message must hold."""
    text = log_text(*good_values())
    line = next(l for l in text.splitlines() if l.startswith("kit_c_fall_delay"))
    if kind == "missing":
        return text.replace(line + "\n", ""), ["missing", "kit_c_fall_delay"]
    if kind == "failed_measure":
        said = (" meas tran kit_c_fall_delay trig v(pin_kc) val=0.6 fall=1 targ v(y_kc) "
                "val=0.6 rise=1 failed!")
        return text.replace(line, said), ["missing", "kit_c_fall_delay", "failed!"]
    if kind == "garbled_number":
        return text.replace(line, "kit_c_fall_delay    =  1.2e-1x0 targ=  1e-09"), \
            ["garbled", "kit_c_fall_delay"]
    if kind == "garbled_nan":
        return text.replace(line, "kit_c_fall_delay    =  nan"), ["garbled", "kit_c_fall_delay"]
    if kind == "garbled_no_value":
        return text.replace(line, "kit_c_fall_delay    ="), ["garbled", "kit_c_fall_delay"]
    if kind == "duplicated":
        return text.replace(line, line + "\n" + line), ["duplicated", "kit_c_fall_delay"]
    if kind == "duplicated_other_value":
        other = line.replace("1.000000e-10", "1.100000e-10")
        return text.replace(line, line + "\n" + other), ["duplicated", "kit_c_fall_delay"]
    if kind == "zero":
        return text.replace(line, "kit_c_fall_delay    =  0.000000e+00"), \
            ["not positive", "kit_c_fall_delay"]
    if kind == "negative_energy":
        line = next(l for l in text.splitlines() if l.startswith("urf_b_rise_energy"))
        return text.replace(line, "urf_b_rise_energy   =  -3.2e-16 from=  2e-10 to=  2.2e-09"), \
            ["not positive", "urf_b_rise_energy"]
    if kind == "empty":
        return "", ["missing", "urf_a_rise_delay", "kit_d_fall_energy"]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", [
    "missing", "failed_measure", "garbled_number", "garbled_nan", "garbled_no_value",
    "duplicated", "duplicated_other_value", "zero", "negative_energy", "empty"])
def test_bad_input_fails(tmp_path, kind):
    text, words = faulty(kind)
    rc, figures, err = run_post(tmp_path, text)
    assert rc != 0
    assert figures == {}, "a faulty run.log must give no figure"
    for word in words:
        assert word in err, f"message lacks {word!r}: {err}"


# 1e999 is past the range of a double and reads as inf
@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "NaN", "1e999"])
def test_non_finite_figure_fails_for_every_arc(tmp_path, capsys, value):
    good = log_text(*good_values())
    accepted = []
    for cell in ("urf", "kit"):
        for pin in PINS:
            for edge in EDGES:
                for kind in ("delay", "energy"):
                    name = f"{cell}_{pin}_{edge}_{kind}"
                    line = next(text for text in good.splitlines() if text.startswith(name + " "))
                    (tmp_path / "run.log").write_text(good.replace(line, f"{name}    =  {value}"))
                    code = cmp_nand4.main(["cmp_nand4.py", str(tmp_path)])
                    printed = capsys.readouterr()
                    if code == 0 or printed.out or "garbled: line" not in printed.err or name not in printed.err:
                        accepted.append(name)
    assert accepted == []


def test_good_input_passes(tmp_path):
    # The control of the faults above: the same run.log without a fault gives both figures.
    rc, figures, err = run_post(tmp_path, log_text(*good_values()))
    assert rc == 0, err
    assert figures == {"delay_ratio": 1.0, "energy_ratio": 1.0}


def test_no_run_log_fails(tmp_path):
    rc, figures, err = run_post(tmp_path)
    assert rc != 0 and figures == {} and "run.log" in err


def test_no_signoff_dir_fails(tmp_path):
    rc, figures, err = run_post(tmp_path, log_text(*good_values()), env_dir=False)
    assert rc != 0 and figures == {} and "SIGNOFF_DIR" in err


# ---------------------------------------------------------------- against our own transient

CORNER = "typ_1p20V_25C"
VDD = 1.2
EXTRACTED = benchrun.EXTRACTED
NETLISTS = ("sg13g2_inv_1.spice", "urf_nand4_1.spice", "sg13g2_nand4_1.spice")
ARC_TOL = 0.01      # each of the 32 arc values
RATIO_TOL = 0.002   # the two ratios, which lie within 1% of 1: an inverted one is off by more

def own_arc(folder, ngspice, pdk, pin, edge):
    """One plain transient of both cells for one arc; returns {(cell, 'delay'|'energy'): value}.

    Both cells from their DC operating point: their own inv_1 driver, fed by one pulse of 60 ps
    from 0 to 100% at 200 ps, drives the pin; the other inputs are at VDD; Y drives four
    inv_1. Delay: pin at 50% to Y at 50%. Energy: VDD times the charge that the cell's supply
    and its driver's supply give from 200 ps to 2.2 ns.
    """
    # The pin falls when the driver's input rises.
    v0, v1 = (0, VDD) if edge == "fall" else (VDD, 0)
    y_edge = "rise" if edge == "fall" else "fall"
    half = VDD / 2
    ins = {cell: " ".join(f"in_{cell}" if p == pin else "hi" for p in PINS) for cell in ("u", "k")}
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    deck = [f"nand4 arc {pin} {edge}, both cells",
            f".lib {models}/cornerMOSlv.lib mos_tt",
            ".temp 25",
            *(f".include {EXTRACTED / name}" for name in NETLISTS),
            f"vs s 0 pulse({v0} {v1} 200p 60p 60p 100n 200n)",
            f"vhi hi 0 {VDD}",
            f"vld ld 0 {VDD}",
            f"vdrv_u sdu 0 {VDD}", f"vdrv_k sdk 0 {VDD}",
            f"vcell_u scu 0 {VDD}", f"vcell_k sck 0 {VDD}",
            "xdu in_u s sdu 0 sg13g2_inv_1",
            "xdk in_k s sdk 0 sg13g2_inv_1",
            f"xu {ins['u']} y_u scu 0 urf_nand4_1",
            f"xk y_k {ins['k']} sck 0 sg13g2_nand4_1"]
    for cell in ("u", "k"):
        deck += [f"xl{i}{cell} o{i}{cell} y_{cell} ld 0 sg13g2_inv_1" for i in range(4)]
    for cell in ("u", "k"):
        deck += [f".meas tran d_{cell} trig v(in_{cell}) val={half} {edge}=1 "
                 f"targ v(y_{cell}) val={half} {y_edge}=1",
                 f".meas tran q_{cell} integ par('-i(vcell_{cell})-i(vdrv_{cell})') "
                 "from=200p to=2.2n"]
    deck += [".tran 1p 2.2n", ".control", "set num_threads=1", ".endc", ".end"]
    name = f"arc_{pin}_{edge}.sp"
    (folder / name).write_text("\n".join(deck) + "\n")
    done = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {name}:\n{out[-2000:]}"
    got = {}
    for key in ("d_u", "d_k", "q_u", "q_k"):
        values = re.findall(rf"^{key}\s*=\s*(\S+)", out, re.M)
        assert len(values) == 1, f"{name}: measure {key} gave {values}:\n{out[-2000:]}"
        got[key] = float(values[0])
    return {("urf", "delay"): got["d_u"], ("kit", "delay"): got["d_k"],
            ("urf", "energy"): VDD * got["q_u"], ("kit", "energy"): VDD * got["q_k"]}


def test_bench_matches_own_transient(tmp_path):
    ngspice, pdk = benchrun.tools(NETLISTS)
    text, judged = benchrun.run("cmp_nand4", CORNER, ["nand4_delay", "nand4_energy"])
    bench = {}
    for cell, pin, edge, kind, value in re.findall(
            r"^(urf|kit)_([abcd])_(rise|fall)_(delay|energy)\s*=\s*(\S+)", text, re.M):
        assert (cell, pin, edge, kind) not in bench
        bench[cell, pin, edge, kind] = float(value)

    # Our own transient: one ngspice run per arc, one after another.
    benchrun.spiceinit(tmp_path, pdk)
    own = {}
    for pin in PINS:
        for edge in EDGES:
            for (cell, kind), value in own_arc(tmp_path, ngspice, pdk, pin, edge).items():
                own[cell, pin, edge, kind] = value

    assert set(bench) == set(own), f"the bench's arcs: {sorted(bench)}"
    far = {key: (bench[key], own[key]) for key in own
           if abs(bench[key] - own[key]) > ARC_TOL * abs(own[key])}
    assert not far, f"arcs off by more than {ARC_TOL:.0%} (bench, own): {far}"

    def ours_over_kit(kind, pick):
        values = {cell: [own[cell, p, e, kind] for p in PINS for e in EDGES] for cell in ("urf", "kit")}
        return pick(values["urf"]) / pick(values["kit"])

    delay_ratio = ours_over_kit("delay", max)
    energy_ratio = ours_over_kit("energy", lambda v: sum(v) / len(v))
    assert judged["nand4_delay"] == pytest.approx(delay_ratio, rel=RATIO_TOL)
    assert judged["nand4_energy"] == pytest.approx(energy_ratio, rel=RATIO_TOL)
