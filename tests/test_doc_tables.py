import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402

LIMITS = """
[[spec]]
name = "follower_error"
figure = "follow.err_mv"
max = 20
unit = "mV"
about = "DC follower error"

[[spec]]
name = "rail_gap"
figure = "swing.gap_mv"
max = 80
unit = "mV"
about = "Output distance from either rail"
"""
HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, rows):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(rows))
    figures = {"spec.follower_error": {"value": 1.5}, "spec.rail_gap": {"value": 12.0}}
    (tmp_path / "run" / "report.json").write_text(json.dumps({"checks": {"spec": {"figures": figures}}}))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return spec, limits


ROWS = ["follower_error,tt fast=1,1.5,mV,schematic\n",
        "rail_gap,ss_cold fast=0,12.0,mV,schematic\n"]


def test_results_table_lists_every_row(tmp_path, capsys):
    spec, limits = run_folder(tmp_path, ROWS)
    results_table.main(str(spec), str(limits))
    text = capsys.readouterr().out
    assert "| follower_error | at most 20 mV | 1.5 |" in text
    assert "| rail_gap | at most 80 mV | 12 |" in text


@pytest.mark.parametrize("kept", [ROWS[:1], ROWS[1:]])
def test_row_without_values_fails(tmp_path, kept):
    spec, limits = run_folder(tmp_path, kept)
    with pytest.raises(SystemExit):
        results_table.main(str(spec), str(limits))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.electrical(str(spec), [str(limits)], "test run")


@pytest.mark.parametrize("where, mode", [("tt fast=1", "1"), ("ff_hot fast=0", "0"), ("ff_hot fast=0 slow=1", "micro"),
                                         ("ss_cold slow=1", ""), ("tt", "")])
def test_mode_of_each_run(tmp_path, where, mode):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"rail_gap,{where},12.0,mV,schematic\n")
    [(_, corner, found, _)] = list(results_table.records(str(path)))
    assert (corner, found) == (where.split(" ")[0], mode)
