#!/usr/bin/env python3
"""Print the value of a line "NAME = VALUE" in a tool's log, for the logic bench and the flow."""
import argparse
import re
import sys

NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?")
INTEGER = re.compile(r"[0-9]+")


class LogError(Exception):
    pass


def values(text, name):
    """Each value printed under NAME, with its line number. The name starts a line or follows a
    blank or a tag such as "[INFO DRT-0199]", and a period may end the line."""
    line_pattern = re.compile(r"(?:^|[\s\]])" + re.escape(name) + r" = (.*)$")
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = line_pattern.search(line.rstrip())
        if match:
            found.append((number, match.group(1).strip()))
    return found


def figure(text, name, last=False, integer=False, source="log"):
    found = values(text, name)
    if not found:
        raise LogError(f"{source} has no line '{name} = ...'")
    if len(found) > 1 and not last:
        raise LogError(f"{source} has {len(found)} lines '{name} = ...', not one")
    number, value = found[-1]
    value = value.removesuffix(".")
    pattern = INTEGER if integer else NUMBER
    if not pattern.fullmatch(value):
        kind = "a count" if integer else "a number"
        raise LogError(f"{source} line {number}: '{name} = {value}' is not {kind}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the value of a line 'NAME = VALUE' in a log.")
    parser.add_argument("log")
    parser.add_argument("name")
    parser.add_argument("--last", action="store_true", help="take the last of several lines")
    parser.add_argument("--integer", action="store_true", help="the value is a count")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.log, encoding="utf-8", errors="replace") as file:
                text = file.read()
        except OSError as error:
            raise LogError(f"cannot read {args.log}: {error.strerror}")
        print(figure(text, args.name, args.last, args.integer, args.log))
    except LogError as error:
        print(f"log_figure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
