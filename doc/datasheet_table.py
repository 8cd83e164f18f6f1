"""Tables of the datasheet, from the run folders of one sign-off run of signoff/ormvel.toml."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import limits as rows, records  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = {"1": "fast", "0": "low-power", "micro": "micro-power", "": ""}
# What each bench simulates, beside what signoff writes in values.csv
SOURCES = {
    "ramp": "extracted core", "follow": "extracted core", "swing": "extracted core",
    "offset": "extracted core", "ripple": "extracted core", "loop": "extracted core",
    "settle": "extracted core", "supply": "extracted core", "thd": "extracted core",
    "noise": "extracted core", "startup": "schematic (bias)", "phase_timing": "schematic (phase driver)",
    "model": "model against extracted core", "flow": "ctrl through the flow", "ready": "extracted core",
}
# Rows whose bench runs more than one thing
ROW_SOURCES = {
    "logic_bench": "RTL in Icarus and Verilator, netlist in Icarus",
    "logic_reset": "RTL and netlist in Icarus",
}


class TableError(Exception):
    pass


def values(path):
    table = {}
    for record, corner, mode, _ in records(path):
        table.setdefault((record["row"], mode), {}).setdefault(corner, []).append(float(record["value"]))
    return table


def number(value):
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']}")
    if "max" in row:
        parts.append(f"max {row['max']}")
    return ", ".join(parts) + (" (goal)" if row.get("stretch") else "")


def electrical(spec, configurations, run):
    print("| row | what | mode | min | typ (tt) | max | limit | unit | simulated | run |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    found = values(os.path.join(spec, "values.csv"))
    for name, row in rows(configurations).items():
        bench = row["figure"].split(".")[0]
        if not any(found.get((name, mode)) for mode in MODES):
            raise TableError(f"row {name} has no values in {spec}")
        for mode in MODES:
            corners = found.get((name, mode))
            if not corners:
                continue
            every = [value for corner in CORNERS for value in corners.get(corner, [])]
            typical = corners.get("tt", [])
            typ = number(typical[0]) if len(typical) == 1 else ""
            about = row.get("about", "").replace("|", "/")
            print(f"| {name} | {about} | {MODES[mode]} | {number(min(every))} | {typ} | {number(max(every))} | "
                  f"{limit(row)} | {row['unit']} | {ROW_SOURCES.get(name, SOURCES.get(bench, ''))} | {run} |")


def model(spec, run):
    names = tuple(f"{figure}_{mode}" for mode in ("fast", "low_power", "micro") for figure in (
        "gbw_lo", "gbw_hi", "gain_lo", "gain_hi", "zero_lo", "zero_hi", "natural_lo", "natural_hi",
        "damping_lo", "damping_hi", "slew_up", "slew_down", "att_pos", "att_neg", "hold", "carry", "share",
        "offset", "gap")) + tuple(
        f"step{step}{tag}_{side}" for tag in ("", "_lp", "_micro") for step in (1, 2)
        for side in ("transistors_us", "verilator_us", "icarus_us", "verilator_err_pct", "icarus_err_pct")) + (
        "settle_err_pct", "settle_err_lp_pct", "settle_err_micro_pct")
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|")
    logs = {}
    for corner in CORNERS:
        path = os.path.join(spec, "model", corner, "command.log")
        with open(path, encoding="utf-8", errors="replace") as handle:
            logs[corner] = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE))
    for name in names:
        if any(name not in logs[corner] for corner in CORNERS):
            raise TableError(f"model bench log lacks {name}")
        print(f"| {name} | " + " | ".join(f"{float(logs[corner][name]):.4g}" for corner in CORNERS) + " |")
    print(f"\nModel bench, {run}.")


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] not in ("electrical", "model"):
        sys.exit("usage: datasheet_table.py electrical|model SPEC_FOLDER RUN_NAME TOML...")
    kind, spec, run, *tomls = sys.argv[1:]
    try:
        {"electrical": lambda: electrical(spec, tomls, run), "model": lambda: model(spec, run)}[kind]()
    except (TableError, OSError, ValueError) as error:
        sys.exit(f"datasheet_table.py: {error}")
