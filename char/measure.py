"""Decks that measure one arc over a row of loads, and the cell's leakage."""

from dataclasses import dataclass

from ngspice import header

# Thresholds of the kit's Liberty: delays at 50%, slews from 20% to 80%
DELAY_AT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# The input edge is a straight ramp; its 20% to 80% time is the table's slew
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)

START_NS = 0.1
WAIT_MIN_NS = 2.0
WAIT_NS_PER_PF = 80.0
SETTLED = 0.01

OPTIONS = ".option method=gear reltol=1e-4 trtol=0.5\n"

# Largest time step, in ns. At the smallest load the output moves in tens of ps however slow the input's
# ramp, so the step follows the load as well as the ramp.
STEP_NS = 0.005
STEP_NS_PER_PF = 0.1


def max_step_ns(ramp_ns, load_pf):
    return min(ramp_ns / 10, STEP_NS + STEP_NS_PER_PF * load_pf)


def wait_ns(ramp_ns, load_pf):
    # Each edge gets time to settle before the next; a cell that is still moving fails the settle measure
    return max(WAIT_MIN_NS, 2.0 * ramp_ns) + WAIT_NS_PER_PF * load_pf


def node(pin):
    return pin.lower()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class ArcRow:
    """One input edge pair at one slew, over every load of the table."""
    cell: str
    netlist: str
    ports: tuple
    corner: Corner
    pin: str
    output: str
    side: tuple
    output_rises_with_input: bool
    slew_ns: float
    loads_pf: tuple

    def what(self):
        side = " ".join(f"{pin}={value}" for pin, value in self.side) or "no side pins"
        return (f"{self.cell} at {self.corner.name}, arc {self.pin} to {self.output} ({side}), "
                f"slew {self.slew_ns} ns")

    def names(self, index):
        return [f"{quantity}_{edge}_{index}"
                for edge in ("first", "second")
                for quantity in ("delay", "slew", "energy", "charge", "settled")]

    def wanted(self):
        return [name for index in range(len(self.loads_pf)) for name in self.names(index)]

    def deck(self):
        vdd = self.corner.vdd
        ramp = self.slew_ns * RAMP_PER_SLEW
        pin, out = node(self.pin), node(self.output)
        lines = [f"* {self.what()}", header(self.corner.process, vdd, self.corner.temp).rstrip()]
        lines.append(f".param cl=1e-15 ramp={ramp}n wait=2n")
        lines.append(f".include {self.netlist}")
        lines.append("xdut " + " ".join(node(port) for port in self.ports) + f" {self.cell}")
        lines.append("vvdd vdd 0 {vdd}")
        lines.append("vvss vss 0 0")
        lines.append(f"vin {pin} 0 pwl(0 0 {START_NS}n 0 {{{START_NS}n+ramp}} {{vdd}} "
                     f"{{{START_NS}n+ramp+wait}} {{vdd}} {{{START_NS}n+2*ramp+wait}} 0)")
        for side_pin, value in self.side:
            lines.append(f"vside_{node(side_pin)} {node(side_pin)} 0 " + ("{vdd}" if value else "0"))
        lines.append(f"cload {out} 0 {{cl}}")
        lines.append(OPTIONS.rstrip())
        lines.append(".control")
        lines.append("set num_threads=1")
        half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        first_out = "rise" if self.output_rises_with_input else "fall"
        second_out = "fall" if self.output_rises_with_input else "rise"
        for index, load in enumerate(self.loads_pf):
            wait = wait_ns(ramp, load)
            first = START_NS
            second = round(START_NS + ramp + wait, 6)
            stop = round(second + ramp + wait, 6)
            lines.append(f"alterparam cl={load}p")
            lines.append(f"alterparam wait={wait}n")
            lines.append("reset")
            lines.append(f"tran 1p {stop}n 0 {max_step_ns(ramp, load):.6f}n")
            for edge, start, end, in_edge, out_edge in (("first", first, second, "rise", first_out),
                                                          ("second", second, stop, "fall", second_out)):
                name = f"{edge}_{index}"
                lines.append(f"meas tran delay_{name} trig v({pin}) val={half} {in_edge}=1 "
                             f"targ v({out}) val={half} {out_edge}=1")
                if out_edge == "rise":
                    lines.append(f"meas tran slew_{name} trig v({out}) val={low} rise=1 targ v({out}) val={high} rise=1")
                    target = vdd
                else:
                    lines.append(f"meas tran slew_{name} trig v({out}) val={high} fall=1 targ v({out}) val={low} fall=1")
                    target = 0.0
                lines.append(f"meas tran supply_{name} integ i(vvdd) from={start}n to={end}n")
                lines.append(f"meas tran quiet_{name} find i(vvdd) at={start}n")
                lines.append(f"meas tran input_{name} integ i(vin) from={start}n to={end}n")
                lines.append(f"meas tran final_{name} find v({out}) at={end - 0.001:.6f}n")
                # Energy from the supply, less leakage over the window; sources report current into +
                lines.append(f"let energy_{name} = -{vdd}*(supply_{name} - quiet_{name}*{(end - start) * 1e-9})")
                lines.append(f"let charge_{name} = -input_{name}")
                lines.append(f"let settled_{name} = abs(final_{name} - {target}) / {vdd}")
                lines.append(f"print energy_{name} charge_{name} settled_{name}")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Leakage:
    """Power drawn from the supply and the inputs in every input state, one operating point each."""
    cell: str
    netlist: str
    ports: tuple
    corner: Corner
    inputs: tuple

    def what(self):
        return f"{self.cell} at {self.corner.name}, leakage"

    def states(self):
        count = len(self.inputs)
        return [tuple((code >> (count - 1 - bit)) & 1 for bit in range(count)) for code in range(2 ** count)]

    def wanted(self):
        return [f"leakage_{index}" for index in range(len(self.states()))]

    def deck(self):
        vdd = self.corner.vdd
        lines = [f"* {self.what()}", header(self.corner.process, vdd, self.corner.temp).rstrip()]
        lines.append(".param " + " ".join(f"level_{node(pin)}=0" for pin in self.inputs))
        lines.append(f".include {self.netlist}")
        lines.append("xdut " + " ".join(node(port) for port in self.ports) + f" {self.cell}")
        lines.append("vvdd vdd 0 {vdd}")
        lines.append("vvss vss 0 0")
        for pin in self.inputs:
            lines.append(f"vin_{node(pin)} {node(pin)} 0 {{level_{node(pin)}}}")
        lines.append(OPTIONS.rstrip())
        lines.append(".control")
        lines.append("set num_threads=1")
        for index, state in enumerate(self.states()):
            for pin, value in zip(self.inputs, state):
                lines.append(f"alterparam level_{node(pin)}={vdd if value else 0}")
            lines.append("reset")
            lines.append("op")
            # Gate leakage is fed by the inputs, so every source at vdd counts
            currents = ["i(vvdd)"] + [f"i(vin_{node(pin)})" for pin, value in zip(self.inputs, state) if value]
            lines.append(f"let leakage_{index} = -{vdd}*({' + '.join(currents)})")
            lines.append(f"print leakage_{index}")
        lines.append(".endc")
        lines.append(".end")
        return "\n".join(lines) + "\n"
