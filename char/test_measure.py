import re
from pathlib import Path

import pytest

from characterise import LOADS, SLEWS
from latch import Bench, EnableRow, LatchPins
from measure import RAMP_PER_SLEW, SETTLED, START_NS, ArcRow, Corner, max_step_ns, wait_ns
from ngspice import Pool

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "urf_nand4_1.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
PORTS = ("A", "B", "C", "D", "Y", "VDD", "VSS")
SIDE = (("B", 1), ("C", 1), ("D", 1))


# The floor holds up to a ramp of 1 ns, two ramps from there on
@pytest.mark.parametrize("ramp, load, wait", [
    (0.031, 0.001, 2.08),
    (0.99, 0.0, 2.0),
    (1.01, 0.0, 2.02),
    (4.179, 0.3, 8.358 + 24.0),
], ids=["fastest_ramp", "below_crossover", "above_crossover", "slowest_ramp"])
def test_wait_after_an_edge(ramp, load, wait):
    assert wait_ns(ramp, load) == pytest.approx(wait, rel=1e-12)


@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
def test_deck_waits_between_edges(slew):
    job = ArcRow("urf_nand4_1", str(NETLIST), PORTS, TYPICAL, "A", "Y", SIDE, False, slew, (LOADS[0], LOADS[-1]))
    deck = job.deck()
    ramp = slew * RAMP_PER_SLEW
    waits = [float(value) for value in re.findall(r"^alterparam wait=(\S+)n$", deck, re.M)]
    stops = [float(value) for value in re.findall(r"^tran 1p (\S+)n ", deck, re.M)]
    wanted = [max(2.0, 2 * ramp) + 80.0 * load for load in (LOADS[0], LOADS[-1])]
    assert waits == pytest.approx(wanted, rel=1e-9)
    assert stops == pytest.approx([START_NS + 2 * (ramp + wait) for wait in wanted], abs=1e-6)


# A ramp of up to ten steps sets the step, and above that the load does
@pytest.mark.parametrize("ramp, load, step", [
    (0.0499, 0.0, 0.00499),
    (0.0501, 0.0, 0.005),
    (0.0733, 0.0234, 0.00733),
    (0.0735, 0.0234, 0.00734),
    (4.179, 0.3, 0.035),
], ids=["ramp_below", "ramp_above", "ramp_below_at_load", "ramp_above_at_load", "slowest_ramp_largest_load"])
def test_largest_time_step(ramp, load, step):
    assert max_step_ns(ramp, load) == pytest.approx(step, rel=1e-9)


def test_every_run_of_a_row_takes_the_step_of_its_load():
    job = ArcRow("urf_nand4_1", str(NETLIST), PORTS, TYPICAL, "A", "Y", SIDE, False, SLEWS[-1], LOADS)
    latch = Bench("urf_latch_1", "latch.spice", ("D", "WL", "WLB", "QN", "VDD", "VSS"), TYPICAL,
                  LatchPins("D", "WL", "WLB", "QN", True))
    ramp = SLEWS[-1] * RAMP_PER_SLEW
    for deck in (job.deck(), EnableRow(latch, SLEWS[-1], LOADS).deck()):
        steps = [float(value) for value in re.findall(r"^tran 1p \S+n 0 (\S+)n$", deck, re.M)]
        assert steps == pytest.approx([max_step_ns(ramp, load) for load in LOADS], abs=1e-6)
        assert steps[0] == pytest.approx(0.0051, abs=1e-6)


def test_fastest_edge_at_the_smallest_load_settles(tmp_path):
    # A wait cut to two ramps leaves this point at the settle limit, so the margin is asked for here
    assert NETLIST.is_file(), f"{NETLIST} is missing; make builds it"
    job = ArcRow("urf_nand4_1", str(NETLIST), PORTS, TYPICAL, "A", "Y", SIDE, False, SLEWS[0], (LOADS[0],))
    values = Pool(1, tmp_path).map([job])[0]
    assert values["settled_first_0"] < SETTLED / 100
    assert values["settled_second_0"] < SETTLED / 100
