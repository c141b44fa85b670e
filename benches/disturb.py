#!/usr/bin/env python3
"""max_load_ff of bench disturb, the lesser of the two stored states' figures in the run's run.log."""

import sys

import runlog

STATES = ("qn_high", "qn_low")
NAMES = [f"{state}_max_load_ff" for state in STATES]


def main(argv):
    me = "benches/disturb.py"
    values = runlog.load(me, argv, NAMES, "state figures")
    if values is None:
        return 1

    weaker = min(NAMES, key=lambda name: values[name])
    print(f"max_load_ff = {values[weaker]:.6g}")
    print(f"{me}: weaker state {weaker[:-len('_max_load_ff')]}, "
          + ", ".join(f"{name} {values[name]:.6g} fF" for name in NAMES), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
