import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "log_figure.py"
CASES = ROOT / "tests" / "cases"


def read(log, name, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options, str(log), name],
                          capture_output=True, text=True)


# the calls of flow/run.sh
def violations(log):
    return read(log, "Number of violations", "--last", "--integer")


def slack(log, name):
    return read(log, name)


def test_route_log_gives_the_last_count():
    result = violations(CASES / "flow_route.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "0\n"

    result = violations(CASES / "flow_route_late.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "3\n"


def test_slack_log():
    for name, value in (("setup_slack_ns", "398.8654"), ("hold_slack_ns", "0.2943")):
        result = slack(CASES / "flow_slack.log", name)
        assert result.returncode == 0, result.stderr
        assert result.stdout == f"{value}\n"


def test_negative_slack_is_read():
    # a negative slack is a figure that fails its row, not a log that can't be read
    result = slack(CASES / "flow_slack_negative.log", "hold_slack_ns")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "-0.0125\n"


def test_missing_logs(tmp_path):
    for result in (violations(tmp_path / "5_2_route.log"), slack(tmp_path / "slack_slow.log", "hold_slack_ns")):
        assert result.returncode != 0
        assert "cannot read" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("log, name, integer, message", [
    ("flow_route_garbled.log", "Number of violations", True, "'Number of violations = ' is not a count"),
    ("flow_slack_garbled.log", "hold_slack_ns", False, "'hold_slack_ns = 0.29 ns' is not a number"),
    ("flow_slack.log", "Number of violations", True, "no line 'Number of violations = ...'"),
    ("flow_route.log", "setup_slack_ns", False, "no line 'setup_slack_ns = ...'"),
])
def test_bad_log_fails(log, name, integer, message):
    result = violations(CASES / log) if integer else slack(CASES / log, name)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_slack_printed_twice_fails(tmp_path):
    log = tmp_path / "slack_fast.log"
    log.write_text("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.1\n")
    result = slack(log, "hold_slack_ns")
    assert result.returncode != 0
    assert "2 lines 'hold_slack_ns = ...', not one" in result.stderr
