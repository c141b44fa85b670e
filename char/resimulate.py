#!/usr/bin/env python3
"""Smallest-load column of our Liberty against plain transients at a step that has converged."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from cell import CellError, netlist_ports, parse_expression, read_source
from characterise import CharError, read_corners
from latch import pwl
from libread import LibertyError, read
from measure import DELAY_AT, RAMP_PER_SLEW, SLEW_HIGH, SLEW_LOW
from ngspice import Pool, RunError, header

# The column under test, in pF
LOAD_PF = 0.001

# Each deck runs at both maximum steps; the finer one is the reference, and the two must agree
STEPS_PS = (2.0, 1.0)
CONVERGED_PS = 0.5

# A table entry holds where it is within 5% or 2 ps of the reference
TOLERANCE = 0.05
FLOOR_PS = 2.0

START_NS = 0.1
SETTLE_NS = 1.0
SETTLED = 0.01
# Ramp of the edges that set a latch up before the edge under test
SET_RAMP_NS = 0.02

OPTIONS = ".option method=gear reltol=1e-5"


class ResimError(Exception):
    pass


def within(liberty_ps, reference_ps):
    return abs(liberty_ps - reference_ps) <= max(TOLERANCE * abs(reference_ps), FLOOR_PS)


def converged(coarse_ps, fine_ps):
    return abs(coarse_ps - fine_ps) <= CONVERGED_PS


# Liberty functions

def evaluate(function, levels, where):
    """Level of a Liberty function as char/liberty.py writes it (!, &, | and parentheses), for the pins in
    levels. It is read by the slice sources' parser, whose NOT is ~."""
    try:
        _, tree = parse_expression(f"Y={function.replace('!', '~')};", where)
        return tree.value(levels)
    except CellError as error:
        raise ResimError(f"{where}: function {function!r} can't be read ({error})") from error
    except KeyError as error:
        raise ResimError(f"{where}: function {function!r} names {error}, which is not an input") from error


def states(function, pin, inputs, when, where):
    """(side levels, output at pin 0, output at pin 1) of every state of the other inputs that meets when
    and in which the pin moves the output."""
    others = [name for name in inputs if name != pin]
    found = []
    for code in range(2 ** len(others)):
        side = {name: (code >> (len(others) - 1 - bit)) & 1 for bit, name in enumerate(others)}
        if when and not evaluate(when, {**side, pin: 0}, where):
            continue
        low = evaluate(function, {**side, pin: 0}, where)
        high = evaluate(function, {**side, pin: 1}, where)
        if low != high:
            found.append((tuple(side.items()), low, high))
    if not found:
        raise ResimError(f"{where}: no state of the other inputs in which {pin} moves the output")
    return found


# Plain decks

def measures(edge, pin, pin_edge, output, out_edge, after, end, vdd, target):
    """Delay, slew and end level of one output edge, for every step."""
    half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if out_edge == "rise" else (high, low)
    return [f"meas tran delay_{edge} trig v({pin}) val={half} {pin_edge}=1 td={after:.6f}n "
            f"targ v({output}) val={half} {out_edge}=1 td={after:.6f}n",
            f"meas tran slew_{edge} trig v({output}) val={first} {out_edge}=1 td={after:.6f}n "
            f"targ v({output}) val={second} {out_edge}=1 td={after:.6f}n",
            f"meas tran level_{edge} find v({output}) at={end - 0.001:.6f}n",
            f"let off_{edge} = abs(level_{edge} - {target})/{vdd}",
            f"print off_{edge}"]


