from dataclasses import replace
from pathlib import Path

import pytest

from cell import CellError, read_source
from characterise import LOADS, CharError, characterise_latch
from latch import (GLITCH, PUSH_OUT, RESOLUTION, SETTLE_NS, Bench, LatchPins, SearchError, StoredLeakage, Trial,
                   brackets, judge, leakage_states, search)
from measure import Corner
from ngspice import Pool, RunError, header, parse_measures, run_deck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "urf_latch_1.spice"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
PINS = LatchPins("D", "WL", "WLB", "QN", True)
PORTS = ("D", "WL", "WLB", "QN", "VDD", "VSS")


def bench():
    return Bench("urf_latch_1", str(NETLIST), PORTS, TYPICAL, PINS)


# A pool that answers each trial from a threshold instead of ngspice

class Threshold:
    """Works from the threshold (ns) on, with a delay that grows as the offset nears it."""

    def __init__(self, threshold, reference=0.05):
        self.threshold = threshold
        self.reference = reference
        self.runs = 0

    def values(self, trial):
        vdd = trial.bench.corner.vdd
        expected = trial.bench.pins.output_level(trial.stored())
        self.runs += 1
        if trial.offset < self.threshold:
            return {"final": (1 - expected) * vdd, "high": vdd, "low": 0.0}
        values = {"final": expected * vdd, "high": vdd if expected else 0.0, "low": 0.0 if not expected else vdd}
        if trial.kind != "hold":
            values["crossing"] = (trial.event() + self.reference) * 1e-9
        return values

    def map(self, jobs):
        return [self.values(job) for job in jobs]


def setup_trial():
    return Trial(bench(), "setup", "rise", 0.0186, 0.0186, 0.0)


@pytest.mark.parametrize("threshold", [0.0123, -0.0456, 0.2])
def test_search_lands_within_its_resolution_of_the_threshold(threshold):
    found = search([setup_trial()], Threshold(threshold))[0]
    assert threshold <= found <= threshold + RESOLUTION


def test_search_keeps_each_trial_to_its_own_threshold():
    trials = [setup_trial(), replace(setup_trial(), edge="fall")]

    class Two(Threshold):
        def values(self, trial):
            self.threshold = 0.03 if trial.edge == "rise" else 0.01
            return super().values(trial)

    found = search(trials, Two(0))
    assert found[0] == pytest.approx(0.03, abs=RESOLUTION)
    assert found[1] == pytest.approx(0.01, abs=RESOLUTION)


def test_search_one_step_short_of_converging_fails_with_the_arc():
    trial = setup_trial()
    low, high = brackets(trial)
    steps = 0
    while (high - low) / 2 ** steps > RESOLUTION:
        steps += 1
    assert search([trial], Threshold(0.0123), steps=steps)
    with pytest.raises(SearchError, match=r"setup of D rise against WL falling.*after"):
        search([trial], Threshold(0.0123), steps=steps - 1)


def test_bracket_that_works_a_settling_time_below_its_low_end_fails():
    trial = setup_trial()
    low, _ = brackets(trial)
    with pytest.raises(SearchError, match="works even at"):
        search([trial], Threshold(low - SETTLE_NS - 0.001))


def test_bracket_that_works_at_its_low_end_goes_on_a_settling_time_lower():
    trial = setup_trial()
    low, _ = brackets(trial)
    for threshold in (low - 0.001, low - SETTLE_NS + 0.001):
        found = search([trial, replace(trial, edge="fall")], Threshold(threshold))
        assert [threshold <= value <= threshold + RESOLUTION for value in found] == [True, True]


def test_bracket_that_fails_at_its_high_end_fails():
    trial = setup_trial()
    _, high = brackets(trial)
    with pytest.raises(SearchError, match="fails even at"):
        search([trial], Threshold(high + 0.001))


# The judgement of one trial

def values(final, crossing=None, high=1.2, low=0.0):
    found = {"final": final, "high": high, "low": low}
    if crossing is not None:
        found["crossing"] = crossing
    return found


