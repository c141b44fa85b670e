#!/usr/bin/env python3
"""Width of the macro's bit column: the slices that share it, side by side, against the template's column."""

import argparse
import sys
import tomllib
from pathlib import Path

from footprint import FootprintError, lef_size


def column_of(template_path):
    try:
        with open(template_path, "rb") as handle:
            template = tomllib.load(handle)
        site, sites = float(template["site"]["width"]), template["column"]["sites"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FootprintError(f"{template_path}: no site width or column sites ({error})") from error
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1 or site <= 0:
        raise FootprintError(f"{template_path}: column sites {sites!r} and site width {site!r} are not usable")
    return site, sites


def judge(template_path, lef_paths):
    if len(lef_paths) < 2:
        raise FootprintError("a bit column needs at least two slices")
    site, limit = column_of(template_path)
    parts = []
    for path in lef_paths:
        cell = Path(path).stem
        width, _ = lef_size(path, cell)
        count = round(width / site)
        if abs(count * site - width) > 0.0005:
            raise FootprintError(f"{path}: {cell} is {width:g} um wide, not a whole number of {site:g} um sites")
        parts.append((cell, count))
    total = sum(count for _, count in parts)
    verdict = "pass" if total <= limit else "fail"
    sum_text = " + ".join(f"{cell} {count}" for cell, count in parts)
    return verdict, f"column: {sum_text} = {total} sites (at most {limit}) {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lef", nargs="+", help="the LEF of each slice of the column, named CELL.lef")
    parser.add_argument("--template", required=True)
    args = parser.parse_args(argv)
    try:
        verdict, line = judge(args.template, args.lef)
    except FootprintError as error:
        print(f"column: {error}", file=sys.stderr)
        return 2
    print(line)
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
