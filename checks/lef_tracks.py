#!/usr/bin/env python3
"""Metal2 of each slice LEF against the edge tracks, the reserved tracks and the pins' access tracks."""

import argparse
import json
import os
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)")
RULE_KEYS = ("V1_a", "V1_c", "V1_c1", "Mn_a", "Mn_b")
SUPPLY = ("POWER", "GROUND")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


class LefTracksError(Exception):
    pass


def nanometres(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LefTracksError(f"{what} is not a number")
    units = value * 1000
    if abs(units - round(units)) > 1e-6:
        raise LefTracksError(f"{what} = {value} um is not a whole number of nm")
    return round(units)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LefTracksError(f"{path}: {error}") from error


def read_numbers(template_path):
    """Metal2 pitch and the via and Metal2 rules, in nm."""
    template = load_toml(template_path)
    try:
        pitch = template["tracks"]["metal2_pitch"]
        rules_path = template["rules"]
    except (KeyError, TypeError) as error:
        raise LefTracksError(f"{template_path}: no tracks.metal2_pitch or rules ({error})") from error
    if not isinstance(rules_path, str):
        raise LefTracksError(f"{template_path}: rules is not a path")
    numbers = {"pitch": nanometres(pitch, f"{template_path}: tracks.metal2_pitch")}
    if numbers["pitch"] <= 0:
        raise LefTracksError(f"{template_path}: tracks.metal2_pitch is not positive")

    if "$PDK_ROOT" in rules_path:
        if "PDK_ROOT" not in os.environ:
            raise LefTracksError(f"{template_path}: rules names $PDK_ROOT, which is not set")
        rules_path = rules_path.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    try:
        with open(rules_path, encoding="utf-8") as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise LefTracksError(f"rule file {rules_path}: no drc_rules table ({error})") from error
    if not isinstance(table, dict):
        raise LefTracksError(f"rule file {rules_path}: drc_rules is not a table")
    for key in RULE_KEYS:
        if key not in table:
            raise LefTracksError(f"rule file {rules_path}: no rule {key}")
        numbers[key] = nanometres(table[key], f"rule {key}")
    numbers["landing_across"] = numbers["V1_a"] + 2 * numbers["V1_c1"]
    numbers["landing_along"] = numbers["V1_a"] + 2 * numbers["V1_c"]
    return numbers


# LEF reading

def coordinate(word, where):
    if not NUMBER.fullmatch(word):
        raise LefTracksError(f"{where}: {word} is not a number")
    units = Decimal(word) * 1000
    if units != units.to_integral_value():
        raise LefTracksError(f"{where}: {word} is finer than 1 nm")
    return int(units)


def statement(words, where):
    if len(words) < 2 or words[-1] != ";" or ";" in words[:-1]:
        raise LefTracksError(f"{where}: unparsed line")
    return words[1:-1]


def read_lef(path):
    """The one MACRO of a LEF: name, size, pins with their port rectangles by layer, and OBS."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefTracksError(f"{path}: {error}") from error

    macro = None
    stack = []
    layer = None
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        block = stack[-1] if stack else None
        keyword = words[0]

        if block is None:
            if keyword == "MACRO" and len(words) == 2:
                if macro is not None:
                    raise LefTracksError(f"{where}: second MACRO {words[1]}")
                macro = {"name": words[1], "size": None, "origin": (0, 0), "pins": {}, "obs": {}}
                stack.append("MACRO")
            elif words == ["END", "LIBRARY"]:
                stack.append("DONE")
            elif keyword not in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
                raise LefTracksError(f"{where}: unparsed line")
            else:
                statement(words, where)

        elif block == "MACRO":
            if keyword == "PIN" and len(words) == 2:
                if words[1] in macro["pins"]:
                    raise LefTracksError(f"{where}: PIN {words[1]} given twice")
                pin = {"name": words[1], "use": None, "layers": {}}
                macro["pins"][words[1]] = pin
                stack.append("PIN")
            elif words == ["OBS"]:
                layer = None
                stack.append("OBS")
            elif words == ["END", macro["name"]]:
                stack.pop()
            elif keyword == "SIZE":
                values = statement(words, where)
                if len(values) != 3 or values[1] != "BY":
                    raise LefTracksError(f"{where}: unparsed line")
                macro["size"] = (coordinate(values[0], where), coordinate(values[2], where))
            elif keyword == "ORIGIN":
                values = statement(words, where)
                if len(values) != 2:
                    raise LefTracksError(f"{where}: unparsed line")
                macro["origin"] = tuple(coordinate(value, where) for value in values)
            elif keyword in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
                statement(words, where)
            else:
                raise LefTracksError(f"{where}: unparsed line")

        elif block == "PIN":
            if words == ["PORT"]:
                layer = None
                stack.append("PORT")
            elif words == ["END", pin["name"]]:
                if pin["use"] is None:
                    raise LefTracksError(f"{where}: PIN {pin['name']} has no USE")
                stack.pop()
            elif keyword == "USE" and len(words) == 3 and words[1] in USES:
                pin["use"] = statement(words, where)[0]
            elif keyword in ("DIRECTION", "SHAPE"):
                statement(words, where)
            else:
                raise LefTracksError(f"{where}: unparsed line")

        elif block in ("PORT", "OBS"):
            shapes = pin["layers"] if block == "PORT" else macro["obs"]
            if words == ["END"]:
                stack.pop()
            elif keyword == "LAYER" and len(words) == 3:
                layer = statement(words, where)[0]
                shapes.setdefault(layer, [])
            elif keyword == "RECT":
                values = statement(words, where)
                if len(values) != 4:
                    raise LefTracksError(f"{where}: RECT with {len(values)} coordinates, expected 4")
                if layer is None:
                    raise LefTracksError(f"{where}: RECT before any LAYER")
                x0, y0, x1, y1 = (coordinate(value, where) for value in values)
                shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            else:
                raise LefTracksError(f"{where}: unparsed line")

        else:
            raise LefTracksError(f"{where}: line after END LIBRARY")

    if macro is None:
        raise LefTracksError(f"{path}: no MACRO")
    if stack and stack[-1] != "DONE":
        raise LefTracksError(f"{path}: {stack[-1]} not closed at the end of the file")
    if macro["size"] is None:
        raise LefTracksError(f"{path}: MACRO {macro['name']} has no SIZE")
    if macro["origin"] != (0, 0):
        raise LefTracksError(f"{path}: MACRO {macro['name']} has its ORIGIN off 0 0")
    return macro


# Tracks

def space(first, second):
    """Space between two closed intervals, 0 where they touch or overlap."""
    return max(0, second[0] - first[1], first[0] - second[1])


def on_track(rect, track, numbers):
    # Doubled nm keep half a wire width whole
    centre = 2 * track * numbers["pitch"]
    wire = (centre - numbers["Mn_a"], centre + numbers["Mn_a"])
    return space((2 * rect[0], 2 * rect[2]), wire) < 2 * numbers["Mn_b"]


def holds_landing(rect, track, numbers):
    centre = 2 * track * numbers["pitch"]
    return (
        2 * rect[0] <= centre - numbers["landing_across"]
        and 2 * rect[2] >= centre + numbers["landing_across"]
        and rect[3] - rect[1] >= numbers["landing_along"]
    )


def last_track(macro, numbers):
    width = macro["size"][0]
    if width <= 0 or width % numbers["pitch"]:
        raise LefTracksError(f"{macro['name']}: width {width / 1000:.3f} um is no whole number of Metal2 pitches")
    return width // numbers["pitch"]


def reserved_tracks(cell, folders, last):
    for folder in folders:
        path = Path(folder) / f"{cell}.toml"
        if path.is_file():
            break
    else:
        raise LefTracksError(f"{cell}: no slice source {cell}.toml in {', '.join(map(str, folders))}")
    reserved = load_toml(path).get("reserved_tracks", [])
    if not isinstance(reserved, list) or not all(type(track) is int for track in reserved):
        raise LefTracksError(f"{path}: reserved_tracks is not a list of track numbers")
    for track in reserved:
        if not 1 <= track <= last - 1:
            raise LefTracksError(f"{path}: reserved track {track} is not an interior track (1 .. {last - 1})")
    return set(reserved)


def access_tracks(macro, last, numbers):
    """Interior tracks on which a Via1 lands on each signal pin's Metal1."""
    access = {}
    for name, pin in macro["pins"].items():
        if pin["use"] in SUPPLY:
            continue
        access[name] = [
            track
            for track in range(1, last)
            if any(holds_landing(rect, track, numbers) for rect in pin["layers"].get("Metal1", []))
        ]
    return access


def judge(macro, reserved, last, numbers):
    """Faults of one macro, and its access tracks."""
    cell = macro["name"]
    access = access_tracks(macro, last, numbers)
    shapes = [("OBS", None, rect) for rect in macro["obs"].get("Metal2", [])]
    for name, pin in macro["pins"].items():
        shapes += [(f"pin {name}", name, rect) for rect in pin["layers"].get("Metal2", [])]

    faults = []
    for label, owner, rect in shapes:
        shape = f"{label} Metal2 RECT {' '.join(f'{value / 1000:.3f}' for value in rect)}"
        for track in range(last + 1):
            if not on_track(rect, track, numbers):
                continue
            if track == 0:
                faults.append(f"{cell}: {shape} lies on the left edge track 0")
            if track == last:
                faults.append(f"{cell}: {shape} lies on the right edge track {last}")
            if track in reserved:
                faults.append(f"{cell}: {shape} lies on reserved track {track}")
            for name, tracks in access.items():
                if name != owner and track in tracks:
                    faults.append(f"{cell}: {shape} lies on access track {track} of pin {name}")
    for name, pin in macro["pins"].items():
        if pin["use"] == "SIGNAL" and not access[name]:
            faults.append(f"{cell}: signal pin {name} has no access track")
    return faults, access, len(shapes)


def check_one(lef, folders, numbers):
    macro = read_lef(lef)
    last = last_track(macro, numbers)
    reserved = reserved_tracks(macro["name"], folders, last)
    faults, access, count = judge(macro, reserved, last, numbers)
    pins = ", ".join(f"{name} {' '.join(map(str, tracks)) or 'none'}" for name, tracks in access.items())
    plural = "" if count == 1 else "s"
    return faults, f"{macro['name']}: {count} Metal2 shape{plural} checked, access tracks {pins}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", required=True, type=Path)
    parser.add_argument("--sources", required=True, action="append", type=Path)
    parser.add_argument("lef", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        numbers = read_numbers(args.template)
    except LefTracksError as error:
        print(f"lef_tracks: {error}", file=sys.stderr)
        return 1

    failed = False
    for lef in args.lef:
        try:
            faults, line = check_one(lef, args.sources, numbers)
        except LefTracksError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"lef_tracks: {lef}: {fault}", file=sys.stderr)
        if faults:
            failed = True
        else:
            print(f"lef_tracks: {lef}: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