def test_push_out_just_under_the_limit_works_and_just_past_it_fails():
    trial = replace(setup_trial(), offset=0.1)
    reference = 0.05
    # the setup trial writes 1, so QN ends low
    at = lambda delay: values(0.0, (trial.event() + delay) * 1e-9)
    assert judge(trial, at(reference * (1 + PUSH_OUT) * 0.999), reference)[0]
    assert not judge(trial, at(reference * (1 + PUSH_OUT) * 1.001), reference)[0]


def test_output_on_the_wrong_rail_or_without_a_crossing_fails():
    trial = replace(setup_trial(), offset=0.1)
    assert not judge(trial, values(1.2, (trial.event() + 0.05) * 1e-9), 0.05)[0]
    assert not judge(trial, values(0.0), 0.05)[0]


def test_hold_glitch_just_under_the_limit_works_and_just_past_it_fails():
    # D rises after the latch has closed on 0, so QN stays high and a glitch is a fall of QN
    trial = Trial(bench(), "hold", "rise", 0.0186, 0.0186, 0.01)
    assert judge(trial, values(1.2, low=1.2 * (1 - GLITCH * 0.99)), None)[0]
    assert not judge(trial, values(1.2, low=1.2 * (1 - GLITCH * 1.01)), None)[0]
    # D falls after the latch has closed on 1, so QN stays low and a glitch is a rise
    trial = replace(trial, edge="fall")
    assert judge(trial, values(0.0, high=GLITCH * 1.2 * 0.99), None)[0]
    assert not judge(trial, values(0.0, high=GLITCH * 1.2 * 1.01), None)[0]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge, first, last", [("rise", 0, 1), ("fall", 1, 0)])
def test_data_moves_on_the_edge_that_names_the_table(kind, edge, first, last):
    # rise_constraint is D rising, for setup and for hold alike
    sources, _, _ = Trial(bench(), kind, edge, 0.0186, 0.0186, 0.03).timeline()
    levels = [level for _, level in sources["D"]]
    assert (levels[0], levels[-1]) == (first, last)


# Decks

def test_pulse_shorter_than_its_ramp_is_a_triangle_with_its_50_percent_points_apart():
    trial = Trial(bench(), "pulse", "rise", 0.0186, 0.51636, 0.2)
    sources, event, _ = trial.timeline()
    points = sources["WL"]
    rising = [(time, level) for time, level in points if time >= event - 1]
    (t0, v0), (t1, v1), (t2, v2) = rising[-3:]
    assert v0 == 0 and v2 == 0 and 0.5 < v1 < 1
    crossing_up = t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
    crossing_down = t1 + (v1 - 0.5) / (v1 - v2) * (t2 - t1)
    assert crossing_down - crossing_up == pytest.approx(0.2, abs=1e-9)
    assert crossing_up == pytest.approx(event, abs=1e-9)
    assert [time for time, _ in sources["WLB"]] == [time for time, _ in points]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("offset", [-0.4, 0.0, 0.9])
def test_every_edge_of_a_trial_starts_after_time_zero(kind, offset):
    trial = Trial(bench(), kind, "rise", 2.5074, 0.0186, offset)
    sources, event, end = trial.timeline()
    for points in sources.values():
        times = [time for time, _ in points]
        assert times == sorted(times) and times[1] > 0
    assert end > event


def test_leakage_states_cover_both_stored_values_while_closed():
    states = leakage_states(bench(), "s")
    assert sorted(state.when() for state in states) == sorted([
        "!D&!WL&WLB&QN", "!D&!WL&WLB&!QN", "D&!WL&WLB&QN", "D&!WL&WLB&!QN", "!D&WL&!WLB&QN", "D&WL&!WLB&!QN"])


# Latch sources

def write_source(tmp_path, latch, function='"QN=~D;"'):
    path = tmp_path / "l.toml"
    path.write_text(f'name = "l"\nschematic = "cdl/l.cdl"\nfunction = {function}\nlatch = {latch}\nmax_sites = 6\n')
    return path


