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
    # As signoff writes them: the bench's own row at every corner of the run, the micro-power row at
    # its one corner only.
    (tmp_path / "commit").write_text("abc1234\n")
    write_run(tmp_path, "follow", ["follower_error,tt fast=0.0 slow=1.0,5.0,mV,extracted\n",
                                   "follower_error,ss_cold fast=0.0 slow=1.0,25.0,mV,extracted\n",
                                   "follower_error_micro,ff_hot fast=0.0 slow=1.0,6.0,mV,extracted\n"])
    write_run(tmp_path, "swing", ["rail_gap_micro,ff_hot fast=0.0 slow=1.0,15.0,mV,extracted\n"])
    write_run(tmp_path, "settle", ["settle_lp,ss_cold fast=0.0 slow=1.0,26.8,us,extracted\n",
                                   "settle_micro,ss_cold fast=0.0 slow=1.0,26.8,us,extracted\n"])
    output = tmp_path / "table.md"
    micro_table.main(str(tmp_path), str(output))
    text = output.read_text()
    assert "on commit abc1234," in text
    assert "| follower_error_micro | follower error, mV | at most 20 | 5 | 25 * | no figure * |" in text
    assert "| settle_micro | settling to 2 mV, us | at most 80 | no figure * | 26.8 | no figure * |" in text
    assert "Figures missed or not measured: 7." in text


def test_missing_commit_fails(tmp_path):
    write_run(tmp_path, "follow", ["follower_error,tt fast=0.0 slow=1.0,5.0,mV,extracted\n"])
    write_run(tmp_path, "swing", ["rail_gap,tt fast=0.0 slow=1.0,5.0,mV,extracted\n"])
    write_run(tmp_path, "settle", ["settle_lp,tt fast=0.0 slow=1.0,5.0,us,extracted\n"])
    with pytest.raises(SystemExit):
        micro_table.main(str(tmp_path), str(tmp_path / "table.md"))


def test_missing_run_fails(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    write_run(tmp_path, "follow", [])
    with pytest.raises(SystemExit):
        micro_table.main(str(tmp_path), str(tmp_path / "table.md"))
