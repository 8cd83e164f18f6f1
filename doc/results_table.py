"""Tables of results for the README, from the figures of one sign-off run."""

import csv
import json
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = {}
MODES = (("1", "fast"), ("0", "low-power"), ("micro", "micro-power"), ("", "no mode"))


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


def margin(row, value):
    """Distance of the judged figure from its limit, in the row's unit; negative when missed."""
    room = row["max"] - value if "max" in row else value - row["min"]
    return f"{room:.4g} {row['unit']}"


def records(path):
    """Each record of values.csv with its corner, mode ("" for none) and sample count (None).

    fast=0 with slow=1 is micro-power mode. slow=1 alone (SLOW high through a run that changes mode)
    names no mode, since its rows say so themselves.
    """
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = re.match(r"(\S+)(?: fast=(\d)(?:\.0)?)?(?: slow=(\d)(?:\.0)?)?(?: sample \d+)?"
                             r"(?:, sigma of (\d+) samples)?$", record["where"])
            if not where:
                sys.exit(f"{os.path.basename(sys.argv[0])}: can't read where '{record['where']}' in {path}")
            fast, slow = where.group(2) or "", where.group(3) or ""
            mode = "micro" if fast == "0" and slow == "1" else fast
            yield record, where.group(1), mode, where.group(4)


def values(path):
    table = {}
    for record, corner, mode, samples in records(path):
        key = (record["row"], corner, mode)
        NETLISTS.setdefault(record["row"], set()).add(record["netlist"])
        value = float(record["value"])
        table.setdefault(key, []).append(f"{value:.4g} (sigma, {samples} samples)" if samples else value)
    return table


def judged(report_path):
    with open(report_path) as handle:
        figures = json.load(handle)["checks"]["spec"]["figures"]
    return {name.split(".", 1)[1]: entry["value"] for name, entry in figures.items()}


def cell(found):
    if not found:
        return ""
    if len(found) == 1:
        return found[0] if isinstance(found[0], str) else f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)"


def main(spec_folder, *configurations):
    rows = limits(configurations)
    figures = values(os.path.join(spec_folder, "values.csv"))
    worst = judged(os.path.join(spec_folder, "..", "report.json"))
    header = ["row", "limit", "judged", "margin", "netlist"] + [f"{corner} {mode}" for corner in CORNERS for _, mode in MODES]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for name, row in rows.items():
        cells = [cell(figures.get((name, corner, fast), [])) for corner in CORNERS for fast, _ in MODES]
        if not any(cells):
            sys.exit(f"{os.path.basename(sys.argv[0])}: row {name} has no values in {spec_folder}")
        stretch = " (stretch)" if row.get("stretch") else ""
        figure = f"{worst[name]:.4g}" if name in worst else "no value"
        room = margin(row, worst[name]) if name in worst else ""
        netlist = ", ".join(sorted(NETLISTS.get(name, ())))
        print(f"| {name}{stretch} | {bound(row)} | {figure} | {room} | {netlist} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: results_table.py SPEC_FOLDER TOML...")
    main(*sys.argv[1:])