@dataclass(frozen=True)
class Run:
    """One side state of one arc at one slew, both output edges, at every step."""
    cell: str
    netlist: str
    ports: tuple
    corner: object
    pin: str
    output: str
    side: tuple
    # output levels with the pin low and high; for an enable, the levels that data 0 and 1 give
    low: int
    high: int
    slew_ns: float
    enable: bool = False
    complement: str = ""
    data: str = ""

    def what(self):
        side = " ".join(f"{name}={value}" for name, value in self.side) or "no side pins"
        return (f"{self.cell} at {self.corner.name}, {self.pin} to {self.output} ({side}), slew {self.slew_ns} ns, "
                f"plain re-simulation")

    def wanted(self):
        return [f"{quantity}_{edge}_{step}" for step in range(len(STEPS_PS)) for edge in ("rise", "fall")
                for quantity in ("delay", "slew", "off")]

    def ramp(self):
        # a straight ramp whose 20% to 80% time is the slew
        return self.slew_ns * RAMP_PER_SLEW

    def windows(self):
        """Pin sources as (time ns, share of vdd) and, for each output edge, (the pin's edge, start of the window,
        end of it)."""
        ramp = self.ramp()
        if not self.enable:
            rise_end = START_NS + ramp + SETTLE_NS
            stop = rise_end + ramp + SETTLE_NS
            points = [(0.0, 0), (START_NS, 0), (START_NS + ramp, 1), (rise_end, 1), (rise_end + ramp, 0)]
            # the pin rises first and falls second; the output follows from low to high or the reverse
            rising_first = self.high > self.low
            windows = {("rise" if rising_first else "fall"): ("rise", START_NS, rise_end),
                       ("fall" if rising_first else "rise"): ("fall", rise_end, stop)}
            return {self.pin: points}, windows, stop
        # an enable: the latch holds data 1, closes, takes data 0 and opens, then closes, takes data 1 and opens
        enable, data = [(0.0, 1)], [(0.0, 1)]
        windows = {}
        time = START_NS
        for level in (0, 1):
            enable += [(time, 1), (time + SET_RAMP_NS, 0)]
            data += [(time + 0.2, 1 - level), (time + 0.2 + SET_RAMP_NS, level)]
            opens = time + 0.4
            enable += [(opens, 0), (opens + ramp, 1)]
            end = opens + ramp + SETTLE_NS
            windows["rise" if (self.high if level else self.low) else "fall"] = ("rise", opens, end)
            time = end
        sources = {self.pin: enable, self.data: data}
        if self.complement:
            sources[self.complement] = [(moment, 1 - level) for moment, level in enable]
        return sources, windows, time

    def deck(self):
        vdd = self.corner.vdd
        sources, windows, stop = self.windows()
        lines = [f"* {self.what()}", header(self.corner.process, vdd, self.corner.temp).rstrip(),
                 f".include {self.netlist}",
                 "xdut " + " ".join(name.lower() for name in self.ports) + f" {self.cell}",
                 f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        for name, points in sources.items():
            lines.append(f"v{name.lower()} {name.lower()} 0 {pwl(points)}")
        for name, value in self.side:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if value else 0}")
        lines += [f"cload {self.output.lower()} 0 {LOAD_PF}p", OPTIONS, ".control", "set num_threads=1"]
        for step, step_ps in enumerate(STEPS_PS):
            lines += ["reset", f"tran {step_ps / 10}p {stop:.6f}n 0 {step_ps}p"]
            for out_edge, (pin_edge, start, end) in windows.items():
                target = vdd if out_edge == "rise" else 0
                for line in measures(f"{out_edge}_{step}", self.pin.lower(), pin_edge, self.output.lower(),
                                     out_edge, start, end, vdd, target):
                    lines.append(line)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


def figures(run, values):
    """{edge: (delay ps, slew ps)} at the finer step, once both steps agree and the output settled."""
    found = {}
    for edge in ("rise", "fall"):
        for step in range(len(STEPS_PS)):
            if values[f"off_{edge}_{step}"] > SETTLED:
                raise ResimError(f"{run.what()}: the output has not settled after its {edge}")
        pairs = [(values[f"{quantity}_{edge}_0"] * 1e12, values[f"{quantity}_{edge}_1"] * 1e12)
                 for quantity in ("delay", "slew")]
        for quantity, (coarse, fine) in zip(("delay", "slew"), pairs):
            if not converged(coarse, fine):
                raise ResimError(f"{run.what()}: {edge} {quantity} moves from {coarse:.2f} to {fine:.2f} ps when "
                                 f"the step is halved")
            if fine <= 0:
                raise ResimError(f"{run.what()}: {edge} {quantity} {fine:.2f} ps is not positive")
        found[edge] = (pairs[0][1], pairs[1][1])
    return found


def slowest(state_figures, edge):
    """(delay, slew) of the state with the largest delay on one output edge."""
    if not state_figures:
        raise ResimError("an arc with no state")
    return max((figure[edge] for figure in state_figures), key=lambda pair: pair[0])


# Arcs of a library

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    when: str
    kind: str
    timing: object

    def name(self):
        return f"{self.cell} {self.pin} to {self.output}" + (f" when {self.when}" if self.when else "") + \
            (f" ({self.kind})" if self.kind != "combinational" else "")


def latch_of(cell_group):
    groups = cell_group.group.subgroups("latch")
    if not groups:
        return None
    latch = groups[0]
    data, enable = latch.get("data_in"), latch.get("enable")
    if not data or not enable:
        raise ResimError(f"cell {cell_group.name}: its latch group lacks data_in or enable")
    return data, enable


def complement_of(sources, cell):
    """The enable's complement that the slice source names, or none."""
    try:
        latch = read_source(Path(sources) / f"{cell}.toml").latch
    except CellError as error:
        raise ResimError(str(error)) from error
    return latch.complement if latch else ""


