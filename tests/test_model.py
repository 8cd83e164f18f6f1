import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import run  # noqa: E402
import waveform  # noqa: E402

# FASTS rises at the fourth rising CLK edge (1.625 us in fast mode), so fast-mode levels are judged
# from 2 us on. MICRO rises at the same edge, 65 us in micro-power mode.
VDD = 1.2
FAST_PERIOD = 500e-9
LOW_POWER_PERIOD = 5e-6
MICRO_PERIOD = 20e-6
MODES = ("FAST", "LOW_POWER", "MICRO")

# The zero and pole pair far out and nothing carried or shared at a path change: one pole is left.
ONE_POLE = {}
for mode in MODES:
    ONE_POLE.update({f"CARRY_{mode}": 0.0, f"SHARE_{mode}": 0.0})
    for level in ("LO", "HI"):
        ONE_POLE.update({f"ZERO_{level}_{mode}": 1e15, f"NATURAL_{level}_{mode}": 1e15})

# Large gain, no slew limit and no hold besides
IDEAL = dict(ONE_POLE)
for mode in MODES:
    IDEAL.update({f"GAIN_LO_{mode}": 1e6, f"GAIN_HI_{mode}": 1e6, f"SLEW_UP_{mode}": 1e12,
                  f"SLEW_DOWN_{mode}": 1e12, f"HOLD_{mode}": 0.0})


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def simulate(simulator, folder, parameters, pwl, stop, fast=1, slow=0):
    period = FAST_PERIOD if fast else (MICRO_PERIOD if slow else LOW_POWER_PERIOD)
    return run.run_model(simulator, parameters, pwl, period, fast, VDD, stop, folder, slow=slow)


def step(at, before, after):
    return [(at, before), (at + 1e-9, after)]


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.mean(signal[inside]))


def time_constant(time, out, start, stop, final):
    inside = (time >= start) & (time <= stop)
    slope = np.polyfit(time[inside], np.log(np.abs(final - out[inside])), 1)[0]
    return -1.0 / slope


def loop_time_constant(gbw, attenuation, gain):
    return 1.0 / (2 * math.pi * gbw * (attenuation + 1.0 / gain))


def settled_level(source, gain, positive, negative):
    """DC output; gain is a number or a function of the output level."""
    level = source
    for _ in range(50):
        value = gain(level) if callable(gain) else gain
        level = value * (positive * source + (negative - positive) * VDD) / (1 + value * negative)
    return level


# SMALL STEP

@pytest.mark.parametrize("simulator", run.SIMULATORS)
@pytest.mark.parametrize("fast, slow", [(1, 0), (0, 0), (0, 1), (1, 1)])
def test_small_step_time_constant(simulator, folder, fast, slow):
    # 20 ns in fast mode, the shortest loop time constant that the 1 ns step must handle. Each
    # mode's bandwidth is at least five times off the others', so a swapped mode shows. FAST wins
    # over SLOW.
    parameters = {**IDEAL, "GBW_LO_FAST": 32e6, "GBW_HI_FAST": 32e6,
                  "GBW_LO_LOW_POWER": 1.5e6, "GBW_HI_LOW_POWER": 1.5e6,
                  "GBW_LO_MICRO": 0.3e6, "GBW_HI_MICRO": 0.3e6}
    for mode in MODES:
        parameters.update({f"ATT_POS_{mode}": 0.25, f"ATT_NEG_{mode}": 0.25})
    gbw = 32e6 if fast else (0.3e6 if slow else 1.5e6)
    expected = 1.0 / (2 * math.pi * 0.25 * gbw)
    edge = 3e-6 if fast else (80e-6 if slow else 2e-6)
    stop = edge + 12 * expected
    time, _, out, _ = simulate(simulator, folder, parameters, [(0.0, 0.6)] + step(edge, 0.6, 0.61), stop,
                               fast, slow)

    final = mean_over(time, out, stop - expected, stop)
    assert final == pytest.approx(0.61, abs=1e-4)
    measured = time_constant(time, out, edge + expected, edge + 6 * expected, final)
    assert measured == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_gain_and_bandwidth_follow_the_output_level(simulator, folder):
    parameters = {**IDEAL, "GBW_LO_FAST": 12e6, "GBW_HI_FAST": 6e6, "GAIN_LO_FAST": 200.0,
                  "GAIN_HI_FAST": 2000.0, "LEVEL_LO_FAST": 0.2, "LEVEL_HI_FAST": 0.6}
    levels = [(0.15, 12e6, 200.0), (0.4, 9e6, 1100.0), (0.8, 6e6, 2000.0)]

    def gain_at(level):
        return float(np.interp(level, [0.2, 0.6], [200.0, 2000.0]))

    pwl = [(0.0, 0.15)]
    edges = []
    for index, (level, _, _) in enumerate(levels):
        edge = 3.5e-6 + index * 2.25e-6
        edges.append(edge)
        pwl += step(edge - 1.5e-6, pwl[-1][1], level) + step(edge, level, level + 0.005)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, edges[-1] + 0.75e-6)

    for edge, (level, gbw, gain) in zip(edges, levels):
        before = settled_level(level, gain_at, 1 / 3, 1 / 3)
        after = settled_level(level + 0.005, gain_at, 1 / 3, 1 / 3)
        assert mean_over(time, out, edge - 50e-9, edge - 1e-9) == pytest.approx(before, abs=20e-6)
        final = mean_over(time, out, edge + 700e-9, edge + 749e-9)
        assert final == pytest.approx(after, abs=20e-6)
        expected = loop_time_constant(gbw, 1 / 3, gain)
        measured = time_constant(time, out, edge + expected, edge + 5 * expected, final)
        assert measured == pytest.approx(expected, rel=0.03)


