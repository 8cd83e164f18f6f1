import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "crossings_table.py")


def run(folder, output):
    return subprocess.run([sys.executable, SCRIPT, str(folder), str(output)], capture_output=True, text=True)


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_a_miss_is_marked_in_both_senses(tmp_path):
    write_values(tmp_path / "run", [
        "rail_gap,ss_hot_low fast=1,85.0,mV,schematic",
        "rail_gap,fs_low fast=1,40.0,mV,schematic",
        "phase_margin,ff_hot_rwcs fast=0,54.0,deg,schematic",
        "phase_margin,sf_low fast=0,60.0,deg,schematic",
    ])
    result = run(tmp_path / "run", tmp_path / "out.md")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| 85 * |" in text and "| 40 |" in text
    assert "| 54 * |" in text and "| 60 |" in text
    assert "- rail_gap at ss_hot_low fast=1: 85" in text
    assert "- phase_margin at ff_hot_rwcs fast=0: 54" in text


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "none", tmp_path / "out.md")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_garbled_line_fails(tmp_path):
    write_values(tmp_path / "run", ["rail_gap,ss_hot_low,not-a-number,mV,schematic"])
    result = run(tmp_path / "run", tmp_path / "out.md")
    assert result.returncode != 0