def plan(library, cells, corner, netlists, sources):
    """The arcs of every cell and the runs that re-simulate their column."""
    arcs, runs = [], {}
    for name in cells:
        try:
            cell = library.cell(name)
        except LibertyError as error:
            raise ResimError(str(error)) from error
        netlist = Path(netlists) / f"{name}.spice"
        try:
            ports = tuple(netlist_ports(netlist, name))
        except CellError as error:
            raise ResimError(str(error)) from error
        inputs = [pin for pin, group in cell.pins.items() if group.direction == "input"]
        latch = latch_of(cell)
        complement = complement_of(sources, name) if latch else ""
        count = len(arcs)
        for output, group in cell.pins.items():
            if group.direction != "output":
                continue
            for timing in group.timing:
                kind = timing.timing_type or "combinational"
                arc = Arc(name, timing.related_pin, output, timing.when or "", kind, timing)
                where = f"{arc.name()} in {library.path}"
                for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if timing.tables.get(table) is None:
                        raise ResimError(f"{where}: no {table}")
                slews = timing.cell_rise.index_1
                common = dict(cell=name, netlist=str(Path(netlist).resolve()), ports=ports, corner=corner,
                              pin=arc.pin, output=output)
                if latch:
                    data, enable = latch
                    inverted = {"IQN": True, "IQ": False}.get((group.function or "").strip())
                    if inverted is None:
                        raise ResimError(f"{where}: output function {group.function!r} is neither IQ nor IQN")
                    if kind == "rising_edge" and arc.pin == enable:
                        found = [dict(side=(), low=int(inverted), high=int(not inverted), enable=True,
                                      complement=complement, data=data)]
                    elif kind == "combinational" and arc.pin == data:
                        side = ((enable, 1),) + (((complement, 0),) if complement else ())
                        found = [dict(side=side, low=int(inverted), high=int(not inverted))]
                    else:
                        raise ResimError(f"{where}: a latch arc that is neither the open data arc nor the enable")
                else:
                    if kind != "combinational":
                        raise ResimError(f"{where}: timing type {kind} is not re-simulated")
                    found = [dict(side=side, low=low, high=high)
                             for side, low, high in states(group.function or "", arc.pin, inputs, arc.when, where)]
                arcs.append(arc)
                runs[arc] = [[Run(**common, **state, slew_ns=slew) for state in found] for slew in slews]
        if len(arcs) == count:
            raise ResimError(f"cell {name} in {library.path} has no timing arc")
    return arcs, runs


@dataclass(frozen=True)
class Entry:
    corner: str
    arc: str
    table: str
    slew_ns: float
    liberty_ps: float
    reference_ps: float

    def holds(self):
        return within(self.liberty_ps, self.reference_ps)

    def line(self):
        error = self.liberty_ps - self.reference_ps
        return (f"{self.corner} | {self.arc} | {self.table} | {self.slew_ns} ns | {self.liberty_ps:.1f} ps | "
                f"{self.reference_ps:.1f} ps | {error:+.2f} ps, {100 * abs(error) / self.reference_ps:.1f}%")


def compare(library, corner, arcs, runs, results):
    """Every entry of every arc's column beside the slowest state of its re-simulation."""
    scale = library.time_unit_ns() * 1e3
    load = library.load_unit_pf()
    entries = []
    for arc in arcs:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            column = arc.timing.tables[table]
            if not column.index_2 or abs(column.index_2[0] * load - LOAD_PF) > 1e-9:
                raise ResimError(f"{column.where}: its first load is not {LOAD_PF} pF")
        for row, (slew, slew_runs) in enumerate(zip(arc.timing.cell_rise.index_1, runs[arc]), 1):
            for edge in ("rise", "fall"):
                delay, transition = slowest([results[run] for run in slew_runs], edge)
                for table, reference in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
                    value = arc.timing.tables[table].entry(row, 1) * scale
                    entries.append(Entry(corner.name, arc.name(), table, slew, value, reference))
    return entries


def resimulate(liberty_paths, cells, corners, netlists, sources, pool):
    """Every entry of every corner's column beside its re-simulation."""
    every = {}
    work = []
    for corner in corners:
        path = liberty_paths[corner.name]
        try:
            library = read(path)
        except LibertyError as error:
            raise ResimError(str(error)) from error
        arcs, runs = plan(library, cells, corner, netlists, sources)
        every[corner.name] = (library, corner, arcs, runs)
        work += [run for arc in arcs for slew_runs in runs[arc] for run in slew_runs]
    # a mux select's arc without when repeats the states of its arcs with when
    work = list(dict.fromkeys(work))
    values = pool.map(work)
    results = {run: figures(run, value) for run, value in zip(work, values)}
    entries = []
    for library, corner, arcs, runs in every.values():
        entries += compare(library, corner, arcs, runs, results)
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--liberty", default="lib", help="folder of urf_CORNER.lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--work", default="build/resimulate")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.limits, args.corners)
        paths = {corner.name: Path(args.liberty) / f"urf_{corner.name}.lib" for corner in corners}
        entries = resimulate(paths, args.cells, corners, args.netlists, args.sources,
                             Pool(args.jobs, args.work, "resimulate"))
    except (CharError, ResimError, RunError) as error:
        print(f"resimulate: {error}", file=sys.stderr)
        return 2
    misses = [entry for entry in entries if not entry.holds()]
    for miss in misses:
        print(miss.line())
    worst = max(entries, key=lambda entry: abs(entry.liberty_ps - entry.reference_ps))
    print(f"resimulate: {len(misses)} of {len(entries)} entries of the {LOAD_PF} pF column miss; the farthest "
          f"from its re-simulation is {worst.line()}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
