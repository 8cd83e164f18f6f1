import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import waveform  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 500e-9
STEP = 5e-9


@pytest.fixture(autouse=True)
def scratch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


def write_steps(name, tau_up, tau_down):
    """A wrdata file of a 0.1 V to 0.3 V pair and back, each level 3 us, first-order output."""
    time = np.arange(STEP, 8e-6, STEP)
    source = np.where((time >= 2e-6) & (time < 5e-6), 0.3, 0.1)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    output = np.empty_like(source)
    output[0] = 0.1
    for index in range(1, len(time)):
        tau = tau_up if source[index] > 0.2 else tau_down
        output[index] = source[index] + (output[index - 1] - source[index]) * np.exp(-STEP / tau)
    path = os.path.abspath(name)
    np.savetxt(path, np.column_stack((time, source, time, output, time, clock)), fmt="%.7e")
    return path


def test_known_settling_times():
    path = write_steps("model_steps_transistors.txt", 0.2e-6, 0.1e-6)
    up, down = bench.measure(path)
    assert up == pytest.approx(0.2e-6 * np.log(100), rel=0.02)
    assert down == pytest.approx(0.1e-6 * np.log(100), rel=0.03)


def test_each_step_against_the_same_step():
    transistors = bench.measure(write_steps("model_steps_transistors.txt", 0.2e-6, 0.1e-6))
    model = bench.measure(write_steps("model_steps_model.txt", 0.22e-6, 0.1e-6))
    errors = bench.step_errors(transistors, model)
    assert errors[0] == pytest.approx(10, abs=1.5)
    assert errors[1] == pytest.approx(0, abs=1.5)


@pytest.mark.parametrize("model_taus", [(0.1e-6, 0.2e-6), (0.2e-6, 0.2e-6)])
def test_unequal_steps_in_both_orders(model_taus):
    # The slower steps settle alike on both sides, so only a step-by-step comparison sees the miss.
    for transistor_taus in ((0.2e-6, 0.1e-6), (0.1e-6, 0.2e-6)):
        transistors = bench.measure(write_steps("model_steps_transistors.txt", *transistor_taus))
        model = bench.measure(write_steps("model_steps_model.txt", *model_taus))
        assert max(transistors) == pytest.approx(max(model), rel=0.02)
        if tuple(model_taus) == tuple(transistor_taus):
            assert max(bench.step_errors(transistors, model)) < 2
        else:
            assert max(bench.step_errors(transistors, model)) > 45


def test_missing_log_fails():
    path = os.path.join(CASES, "model_missing.txt")
    assert not os.path.exists(path)
    with pytest.raises(waveform.MeasureError):
        bench.measure(path)


def test_garbled_log_fails():
    with pytest.raises(waveform.MeasureError):
        bench.measure(os.path.join(CASES, "model_garbled.txt"))


def test_step_that_never_settles_fails():
    path = write_steps("model_steps_model.txt", 0.2e-6, 2e-6)
    with pytest.raises(waveform.MeasureError, match="does not settle"):
        bench.measure(path)


def test_step_count_mismatch_fails():
    with pytest.raises(bench.BenchError):
        bench.step_errors([0.9e-6, 0.5e-6], [0.9e-6])
    with pytest.raises(bench.BenchError):
        bench.step_errors([], [])


def test_mode_follows_the_deck(tmp_path):
    # The decks set slow=0 themselves, so the bench's own value must come after theirs.
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param slow=0\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "run").mkdir()
    path = bench.assemble(str(deck), str(tmp_path / "run"), str(header), "cells.spice", False, fast=0, slow=1)
    lines = open(path).read().splitlines()
    assert lines[0] == "* title"
    assert [line for line in lines if line.startswith(".param slow")][-1] == ".param slow=1"
    assert lines.index(".param slow=1") > lines.index(".endc")
    assert ".param fast=0" in lines and lines[-1] == ".end"


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1k\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(bench.BenchError):
        bench.assemble(str(deck), str(tmp_path / "run"), str(header), "cells.spice", False)


def test_every_mode_has_its_own_figure():
    assert [tag for _, _, _, _, tag, _ in bench.MODES] == ["", "_lp", "_micro"]
    assert [(fast, slow) for _, fast, slow, *_ in bench.MODES] == [(1, 0), (0, 0), (0, 1)]
