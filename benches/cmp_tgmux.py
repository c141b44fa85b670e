#!/usr/bin/env python3
"""delay_ratio of bench cmp_tgmux from the arc delays in the run's run.log."""

import sys

import runlog

CELLS = {"urf": "urf_tgmux2_1", "kit": "sg13g2_mux2_1"}
EDGES = ("rise", "fall")
# Switching pin and the levels held on the data inputs
ARCS = (("a0", "a1_low"), ("a0", "a1_high"),
        ("a1", "a0_low"), ("a1", "a0_high"),
        ("s", "a0_low_a1_high"), ("s", "a0_high_a1_low"))
NAMES = [f"{cell}_{pin}_{edge}_{held}_delay"
         for cell in CELLS for pin, held in ARCS for edge in EDGES]


def worst(values, cell):
    """(delay, arc name without the cell) of the slowest arc of a cell."""
    return max((values[name], name[len(cell) + 1:-len("_delay")])
               for name in NAMES if name.startswith(cell + "_"))


def main(argv):
    me = "benches/cmp_tgmux.py"
    values = runlog.load(me, argv, NAMES, "arc delays")
    if values is None:
        return 1

    ours, kits = worst(values, "urf"), worst(values, "kit")
    print(f"delay_ratio = {ours[0] / kits[0]:.6g}")
    print(f"{me}: worst arcs: {CELLS['urf']} {ours[1]} {ours[0] * 1e12:.1f} ps, "
          f"{CELLS['kit']} {kits[1]} {kits[0] * 1e12:.1f} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
