#!/usr/bin/env python3
# Sign-off configuration reader

import json
import math
import sys
import tomllib

CORNER_STRINGS = ("name", "process")
CORNER_NUMBERS = ("vdd", "temp")


class ConfigError(Exception):
    def __init__(self, path, message):
        super().__init__(f"config: {path}: {message}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def same(first, second):
    if is_number(first) and is_number(second):
        return first == second
    if type(first) is not type(second):
        return False
    if isinstance(first, list):
        return len(first) == len(second) and all(same(a, b) for a, b in zip(first, second))
    if isinstance(first, dict):
        return first.keys() == second.keys() and all(same(first[key], second[key])
                                                      for key in first)
    return first == second


def shape(value):
    if isinstance(value, dict):
        return "table"
    if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
        return "array"
    return "value"


SHAPE_WORDS = {"table": "a table", "array": "an array of tables", "value": "a value"}


def read(path, included_from=None):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        reason = "no such file"
    except OSError as error:
        reason = error.strerror or str(error)
    except UnicodeDecodeError as error:
        raise ConfigError(path, f"not UTF-8 text ({error.reason} at byte {error.start})")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(path, f"not valid TOML: {error}")
    if included_from:
        reason += f" (included from {included_from})"
    raise ConfigError(path, reason)


def includes(path, document):
    if "include" not in document:
        return []
    names = document.pop("include")
    if isinstance(names, str):
        return [names]
    if isinstance(names, list) and all(isinstance(name, str) for name in names):
        return names
    raise ConfigError(path, "include must be a string or an array of strings")


# Check the key types of one file
def check(path, document):
    library = document.get("library")
    if isinstance(library, dict) and "cells" in library:
        cells = library["cells"]
        if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
            raise ConfigError(path, "library.cells must be an array of strings")

    if "corner" not in document:
        return
    corners = document["corner"]
    if not isinstance(corners, list) or not all(isinstance(corner, dict) for corner in corners):
        raise ConfigError(path, "corner must be an array of tables ([[corner]])")
    names = set()
    for index, corner in enumerate(corners, start=1):
        name = corner.get("name")
        if not isinstance(name, str):
            raise ConfigError(path, f"corner {index} has no string name")
        if name in names:
            raise ConfigError(path, f"corner {name} is given twice")
        names.add(name)
        for key in CORNER_STRINGS:
            if key in corner and not isinstance(corner[key], str):
                raise ConfigError(path, f"corner {name}: {key} must be a string, "
                                        f"not {spell(corner[key])}")
        for key in CORNER_NUMBERS:
            if key in corner and not is_number(corner[key]):
                raise ConfigError(path, f"corner {name}: {key} must be a finite number, "
                                        f"not {spell(corner[key])}")


def spell(value):
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return json.dumps(value, default=str)


# Merge corners by name, in the order each name first appears
def merge_corners(corners, path, entries):
    for entry in entries:
        name = entry["name"]
        values, origins = corners.setdefault(name, ({}, {}))
        for key, value in entry.items():
            if key not in values:
                values[key] = value
                origins[key] = path
            elif not same(values[key], value):
                raise ConfigError(path, f"corner {name} sets {key} = {spell(value)}, "
                                        f"but {origins[key]} sets {key} = {spell(values[key])}")


def merge(documents):
    config = {}
    origins = {}
    corners = {}
    for path, document in documents:
        for key, value in document.items():
            kind = shape(value)
            if key == "corner":
                kind = "array"
            if key in origins and origins[key][1] != kind:
                first, first_kind = origins[key]
                raise ConfigError(path, f"{key} is {SHAPE_WORDS[kind]} here "
                                        f"but {SHAPE_WORDS[first_kind]} in {first}")
            if key not in origins:
                origins[key] = (path, kind)

            if key == "corner":
                config.setdefault(key, [])
                merge_corners(corners, path, value)
            elif kind == "array":
                config.setdefault(key, []).extend(value)
            elif kind == "table":
                table = config.setdefault(key, {})
                for name, item in value.items():
                    if name in table:
                        raise ConfigError(path, f"{key}.{name} is already given "
                                                f"in {origins[(key, name)]}")
                    table[name] = item
                    origins[(key, name)] = path
            elif key in config:
                raise ConfigError(path, f"{key} is already given in {origins[key][0]}")
            else:
                config[key] = value

    if "corner" in config:
        config["corner"] = [values for values, _ in corners.values()]
    return config


def load(path):
    main = read(path)
    names = includes(path, main)
    documents = []
    for name in names:
        document = read(name, included_from=path)
        if "include" in document:
            raise ConfigError(name, "include is read only from the main file")
        documents.append((name, document))
    documents.append((path, main))
    for name, document in documents:
        check(name, document)
    return merge(documents)


def main(arguments):
    if len(arguments) != 1:
        print("config: usage: config.py CONFIG", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        config = load(path)
    except ConfigError as error:
        print(error, file=sys.stderr)
        return 1

    # Write TOML dates and times in their ISO spelling, because JSON has no such type
    try:
        text = json.dumps(config, allow_nan=False, default=lambda value: value.isoformat())
    except ValueError as error:
        print(f"config: {path}: cannot be written as JSON ({error})", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
