import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "log_figure.py"
CASES = ROOT / "tests" / "cases"


# the same call as the figure function of benches/logic.sh
def count(log, name):
    return subprocess.run([sys.executable, str(SCRIPT), "--integer", str(log), name],
                          capture_output=True, text=True)


def test_known_log():
    for name, value in (("failures", "2"), ("unknown_outputs", "0")):
        result = count(CASES / "logic_known.log", name)
        assert result.returncode == 0, result.stderr
        assert result.stdout == f"{value}\n"


def test_failure_messages_are_not_counts():
    # "FAIL at ..." lines name READY and D but never "failures ="
    result = count(CASES / "logic_known.log", "READY")
    assert result.returncode != 0
    assert "no line 'READY = ...'" in result.stderr


def test_missing_log(tmp_path):
    result = count(tmp_path / "icarus_rtl.log", "failures")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("log, name, message", [
    ("logic_garbled.log", "failures", "'failures = x' is not a count"),
    ("logic_twice.log", "failures", "2 lines 'failures = ...', not one"),
    ("logic_stopped.log", "failures", "no line 'failures = ...'"),
])
def test_bad_log_fails(log, name, message):
    result = count(CASES / log, name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_negative_count_fails(tmp_path):
    log = tmp_path / "verilator.log"
    log.write_text("failures = -1\n")
    result = count(log, "failures")
    assert result.returncode != 0
    assert "is not a count" in result.stderr
