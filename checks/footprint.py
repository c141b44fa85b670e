#!/usr/bin/env python3
"""Footprint of a slice against an area row of the specification."""

import argparse
import re
import sys
import tomllib

import klayout.db as db

class FootprintError(Exception):
    pass


def boundary_layer(template_path):
    try:
        with open(template_path, "rb") as handle:
            template = tomllib.load(handle)
        layer, datatype = template["layers"]["prBoundary"]
        return int(layer), int(datatype)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FootprintError(f"{template_path}: no prBoundary layer ({error})") from error


def spec_row(limits_path, row_name):
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FootprintError(f"{limits_path}: {error}") from error
    rows = [row for row in limits.get("spec", []) if row.get("name") == row_name]
    if len(rows) != 1:
        raise FootprintError(f"{limits_path}: no single spec row named {row_name}")
    row = rows[0]
    cell, _, quantity = str(row.get("figure", "")).partition(".")
    if quantity != "area_um2" or not isinstance(row.get("max"), (int, float)) or isinstance(row["max"], bool):
        raise FootprintError(f"spec row {row_name} is not a numeric maximum on CELL.area_um2")
    return cell, float(row["max"])


def lef_size(lef_path, cell):
    try:
        with open(lef_path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise FootprintError(f"{lef_path}: {error}") from error
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*;?\s*$(.*?)^\s*END\s+{re.escape(cell)}\b", text, re.S | re.M)
    if not macro:
        raise FootprintError(f"{lef_path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", macro.group(1), re.M)
    if not size:
        raise FootprintError(f"{lef_path}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def gds_boundary(gds_path, cell, boundary):
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise FootprintError(f"{gds_path}: {error}") from error
    if not layout.has_cell(cell):
        raise FootprintError(f"{gds_path}: no cell {cell}")
    index = layout.find_layer(*boundary)
    if index is None:
        raise FootprintError(f"{gds_path}: no prBoundary {boundary[0]}/{boundary[1]}")
    region = db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    if region.count() != 1 or not region[0].is_box():
        raise FootprintError(f"{gds_path}: prBoundary of {cell} is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise FootprintError(f"{gds_path}: prBoundary of {cell} does not start at the origin")
    return box.width() * layout.dbu, box.height() * layout.dbu


def judge(limits_path, row_name, lef_path, gds_path, template_path):
    cell, limit = spec_row(limits_path, row_name)
    width, height = lef_size(lef_path, cell)
    drawn_width, drawn_height = gds_boundary(gds_path, cell, boundary_layer(template_path))
    if abs(width - drawn_width) > 0.0005 or abs(height - drawn_height) > 0.0005:
        raise FootprintError(
            f"{cell}: LEF SIZE {width:g} x {height:g} um differs from prBoundary {drawn_width:g} x {drawn_height:g} um"
        )
    area = width * height
    verdict = "pass" if area <= limit + 1e-9 else "fail"
    return verdict, f"{row_name}: {cell} footprint {width:g} x {height:g} = {area:.4f} um2 (at most {limit:g}) {verdict}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("limits")
    parser.add_argument("row")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--template", required=True)
    args = parser.parse_args(argv)
    try:
        verdict, line = judge(args.limits, args.row, args.lef, args.gds, args.template)
    except FootprintError as error:
        print(f"footprint: {error}", file=sys.stderr)
        return 2
    print(line)
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
