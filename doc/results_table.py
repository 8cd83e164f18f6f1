"""Tables of results for the README, from the figures of one sign-off run."""

import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = (("1", "fast"), ("0", "low-power"))


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    return rows


def bound(row):
    if "max" in row:
        return f"at most {row['max']} {row['unit']}"
    return f"at least {row['min']} {row['unit']}"


def values(path):
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            if len(where) < 2 or not where[1].startswith("fast="):
                sys.exit(f"results_table.py: can't read where '{record['where']}' in {path}")
            if record["netlist"] != "schematic":
                sys.exit(f"results_table.py: {record['row']} comes from the {record['netlist']}; the table says schematic")
            key = (record["row"], where[0], where[1].split("=")[1])
            table.setdefault(key, []).append(float(record["value"]))
    return table


def cell(found):
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)"


def main(spec_folder, *configurations):
    rows = limits(configurations)
    figures = values(os.path.join(spec_folder, "values.csv"))
    header = ["row", "limit"] + [f"{corner} {mode}" for corner in CORNERS for _, mode in MODES]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for name, row in rows.items():
        cells = [cell(figures.get((name, corner, fast), [])) for corner in CORNERS for fast, _ in MODES]
        if not any(cells):
            continue
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {bound(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: results_table.py SPEC_FOLDER TOML...")
    main(*sys.argv[1:])