# SLEW

@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_large_step_slews_at_the_limits(simulator, folder):
    # The linear rate stays ten times above both limits over the windows, since the rate only bends
    # over towards them. The hold is left in.
    parameters = {**ONE_POLE, "GBW_LO_FAST": 60e6, "GBW_HI_FAST": 60e6, "GAIN_LO_FAST": 1e4,
                  "GAIN_HI_FAST": 1e4, "SLEW_UP_FAST": 1e6, "SLEW_DOWN_FAST": 2.5e6}
    pwl = [(0.0, 0.2)] + step(2.5e-6, 0.2, 1.0) + step(4e-6, 1.0, 0.2)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, 5e-6)

    rising = (time > 2.5e-6) & (time < 4e-6) & (out > 0.3) & (out < 0.8)
    falling = (time > 4e-6) & (out > 0.4) & (out < 0.9)
    assert np.polyfit(time[rising], out[rising], 1)[0] == pytest.approx(1e6, rel=0.02)
    assert np.polyfit(time[falling], out[falling], 1)[0] == pytest.approx(-2.5e6, rel=0.02)


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_rate_saturates_smoothly(simulator, folder):
    # Near the end of the linear range the rate is linear / sqrt(1 + (linear / SLEW)^2), not a clip.
    slew = 0.6e6
    parameters = {**IDEAL, "GBW_LO_FAST": 3e6, "GBW_HI_FAST": 3e6, "SLEW_UP_FAST": slew}
    edge = rising_edge(6) + 100e-9
    time, vsrc, out, _ = simulate(simulator, folder, parameters, [(0.0, 0.5)] + step(edge, 0.5, 0.6), edge + 300e-9)

    rate = np.gradient(out, time)
    for at in (edge + 10e-9, edge + 40e-9, edge + 120e-9):
        index = np.searchsorted(time, at)
        linear = 2 * math.pi * 3e6 * (vsrc[index] - out[index]) / 3
        assert rate[index] == pytest.approx(linear / math.sqrt(1 + (linear / slew) ** 2), rel=0.02)


# OFFSET

@pytest.mark.parametrize("simulator", run.SIMULATORS)
@pytest.mark.parametrize("fast, slow", [(1, 0), (0, 0), (0, 1)])
def test_offset_shifts_the_output(simulator, folder, fast, slow):
    parameters = {**ONE_POLE, "OFFSET_FAST": 4e-3, "OFFSET_LOW_POWER": -2e-3, "OFFSET_MICRO": 3e-3,
                  "GAIN_LO_FAST": 500.0, "GAIN_HI_FAST": 500.0, "GAIN_LO_LOW_POWER": 800.0,
                  "GAIN_HI_LOW_POWER": 800.0, "GAIN_LO_MICRO": 300.0, "GAIN_HI_MICRO": 300.0}
    offset, gain = (4e-3, 500.0) if fast else ((3e-3, 300.0) if slow else (-2e-3, 800.0))
    stop = 90e-6 if slow else 4e-6
    time, vsrc, out, _ = simulate(simulator, folder, parameters, [(0.0, 0.6)], stop, fast, slow)

    # OFFSET / ATT less the finite-gain error
    expected = (gain * offset - 0.6) / (1 + gain / 3)
    assert mean_over(time, out - vsrc, stop - 0.5e-6, stop) == pytest.approx(expected, abs=20e-6)


# RAIL GAP

@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_output_clamps_at_the_gap(simulator, folder):
    parameters = {**ONE_POLE, "GAP_FAST": 0.04, "GAP_LOW_POWER": 0.1, "GAIN_LO_FAST": 1e5, "GAIN_HI_FAST": 1e5}
    pwl = [(0.0, 0.0)] + step(2.5e-6, 0.0, VDD)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, 4e-6)

    assert mean_over(time, out, 2e-6, 2.5e-6) == pytest.approx(0.04, abs=1e-6)
    assert out[time < 2.5e-6].min() >= 0.04 - 1e-9
    assert mean_over(time, out, 3.5e-6, 4e-6) == pytest.approx(VDD - 0.04, abs=1e-6)
    assert out.max() <= VDD - 0.04 + 1e-9


# ATTENUATION

