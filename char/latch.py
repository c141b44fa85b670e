"""Decks and searches of a latch slice: the enable arc, setup, hold, pulse width and leakage per stored state."""

from dataclasses import dataclass, replace

from measure import (DELAY_AT, OPTIONS, RAMP_PER_SLEW, SETTLED, SLEW_HIGH, SLEW_LOW, Corner, max_step_ns, node,
                     wait_ns)
from ngspice import header

# Constraint grid, the kit's for its latches: constrained pin slew by enable slew, in ns
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# Load on the output while a constraint is searched, in pF
CONSTRAINT_LOAD = 0.001

# A trial works when the output ends on the right rail, its delay is pushed out by less than PUSH_OUT of the
# reference, and a held output never moves by GLITCH of the supply
PUSH_OUT = 0.01
GLITCH = 0.1

# Searches stop when the bracket is this narrow, in ns, and fail when it is not after SEARCH_STEPS rounds
RESOLUTION = 0.0002
SEARCH_STEPS = 24

# Slew of every edge but the one under test, the first edge's time and the settling time after the last, in ns
SIDE_SLEW_NS = 0.031
FIRST_NS = 0.1
SETTLE_NS = 1.5


class SearchError(Exception):
    pass


def ramp(slew_ns):
    return slew_ns * RAMP_PER_SLEW


def pwl(points):
    """A PWL source text from (time ns, level) points; levels are 0 or 1 of vdd, or a share of it."""
    parts = []
    for time, level in points:
        moment = time if isinstance(time, str) else f"{time:.6f}n"
        parts.append(f"{moment} {{{level}*vdd}}")
    return "pwl(" + " ".join(parts) + ")"


def edges(start_level, centres, ramp_ns):
    """A waveform that starts at start_level and toggles at each centre with a straight ramp."""
    points = [(0.0, start_level)]
    level = start_level
    for centre in centres:
        points.append((centre - ramp_ns / 2, level))
        level = 1 - level
        points.append((centre + ramp_ns / 2, level))
    return points


def pulse(start_level, centre, width_ns, ramp_ns):
    """One pulse away from start_level, 50% to 50% wide; shorter than its ramp it is a triangle."""
    other = 1 - start_level
    if width_ns >= ramp_ns:
        return [(0.0, start_level), (centre - ramp_ns / 2, start_level), (centre + ramp_ns / 2, other),
                (centre + width_ns - ramp_ns / 2, other), (centre + width_ns + ramp_ns / 2, start_level)]
    share = 0.5 + width_ns / (2 * ramp_ns)
    peak = share if other else 1 - share
    return [(0.0, start_level), (centre - ramp_ns / 2, start_level), (centre + width_ns / 2, peak),
            (centre + width_ns + ramp_ns / 2, start_level)]


@dataclass(frozen=True)
class LatchPins:
    data: str
    enable: str
    complement: str
    output: str
    inverting: bool

    def output_level(self, stored):
        return 1 - stored if self.inverting else stored