def test_latch_source_gives_its_pins():
    cell = read_source(ROOT / "cells" / "urf_latch_1.toml")
    assert cell.inputs == ["D", "WL", "WLB"]
    assert cell.latch.enable == "WL" and cell.latch.complement == "WLB" and cell.latch.inverting
    assert cell.function("QN") == "IQN"


@pytest.mark.parametrize("latch, function, message", [
    ('"WL"', '"QN=~D;"', "must be a table"),
    ('{ complement = "WLB", stored = "S" }', '"QN=~D;"', "must be a table"),
    ('{ enable = "WL", stored = "S", clock = "CK" }', '"QN=~D;"', "must be a table"),
    ('{ enable = "WL" }', '"QN=~D;"', "must be a table"),
    ('{ enable = "WL", stored = "S" }', '"QN=~(D&E);"', "exactly one data pin"),
    ('{ enable = "D", stored = "S" }', '"QN=~D;"', "must all differ"),
    ('{ enable = "WL", complement = "VDD", stored = "S" }', '"QN=~D;"', "supply name"),
])
def test_garbled_latch_source_fails(tmp_path, latch, function, message):
    with pytest.raises(CellError, match=message):
        read_source(write_source(tmp_path, latch, function))


# Against ngspice

def extracted():
    assert NETLIST.is_file(), f"{NETLIST} is missing: make build/extracted/urf_latch_1.spice"
    return NETLIST


def plain_deck(kind, offset):
    """A transient written apart from latch.py: D rises with an 18.6 ps slew, before WL falls for setup and
    after it for hold, WL falls with an 18.6 ps slew at 1 ns, and the figures are QN at the end and its
    extremes."""
    ramp = 0.0186 / 0.6
    data_at = 1.0 - offset if kind == "setup" else 1.0 + offset
    data = f"pwl(0 0 {data_at - ramp / 2}n 0 {data_at + ramp / 2}n 1.2)"
    crossing = "fall" if kind == "setup" else "rise"
    return "\n".join([
        f"* plain {kind} at {offset * 1e3:.2f} ps",
        header("tt", 1.2, 25).rstrip(),
        f".include {NETLIST}",
        "xdut d wl wlb qn vdd vss urf_latch_1",
        "vvdd vdd 0 1.2", "vvss vss 0 0",
        f"vd d 0 {data}",
        f"vwl wl 0 pwl(0 1.2 {1.0 - ramp / 2}n 1.2 {1.0 + ramp / 2}n 0)",
        f"vwlb wlb 0 pwl(0 0 {1.0 - ramp / 2}n 0 {1.0 + ramp / 2}n 1.2)",
        "cload qn 0 1f",
        ".control", "set num_threads=1", "tran 1p 3n 0 2p",
        "meas tran last find v(qn) at=2.99n",
        "meas tran top max v(qn) from=0.05n to=3n",
        "meas tran bottom min v(qn) from=0.05n to=3n",
        f"meas tran across when v(qn)=0.6 {crossing}=1",
        ".endc", ".end"]) + "\n"


def test_setup_and_hold_pass_at_the_found_value_and_fail_30_percent_short(tmp_path):
    extracted()
    pool = Pool(2, tmp_path / "search")
    setup = Trial(bench(), "setup", "rise", 0.0186, 0.0186, 0.0)
    hold = Trial(bench(), "hold", "rise", 0.0186, 0.0186, 0.0)
    found_setup, found_hold = search([setup, hold], pool)

    def run(kind, offset):
        return run_deck(tmp_path / f"{kind}_{offset:.6f}", plain_deck(kind, offset), ["last", "top", "bottom"],
                        kind, ["across"])

    # setup: D rises before WL falls, so QN must end low, with its fall no later than 1% past that of an early D
    early = run("setup", 0.5)
    at_value = run("setup", found_setup)
    short = run("setup", found_setup * 0.7)
    delay = lambda result, offset: result["across"] * 1e9 - (1.0 - offset)
    assert at_value["last"] < 0.06
    assert delay(at_value, found_setup) <= delay(early, 0.5) * 1.01
    # 30% short, the old value stays
    assert short["last"] > 1.14

    # hold: the latch keeps its 0 (QN high, dipping by less than 10%) when D rises at the found value; 30%
    # short of it QN dips by more, although at 18.6 ps slews it still recovers there
    at_value = run("hold", found_hold)
    short = run("hold", found_hold - 0.3 * abs(found_hold))
    assert at_value["last"] > 1.14 and at_value["bottom"] > 1.08
    assert short["bottom"] < 1.08