@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_attenuator_ratio_sets_the_gain(simulator, folder):
    parameters = {**IDEAL, "ATT_POS_FAST": 0.3, "ATT_NEG_FAST": 0.4}
    pwl = [(0.0, 0.4)] + step(4e-6, 0.4, 0.8)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, 5.5e-6)

    low = mean_over(time, out, 3.7e-6, 4e-6)
    high = mean_over(time, out, 5.2e-6, 5.5e-6)
    assert (high - low) / 0.4 == pytest.approx(0.75, rel=2e-3)
    assert low == pytest.approx(settled_level(0.4, 1e6, 0.3, 0.4), abs=20e-6)
    assert high == pytest.approx(settled_level(0.8, 1e6, 0.3, 0.4), abs=20e-6)


# HOLD

@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_step_within_the_hold_waits_for_its_end(simulator, folder):
    parameters = {**IDEAL, "HOLD_FAST": 200e-9, "GBW_LO_FAST": 12e6, "GBW_HI_FAST": 12e6}
    falling = 0.75 * FAST_PERIOD + 0.5e-9 + 6 * FAST_PERIOD
    released = falling + 200e-9
    pwl = [(0.0, 0.4)] + step(falling + 20e-9, 0.4, 0.6)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, falling + 0.9e-6)

    held = (time > falling + 20e-9) & (time < released)
    assert np.abs(out[held] - 0.4).max() < 0.2e-3
    assert out[(time > released) & (time < released + 20e-9)].max() > 0.45
    assert mean_over(time, out, released + 600e-9, released + 700e-9) == pytest.approx(0.6, abs=0.1e-3)


# PATH CHANGE

def rising_edge(index):
    return FAST_PERIOD / 4 + 0.5e-9 + index * FAST_PERIOD


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_path_change_carries_part_of_the_gates(simulator, folder):
    # A slow loop leaves OUT nearly still, so its rate shows the gates' difference: the path that
    # drives at the step follows 1 - CARRY of it, the next one 1 - CARRY^2.
    carry = 0.2
    parameters = {**IDEAL, "GBW_LO_FAST": 2e3, "GBW_HI_FAST": 2e3, "CARRY_FAST": carry}
    pwl = [(0.0, 0.6)] + step(rising_edge(6) + 100e-9, 0.6, 0.7)
    time, _, out, _ = simulate(simulator, folder, parameters, pwl, rising_edge(8))

    def rate(start):
        inside = (time > start + 150e-9) & (time < start + 450e-9)
        return np.polyfit(time[inside], out[inside], 1)[0]

    assert rate(rising_edge(6)) / rate(rising_edge(7)) == pytest.approx((1 - carry) / (1 - carry ** 2), rel=5e-3)


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_path_change_shares_charge_with_out(simulator, folder):
    # An offset holds OUT about 30 mV above the pin, so each path change pulls it down by SHARE of
    # what is left.
    share = 0.2
    parameters = {**IDEAL, "GBW_LO_FAST": 1e6, "GBW_HI_FAST": 1e6, "SHARE_FAST": share, "OFFSET_FAST": 0.01}
    time, vsrc, out, _ = simulate(simulator, folder, parameters, [(0.0, 0.6)], rising_edge(9))
    for index in (6, 7, 8):
        before = np.interp(rising_edge(index) - 2e-9, time, out)
        after = np.interp(rising_edge(index) + 2e-9, time, out)
        gap = before - 0.6
        assert 0.02 < gap < 0.03
        assert after - before == pytest.approx(-share * gap, rel=0.05)


# HARNESS

@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_rows_clock_and_source(simulator, folder):
    pwl = [(0.0, 0.3), (1e-6, 0.3), (1.5e-6, 0.9)]
    time, vsrc, out, clk = simulate(simulator, folder, {}, pwl, 3e-6)

    assert len(time) == 3000
    assert time[0] == pytest.approx(1e-9) and time[-1] == pytest.approx(3e-6)
    assert np.allclose(np.diff(time), 1e-9)
    assert set(np.unique(clk)) == {0.0, VDD}
    edges = waveform.rising_edges(time, clk, VDD / 2)
    assert np.allclose(edges, FAST_PERIOD / 4 + 0.5e-9 + FAST_PERIOD * np.arange(len(edges)), atol=1e-12)
    assert np.allclose(vsrc, np.interp(time, *zip(*pwl)))
    assert np.all((out > 0) & (out < VDD))


# ERRORS

def test_unknown_parameter_is_refused(folder):
    with pytest.raises(ValueError, match="GBW_FAST"):
        run.run_model("icarus", {"GBW_FAST": 1e6}, [(0.0, 0.6)], FAST_PERIOD, 1, VDD, 1e-6, folder)


def test_bad_mode_pin_is_refused(folder):
    with pytest.raises(ValueError, match="slow"):
        run.run_model("icarus", {}, [(0.0, 0.6)], MICRO_PERIOD, 0, VDD, 1e-6, folder, slow=2)


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_missing_tool_is_reported(simulator, folder, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run.ModelError, match="not found on PATH"):
        simulate(simulator, folder, {}, [(0.0, 0.6)], 1e-6)


@pytest.mark.parametrize("simulator", run.SIMULATORS)
def test_failed_run_is_reported(simulator, folder):
    with pytest.raises(run.ModelError, match="run failed"):
        simulate(simulator, folder, {"GAIN_LO_FAST": -1.0}, [(0.0, 0.6)], 1e-6)