@dataclass(frozen=True)
class Bench:
    """What every latch deck shares: the cell, its netlist and ports, the corner and the pins."""
    cell: str
    netlist: str
    ports: tuple
    corner: Corner
    pins: LatchPins

    def top(self, what, sources, load_pf):
        vdd = self.corner.vdd
        lines = [f"* {what}", header(self.corner.process, vdd, self.corner.temp).rstrip(),
                 f".include {self.netlist}",
                 "xdut " + " ".join(node(port) for port in self.ports) + f" {self.cell}",
                 "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        for pin, points in sources.items():
            level = f"{{{points}*vdd}}" if isinstance(points, int) else pwl(points)
            lines.append(f"vin_{node(pin)} {node(pin)} 0 {level}")
        load = load_pf if isinstance(load_pf, str) else f"{load_pf}p"
        lines.append(f"cload {node(self.pins.output)} 0 {load}")
        lines.append(OPTIONS.rstrip())
        return lines

    def enable_sources(self, points):
        """The enable and its complement, which switch together as a complementary pair."""
        sources = {self.pins.enable: points}
        if self.pins.complement:
            sources[self.pins.complement] = [(time, 1 - level) for time, level in points]
        return sources


@dataclass(frozen=True)
class Trial:
    """One try of a constraint at one offset, in ns: setup and hold of the data against the enable's
    closing edge, or the width of an enable pulse. edge is the data's edge (setup, hold) or the level
    written (pulse: 'rise' writes 1)."""
    bench: Bench
    kind: str
    edge: str
    data_slew: float
    enable_slew: float
    offset: float
    load_pf: float = CONSTRAINT_LOAD

    def what(self):
        pins = self.bench.pins
        load = "" if self.load_pf == CONSTRAINT_LOAD else f", load {self.load_pf} pF"
        if self.kind == "pulse":
            return (f"{self.bench.cell} at {self.bench.corner.name}, pulse width of {pins.enable} writing "
                    f"{1 if self.edge == 'rise' else 0}, {pins.enable} slew {self.enable_slew} ns{load}")
        return (f"{self.bench.cell} at {self.bench.corner.name}, {self.kind} of {pins.data} {self.edge} against "
                f"{pins.enable} falling, slews {pins.data} {self.data_slew} ns, {pins.enable} {self.enable_slew} ns"
                f"{load}")

    def stored(self):
        """The value that the latch must hold at the end: the data after its edge (setup, pulse), or the data
        before it (hold, where the edge comes after the latch has closed)."""
        after = 1 if self.edge == "rise" else 0
        return 1 - after if self.kind == "hold" else after

    def timeline(self):
        """Sources and the times (ns) of the event, the measured input crossing and the end."""
        pins = self.bench.pins
        data_ramp, enable_ramp = ramp(self.data_slew), ramp(self.enable_slew)
        kept = self.stored()
        if self.kind == "pulse":
            # stores the opposite value, then a pulse writes the new one
            close = FIRST_NS + enable_ramp / 2
            data_at = close + enable_ramp / 2 + ramp(SIDE_SLEW_NS) / 2 + 0.2
            open_at = data_at + ramp(SIDE_SLEW_NS) / 2 + 0.2 + enable_ramp / 2
            enable = edges(1, [close], enable_ramp)
            enable += [point for point in pulse(0, open_at, self.offset, enable_ramp)[1:]]
            data = edges(1 - kept, [data_at], ramp(SIDE_SLEW_NS))
            end = open_at + max(self.offset, 0) + enable_ramp / 2 + SETTLE_NS
            return {pins.data: data, **self.bench.enable_sources(enable)}, open_at, end
        # setup: the latch is open with the old value and the data moves before the enable closes;
        # hold: the latch is open with the value to keep, and the data leaves it after the enable closes
        sign = -1 if self.kind == "setup" else 1
        shift = FIRST_NS + max(data_ramp / 2 - sign * self.offset, enable_ramp / 2)
        close = shift
        data_at = shift + sign * self.offset
        enable = edges(1, [close], enable_ramp)
        data = edges(1 - kept if self.kind == "setup" else kept, [data_at], data_ramp)
        end = max(close + enable_ramp / 2, data_at + data_ramp / 2) + SETTLE_NS
        return {pins.data: data, **self.bench.enable_sources(enable)}, data_at, end

    def wanted(self):
        return ["final", "high", "low"]

    def optional(self):
        return ["crossing"]

    def deck(self):
        pins = self.bench.pins
        vdd = self.bench.corner.vdd
        sources, event, end = self.timeline()
        out = node(pins.output)
        expected = pins.output_level(self.stored())
        lines = self.bench.top(self.what(), sources, self.load_pf)
        lines += [".control", "set num_threads=1",
                  f"tran 1p {end:.6f}n 0 {min(0.05, max(0.002, ramp(min(self.data_slew, self.enable_slew)) / 10)):.6f}n",
                  f"meas tran final find v({out}) at={end - 0.001:.6f}n",
                  f"meas tran high max v({out}) from={FIRST_NS / 2:.6f}n to={end:.6f}n",
                  f"meas tran low min v({out}) from={FIRST_NS / 2:.6f}n to={end:.6f}n"]
        if self.kind != "hold":
            direction = "rise" if expected else "fall"
            source = pins.data if self.kind == "setup" else pins.enable
            lines.append(f"meas tran crossing when v({out})={DELAY_AT * vdd} {direction}=1 "
                         f"from={max(0.0, event - 0.5):.6f}n")
            lines.append(f"* the delay is taken from {source} at 50%, at {event:.6f} ns")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def event(self):
        return self.timeline()[1]


def judge(trial, values, reference):
    """(works, delay in ns) of one trial. reference is the delay that a long margin gives."""
    vdd = trial.bench.corner.vdd
    expected = trial.bench.pins.output_level(trial.stored())
    final = values["final"] / vdd
    if abs(final - expected) > SETTLED * 10:
        return False, None
    if trial.kind == "hold":
        moved = (vdd - values["low"]) if expected else values["high"]
        return moved < GLITCH * vdd, None
    crossing = values.get("crossing")
    if crossing is None:
        return False, None
    delay = crossing * 1e9 - trial.event()
    if reference is not None and delay > reference * (1 + PUSH_OUT):
        return False, delay
    return True, delay


@dataclass
class Search:
    """Bisection of one constraint between an offset that fails and one that works."""
    trial: Trial
    low: float
    high: float
    reference: float = None
    steps: int = 0

    def name(self):
        return self.trial.what()

    def done(self):
        return self.high - self.low <= RESOLUTION

    def middle(self):
        return replace(self.trial, offset=(self.low + self.high) / 2)


def brackets(trial):
    """Offsets that must fail and must work: the data's edge wholly on the wrong or the right side of the
    enable's, with room to settle, or a pulse of nothing and a long one."""
    data_ramp, enable_ramp = ramp(trial.data_slew), ramp(trial.enable_slew)
    if trial.kind == "pulse":
        return 0.0, enable_ramp + SETTLE_NS
    span = (data_ramp + enable_ramp) / 2
    return -span - 0.02, span + SETTLE_NS


def search(trials, pool, steps=SEARCH_STEPS):
    """Least offset at which each trial works, by bisection run round by round over the pool. The high end
    of each bracket also gives the reference delay. A bracket that does not fail low (or a settling time
    lower) and work high, or a search still open after its steps, stops with the trial named."""
    searches = []
    ends = []
    for trial in trials:
        low, high = brackets(trial)
        searches.append(Search(trial, low, high))
        ends += [replace(trial, offset=high), replace(trial, offset=low)]
    values = pool.map(ends)
    wider = []
    for index, item in enumerate(searches):
        works, delay = judge(ends[2 * index], values[2 * index], None)
        if not works:
            raise SearchError(f"{item.name()}: fails even at {item.high * 1e3:.1f} ps")
        item.reference = delay
        works, _ = judge(ends[2 * index + 1], values[2 * index + 1], item.reference)
        if works:
            wider.append(item)

    # A latch with a clock buffer of its own (the kit's) can hold or set up with the data's edge well before
    # the enable's, so a low end that works is tried once more a settling time further out
    for item in wider:
        item.low -= SETTLE_NS
    lows = [replace(item.trial, offset=item.low) for item in wider]
    for item, low, value in zip(wider, lows, pool.map(lows) if lows else []):
        if judge(low, value, item.reference)[0]:
            raise SearchError(f"{item.name()}: works even at {item.low * 1e3:.1f} ps")
    while True:
        open_searches = [item for item in searches if not item.done()]
        if not open_searches:
            break
        if any(item.steps >= steps for item in open_searches):
            late = next(item for item in open_searches if item.steps >= steps)
            raise SearchError(f"{late.name()}: not within {RESOLUTION * 1e3:.1f} ps after {steps} steps "
                              f"({late.low * 1e3:.2f} to {late.high * 1e3:.2f} ps)")
        middles = [item.middle() for item in open_searches]
        values = pool.map(middles)
        for item, middle, value in zip(open_searches, middles, values):
            works, _ = judge(middle, value, item.reference)
            if works:
                item.high = middle.offset
            else:
                item.low = middle.offset
            item.steps += 1
    return [item.high for item in searches]


@dataclass(frozen=True)
class EnableRow:
    """The enable opening the latch on data that differs from the stored value, at one slew over every
    load: the output first takes the level of data 0, then that of data 1. The charge of the enable and of
    its complement over each opening is kept too."""
    bench: Bench
    slew_ns: float
    loads_pf: tuple

    def what(self):
        pins = self.bench.pins
        return (f"{self.bench.cell} at {self.bench.corner.name}, arc {pins.enable} to {pins.output}, "
                f"slew {self.slew_ns} ns")

    def names(self, index):
        return [f"{quantity}_{edge}_{index}" for edge in ("first", "second")
                for quantity in ("delay", "slew", "energy", "charge", "back", "settled")]

    @property
    def output_rises_with_input(self):
        # the first opening takes the output to the level of data 0
        return bool(self.bench.pins.output_level(0))

    def wanted(self):
        closing = ["shut", "shutback"] if self.bench.pins.complement else ["shut"]
        return [name for index in range(len(self.loads_pf))
                for name in self.names(index) + [f"{quantity}_{index}" for quantity in closing]]

    def times(self):
        """Closing, data and opening times of both cycles and the end, each as (ns, multiples of wait)."""
        enable_ramp, data_ramp = ramp(self.slew_ns), ramp(SIDE_SLEW_NS)
        cycles = []
        close = (FIRST_NS + enable_ramp / 2, 0)
        for _ in range(2):
            data_at = (close[0] + enable_ramp / 2 + data_ramp / 2 + 0.1, close[1])
            open_at = (data_at[0] + data_ramp / 2 + 0.1 + enable_ramp / 2, close[1])
            cycles.append((close, data_at, open_at))
            close = (open_at[0] + enable_ramp, open_at[1] + 1)
        end = (cycles[1][2][0] + enable_ramp, cycles[1][2][1] + 1)
        return cycles, end

    def deck(self):
        pins = self.bench.pins
        vdd = self.bench.corner.vdd
        enable_ramp, data_ramp = ramp(self.slew_ns), ramp(SIDE_SLEW_NS)
        out = node(pins.output)
        half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        cycles, end = self.times()

        def at(moment, shift=0.0):
            return f"{{{moment[0] + shift:.6f}e-9+{moment[1]}*wait}}"

        def toggles(start_level, moments, ramp_ns):
            points = [("0", start_level)]
            level = start_level
            for moment in moments:
                points.append((at(moment, -ramp_ns / 2), level))
                level = 1 - level
                points.append((at(moment, ramp_ns / 2), level))
            return points

        enable = toggles(1, [moment for close, _, open_at in cycles for moment in (close, open_at)], enable_ramp)
        data = toggles(1, [data_at for _, data_at, _ in cycles], data_ramp)
        sources = {pins.data: data, **self.bench.enable_sources(enable)}
        lines = self.bench.top(self.what(), sources, "{cl}")
        lines.insert(2, ".param cl=1e-15 wait=2e-9")

        # the data starts at 1, so the output first takes the level that 0 gives
        first_out = "rise" if pins.output_level(0) else "fall"
        second_out = "fall" if first_out == "rise" else "rise"
        lines += [".control", "set num_threads=1"]
        for index, load in enumerate(self.loads_pf):
            wait = wait_ns(enable_ramp, load)
            resolve = lambda moment: moment[0] + moment[1] * wait
            lines += [f"alterparam cl={load}p", f"alterparam wait={wait}n", "reset",
                      f"tran 1p {resolve(end):.6f}n 0 {max_step_ns(enable_ramp, load):.6f}n"]
            for position, (edge_name, out_edge) in enumerate((("first", first_out), ("second", second_out))):
                start = resolve(cycles[position][2]) - enable_ramp / 2
                stop = resolve(cycles[1][0]) - enable_ramp / 2 if position == 0 else resolve(end)
                name = f"{edge_name}_{index}"
                lines.append(f"meas tran delay_{name} trig v({node(pins.enable)}) val={half} rise=1 td={start:.6f}n "
                             f"targ v({out}) val={half} {out_edge}=1 td={start:.6f}n")
                if out_edge == "rise":
                    lines.append(f"meas tran slew_{name} trig v({out}) val={low} rise=1 td={start:.6f}n "
                                 f"targ v({out}) val={high} rise=1 td={start:.6f}n")
                    target = vdd
                else:
                    lines.append(f"meas tran slew_{name} trig v({out}) val={high} fall=1 td={start:.6f}n "
                                 f"targ v({out}) val={low} fall=1 td={start:.6f}n")
                    target = 0.0
                lines.append(f"meas tran supply_{name} integ i(vvdd) from={start:.6f}n to={stop:.6f}n")
                lines.append(f"meas tran quiet_{name} find i(vvdd) at={start:.6f}n")
                lines.append(f"meas tran input_{name} integ i(vin_{node(pins.enable)}) from={start:.6f}n "
                             f"to={stop:.6f}n")
                if pins.complement:
                    lines.append(f"meas tran complement_{name} integ i(vin_{node(pins.complement)}) "
                                 f"from={start:.6f}n to={stop:.6f}n")
                lines.append(f"meas tran final_{name} find v({out}) at={stop - 0.001:.6f}n")
                # energy from the supply less leakage over the window; sources report current into +
                lines.append(f"let energy_{name} = -{vdd}*(supply_{name} - quiet_{name}*{(stop - start) * 1e-9})")
                lines.append(f"let charge_{name} = -input_{name}")
                lines.append(f"let back_{name} = " + (f"-complement_{name}" if pins.complement else "0"))
                lines.append(f"let settled_{name} = abs(final_{name} - {target}) / {vdd}")
                lines.append(f"print energy_{name} charge_{name} back_{name} settled_{name}")
            # the enable closing between the two openings, before the data moves
            start = resolve(cycles[1][0]) - enable_ramp / 2
            stop = resolve(cycles[1][1]) - data_ramp / 2
            lines.append(f"meas tran shut_raw_{index} integ i(vin_{node(pins.enable)}) from={start:.6f}n to={stop:.6f}n")
            lines.append(f"let shut_{index} = -shut_raw_{index}")
            printed = f"shut_{index}"
            if pins.complement:
                lines.append(f"meas tran shutback_raw_{index} integ i(vin_{node(pins.complement)}) "
                             f"from={start:.6f}n to={stop:.6f}n")
                lines.append(f"let shutback_{index} = -shutback_raw_{index}")
                printed += f" shutback_{index}"
            lines.append(f"print {printed}")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class StoredLeakage:
    """Power from the supply and the inputs held high, with the data, the enable and the stored value set.
    A nodeset on the stored node picks the state of a closed latch, and the operating point then holds it."""
    bench: Bench
    data: int
    enable: int
    stored: int
    stored_node: str

    def what(self):
        pins = self.bench.pins
        return (f"{self.bench.cell} at {self.bench.corner.name}, leakage with {pins.data}={self.data} "
                f"{pins.enable}={self.enable} stored {self.stored}")

    def when(self):
        pins = self.bench.pins
        levels = [(pins.data, self.data), (pins.enable, self.enable)]
        if pins.complement:
            levels.append((pins.complement, 1 - self.enable))
        levels.append((pins.output, pins.output_level(self.stored)))
        return "&".join(name if value else f"!{name}" for name, value in levels)

    def wanted(self):
        return ["leakage", "stored"]

    def deck(self):
        pins = self.bench.pins
        vdd = self.bench.corner.vdd
        levels = {pins.data: self.data, pins.enable: self.enable}
        if pins.complement:
            levels[pins.complement] = 1 - self.enable
        lines = self.bench.top(self.what(), levels, CONSTRAINT_LOAD)
        lines.append(f".nodeset v(xdut.{self.stored_node})={self.stored * vdd}")
        # gate leakage is fed by the inputs, so every source at vdd counts
        currents = ["i(vvdd)"] + [f"i(vin_{node(pin)})" for pin, level in levels.items() if level]
        lines += [".control", "set num_threads=1", "op",
                  f"let leakage = -{vdd}*({' + '.join(currents)})",
                  f"let stored = v(xdut.{self.stored_node})/{vdd}",
                  "print leakage stored", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def leakage_states(bench, stored_node):
    """Every state of the data and the enable, and, while closed, either stored value."""
    states = []
    for enable in (0, 1):
        for data in (0, 1):
            for stored in ((0, 1) if not enable else (data,)):
                states.append(StoredLeakage(bench, data, enable, stored, stored_node))
    return states

