#!/usr/bin/env python3
"""delay_ratio and energy_ratio of bench cmp_nand4 from the arc figures in the run's run.log."""

import sys

import runlog

CELLS = ("urf", "kit")
PINS = ("a", "b", "c", "d")
EDGES = ("rise", "fall")
KINDS = ("delay", "energy")
NAMES = [f"{cell}_{pin}_{edge}_{kind}"
         for cell in CELLS for pin in PINS for edge in EDGES for kind in KINDS]


def ratios(values):
    """Return (delay_ratio, energy_ratio) from a full set of the 32 arc values."""
    def arcs(cell, kind):
        return [values[f"{cell}_{pin}_{edge}_{kind}"] for pin in PINS for edge in EDGES]

    delay_ratio = max(arcs("urf", "delay")) / max(arcs("kit", "delay"))
    energy_ratio = (sum(arcs("urf", "energy")) / len(arcs("urf", "energy"))) / (
        sum(arcs("kit", "energy")) / len(arcs("kit", "energy")))
    return delay_ratio, energy_ratio


def worst(values, cell):
    """The name of the slowest arc of a cell, for the message on stderr."""
    return max((values[f"{cell}_{pin}_{edge}_delay"], f"{pin} {edge}")
               for pin in PINS for edge in EDGES)[1]


def main(argv):
    me = "benches/cmp_nand4.py"
    values = runlog.load(me, argv, NAMES, "arc values")
    if values is None:
        return 1
    delay_ratio, energy_ratio = ratios(values)
    print(f"delay_ratio = {delay_ratio:.6g}")
    print(f"energy_ratio = {energy_ratio:.6g}")
    print(f"{me}: worst arcs: urf_nand4_1 {worst(values, 'urf')}, "
          f"sg13g2_nand4_1 {worst(values, 'kit')} (input pin edge)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
