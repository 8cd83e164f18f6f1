"""Write doc/notes/crossings.md from the values.csv of a `make crossings` run."""

import csv
import os
import subprocess
import sys

LIMITS = {
    "follower_error": ("at most", 20.0),
    "rail_gap": ("at most", 80.0),
    "phase_margin": ("at least", 55.0),
    "startup": ("at most", 20.0),
    "phase_gg_gap": ("at least", 2.0),
    "phase_rpa_gap": ("at least", 1.0),
    "phase_d_margin": ("at least", 1.0),
    "phase_hold": ("at least", 25.0),
}
CORNERS = ["ss_cold_rbcs", "ss_hot_low", "ff_hot_low", "ff_cold_high", "ff_hot_rwcs", "sf_low", "fs_low"]
ABOUT = {
    "ss_cold_rbcs": "ss, 1.08 V, 0 C, passives bcs",
    "ss_hot_low": "ss, 1.08 V, 70 C, passives wcs",
    "ff_hot_low": "ff, 1.08 V, 70 C, passives bcs",
    "ff_cold_high": "ff, 1.32 V, 0 C, passives bcs",
    "ff_hot_rwcs": "ff, 1.32 V, 70 C, passives wcs",
    "sf_low": "sf, 1.08 V, 27 C, passives typical",
    "fs_low": "fs, 1.08 V, 27 C, passives typical",
}


def read_values(run_folder):
    path = os.path.join(run_folder, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"crossings_table.py: {path} is missing, so the crossings run did not finish")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                corner, mode = record["where"].split(" ")
                values[(record["row"], corner, mode)] = float(record["value"])
            except (KeyError, ValueError) as error:
                sys.exit(f"crossings_table.py: unreadable line in {path}: {record} ({error})")
    return values


def meets(row, value):
    sense, limit = LIMITS[row]
    return value <= limit if sense == "at most" else value >= limit


def main(run_folder, output):
    values = read_values(run_folder)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at each crossing below, with the core extracted and the",
        f"bias and phase driver as schematics, by `make crossings` on commit {commit or 'unknown'}. A figure",
        "that misses its limit is marked with an asterisk. An empty cell is a run that printed no figure.",
        "",
        "| crossing | conditions |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {ABOUT[corner]} |" for corner in CORNERS]
    missing = []
    for mode, name in (("fast=1", "fast mode"), ("fast=0", "low-power mode")):
        lines += ["", f"## {name.capitalize()}", "",
                  "| row | limit | " + " | ".join(CORNERS) + " |",
                  "|---|---|" + "---|" * len(CORNERS)]
        for row, (sense, limit) in LIMITS.items():
            cells = []
            for corner in CORNERS:
                value = values.get((row, corner, mode))
                if value is None:
                    cells.append("")
                    missing.append(f"{row} {corner} {mode}")
                else:
                    cells.append(f"{value:.4g}" + ("" if meets(row, value) else " *"))
            lines.append(f"| {row} | {sense} {limit:g} | " + " | ".join(cells) + " |")
    misses = [key for key, value in values.items() if key[0] in LIMITS and not meets(key[0], value)]
    lines += ["", "## Misses", ""]
    if misses or missing:
        lines += [f"- {row} at {corner} {mode}: {values[(row, corner, mode)]:.4g}" for row, corner, mode in sorted(misses)]
        lines += [f"- {key}: no figure" for key in missing]
    else:
        lines.append("Every row was met at every crossing.")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {output}: {len(misses)} misses, {len(missing)} runs without a figure")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: crossings_table.py RUN_FOLDER OUTPUT")
    main(sys.argv[1], sys.argv[2])