def test_trial_deck_fails_on_an_unexpected_measure_failure(tmp_path):
    extracted()
    trial = Trial(bench(), "hold", "rise", 0.0186, 0.0186, 0.05)
    deck = trial.deck().replace("meas tran final find v(qn)", "meas tran final find v(nowhere)")
    with pytest.raises(RunError):
        run_deck(tmp_path, deck, trial.wanted(), trial.what(), trial.optional())


def test_optional_measure_may_fail_and_no_other():
    text = ("Error: measure  crossing  when(WHEN) : out of interval\n meas tran crossing when v(qn)=0.6 failed!\n"
            "final = 1.2\nhigh = 1.2\nlow = 1.1\n")
    assert parse_measures(text, ["final", "high", "low"], "trial", ["crossing"]) == \
        {"final": 1.2, "high": 1.2, "low": 1.1}
    with pytest.raises(RunError, match="ngspice says"):
        parse_measures(text.replace("crossing", "final", 2), ["final", "high", "low"], "trial", ["crossing"])
    with pytest.raises(RunError, match="no value for low"):
        parse_measures("final = 1\nhigh = 1\n", ["final", "high", "low"], "trial", ["crossing"])


# The pulse width is the wider of the two written values

class Everything:
    """Answers every deck of characterise_latch with plain numbers; pulse trials pass from a width that
    depends on the written value."""

    def __init__(self, rise_width, fall_width):
        self.widths = {"rise": rise_width, "fall": fall_width}

    def answer(self, job):
        if isinstance(job, Trial):
            threshold = self.widths[job.edge] if job.kind == "pulse" else 0.01
            return Threshold(threshold).values(job)
        if isinstance(job, StoredLeakage):
            return {"leakage": 1e-10, "stored": job.stored}
        found = {}
        for name in job.wanted():
            if name.startswith(("delay", "slew")):
                found[name] = 5e-11
            elif name.startswith("energy"):
                found[name] = 1e-15
            elif name.startswith("settled"):
                found[name] = 0.0
            elif name.startswith(("charge_first", "shutback")):
                found[name] = 2e-15
            else:
                found[name] = -2e-15
        return found

    def map(self, jobs):
        return [self.answer(job) for job in jobs]


@pytest.mark.parametrize("rise_width, fall_width", [(0.07, 0.05), (0.05, 0.07)])
def test_pulse_width_takes_the_wider_written_value_in_either_order(rise_width, fall_width):
    cell = read_source(ROOT / "cells" / "urf_latch_1.toml")
    cell.ports = list(PORTS)
    result = characterise_latch(cell, NETLIST, TYPICAL, Everything(rise_width, fall_width), (0.0186, 0.0966),
                                LOADS[:2], (1, 0), (0.0186, 0.51636))
    assert result.pulse_width == [pytest.approx(0.07, abs=RESOLUTION)] * 2
    assert set(result.constraints) == {"setup_falling", "hold_falling"}
    assert result.capacitance["WLB"][0] > 0 and result.capacitance["WLB"][1] > 0


def test_leakage_state_that_does_not_hold_its_value_fails():
    cell = read_source(ROOT / "cells" / "urf_latch_1.toml")
    cell.ports = list(PORTS)

    class Flipped(Everything):
        def answer(self, job):
            if isinstance(job, StoredLeakage) and job.enable == 0:
                return {"leakage": 1e-10, "stored": 1 - job.stored}
            return super().answer(job)

    with pytest.raises(CharError, match="operating point holds"):
        characterise_latch(cell, NETLIST, TYPICAL, Flipped(0.05, 0.05), (0.0186,), LOADS[:1], (0, 0), (0.0186,))
