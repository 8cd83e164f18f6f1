import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import micro_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, bench, lines):
    spec = folder / bench / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(lines))


def test_misses_and_gaps_are_marked(tmp_path):
    write_run(tmp_path, "follow", ["follower_error_micro,tt fast=0.0 slow=1.0,5.0,mV,extracted\n",
                                   "follower_error_micro,ss_cold fast=0.0 slow=1.0,25.0,mV,extracted\n"])
    write_run(tmp_path, "swing", ["rail_gap_micro,ff_hot fast=0.0 slow=1.0,15.0,mV,extracted\n"])
    write_run(tmp_path, "settle", ["settle_micro,ss_cold fast=0.0 slow=1.0,26.8,us,extracted\n"])
    output = tmp_path / "table.md"
    micro_table.main(str(tmp_path), str(output))
    text = output.read_text()
    assert "| follower_error_micro | follower error, mV | at most 20 | 5 | 25 * | no figure * |" in text
    assert "Figures missed or not measured: 6." in text


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "follow", [])
    with pytest.raises(SystemExit):
        micro_table.main(str(tmp_path), str(tmp_path / "table.md"))
