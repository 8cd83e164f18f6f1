import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402
import run  # noqa: E402

SUPPLY = 1.2
KNOWN = {"gain": (2000.0, 5000.0), "gbw": (2.0e6, 4.0e6), "zero": (1.5e6, 2.5e6), "natural": (5e6, 7e6),
         "damping": (0.9, 1.2), "att_pos": 0.321, "att_neg": 0.319, "carry": 0.06, "hold": 40e-9,
         "feedthrough": 0.12, "slew_up": 2.5e6, "slew_down": 4.0e6, "offset": -1.5e-3, "gap": 0.004,
         "coupling": 0.03}
PERIOD = 500e-9


def write_pairs(path, x, *columns):
    rows = np.column_stack([value for column in columns for value in (x, column)])
    np.savetxt(path, rows)


def model_output(source, gain, offset):
    """OUT at equilibrium of the model's loop for a source level."""
    att_pos, att_neg = KNOWN["att_pos"], KNOWN["att_neg"]
    return gain * (att_pos * (source - SUPPLY) + att_neg * SUPPLY + offset) / (1 + gain * att_neg)


def handover_run(folder, known=KNOWN, period=PERIOD, step=0.5e-9):
    """The handover deck's file: the gates' difference falls from 25 mV at the ninth rising edge."""
    time = np.arange(1e-9, 10.5 * period, step)
    edges = period / 4 + period * np.arange(11)
    clock = np.where(((time - period / 4) % period) < period / 2, SUPPLY, 0.0) * (time >= period / 4)
    count = np.searchsorted(edges, time)
    driving = count % 2 == 1
    after_fall = (time - period / 4) % period - period / 2
    closed = ~((after_fall > 3e-9) & (after_fall < 3e-9 + known["hold"]))
    a_p = np.where(driving & closed, SUPPLY, 0.0)
    a_q = np.where(~driving & closed, SUPPLY, 0.0)
    change = edges[8]
    difference = np.select([time < change, time < change + period],
                           [0.025, known["carry"] * 0.025], known["carry"] ** 2 * 0.025)
    feedback = np.where(time < change + 35e-9, 0.22, 0.3)
    write_pairs(folder / "handover", time, clock, np.where(driving, SUPPLY, 0.0), a_p, SUPPLY - a_p, a_q,
                SUPPLY - a_q, 0.9 + difference / 2, 0.9 - difference / 2, feedback)


def attenuator_runs(folder, index, frequency, loop, known):
    """Both ac runs' gates, each of which takes a share of the other through the input pair."""
    coupling = known["coupling"]
    plus, minus = (known[name] * (1 - coupling) for name in ("att_pos", "att_neg"))
    closed = known["att_pos"] / known["att_neg"] * loop / (1 + loop)
    # driven from INP, with FB = OUT
    gate_pos = (plus + coupling * minus * closed) / (1 - coupling ** 2)
    gate_neg = minus * closed + coupling * gate_pos
    ratios = (gate_pos, gate_neg / closed, closed)
    write_pairs(folder / f"ratios_{index}", frequency, *[part for ratio in ratios for part in (ratio.real, ratio.imag)])
    # driven from FB, with a little of it reaching INP
    inp = np.full_like(frequency, 1e-3) + 0j
    gate_neg = (minus + coupling * plus * inp) / (1 - coupling ** 2)
    gate_pos = plus * inp + coupling * gate_neg
    gates = (gate_pos, gate_neg, inp)
    write_pairs(folder / f"gates_{index}", frequency, *[part for ratio in gates for part in (ratio.real, ratio.imag)])


def block_runs(folder, known=KNOWN, period=PERIOD, step=0.5e-9):
    frequency = np.logspace(1, 8, 141)
    s = 2j * np.pi * frequency
    lines = []
    for index, level in enumerate((0.1, 0.3)):
        gain, gbw = known["gain"][index], known["gbw"][index]
        zero, natural, damping = (2 * np.pi * known[name][index] for name in ("zero", "natural", "damping"))
        damping /= 2 * np.pi
        amplifier = gain * (1 + s / zero) / ((1 + s * gain / (2 * np.pi * gbw))
                                             * (1 + 2 * damping * s / natural + (s / natural) ** 2))
        # the ac run's capacitive feed-through, which only shows far above the crossover
        corner = (s / (2 * np.pi * 30e6)) ** 2
        loop = (1 - known["carry"]) * known["att_neg"] * amplifier + known["feedthrough"] * corner / (1 + corner)
        write_pairs(folder / f"loop_{index}", frequency, loop.real, loop.imag)
        attenuator_runs(folder, index, frequency, loop, known)
        lines.append(f"{level} {model_output(level, gain, known['offset'])}")
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")
    time = np.linspace(0, 6e-6, 3001)
    rise = 1.0 / known["slew_up"]
    fall = 1.0 / known["slew_down"]
    output = np.interp(time, [0, 1e-7, 1e-7 + rise, 3e-6, 3e-6 + fall, 6e-6], [0.1, 0.1, 1.1, 1.1, 0.1, 0.1])
    write_pairs(folder / "slew", time, np.where((time > 1e-7) & (time < 3e-6), 1.1, 0.1), output)
    (folder / "rails.txt").write_text(f"{known['gap']}\n{SUPPLY - known['gap'] / 2}\n")
    handover_run(folder, known, period, step)


def test_recovers_known_parameters(tmp_path):
    block_runs(tmp_path)
    result = fit.fit(str(tmp_path), SUPPLY)
    assert result["GAIN_LO_FAST"] == pytest.approx(KNOWN["gain"][0], rel=0.01)
    assert result["GAIN_HI_FAST"] == pytest.approx(KNOWN["gain"][1], rel=0.01)
    assert result["GBW_LO_FAST"] == pytest.approx(KNOWN["gbw"][0], rel=0.02)
    assert result["GBW_HI_FAST"] == pytest.approx(KNOWN["gbw"][1], rel=0.02)
    for name in ("zero", "natural", "damping"):
        assert result[f"{name.upper()}_LO_FAST"] == pytest.approx(KNOWN[name][0], rel=0.02)
        assert result[f"{name.upper()}_HI_FAST"] == pytest.approx(KNOWN[name][1], rel=0.02)
    assert result["CARRY_FAST"] == pytest.approx(KNOWN["carry"], rel=1e-3)
    assert result["HOLD_FAST"] == pytest.approx(KNOWN["hold"], abs=1e-9)
    top = np.loadtxt(tmp_path / "loop_1")[-1]
    divider = abs(top[1] + 1j * top[3])
    assert result["SHARE_FAST"] == pytest.approx(divider / (1 + divider), rel=0.01)
    assert result["ATT_POS_FAST"] == pytest.approx(KNOWN["att_pos"], rel=1e-6)
    assert result["ATT_NEG_FAST"] == pytest.approx(KNOWN["att_neg"], rel=1e-6)
    assert result["SLEW_UP_FAST"] == pytest.approx(KNOWN["slew_up"], rel=0.03)
    assert result["SLEW_DOWN_FAST"] == pytest.approx(KNOWN["slew_down"], rel=0.03)
    assert result["OFFSET_FAST"] == pytest.approx(KNOWN["offset"], abs=1e-5)
    assert result["GAP_FAST"] == pytest.approx(KNOWN["gap"], rel=1e-6)
    assert (result["LEVEL_LO_FAST"], result["LEVEL_HI_FAST"]) == (0.1, 0.3)


def test_micro_power_mode(tmp_path):
    # a quarter of the low-power loop and a 20 us period, with its longer hold
    known = dict(KNOWN, gbw=(0.15e6, 0.3e6), zero=(0.1e6, 0.16e6), natural=(0.4e6, 0.5e6), hold=600e-9,
                 slew_up=0.4e6, slew_down=0.5e6, carry=0.04)
    block_runs(tmp_path, known, period=20e-6, step=10e-9)
    result = fit.fit(str(tmp_path), SUPPLY, "MICRO")
    assert result["GBW_LO_MICRO"] == pytest.approx(0.15e6, rel=0.02)
    assert result["GBW_HI_MICRO"] == pytest.approx(0.3e6, rel=0.02)
    assert result["NATURAL_HI_MICRO"] == pytest.approx(0.5e6, rel=0.02)
    assert result["CARRY_MICRO"] == pytest.approx(0.04, rel=1e-3)
    assert result["HOLD_MICRO"] == pytest.approx(600e-9, abs=20e-9)
    assert result["SLEW_UP_MICRO"] == pytest.approx(0.4e6, rel=0.03)


@pytest.mark.parametrize("mode", ["FAST", "LOW_POWER", "MICRO"])
def test_names_are_the_model_parameters(tmp_path, mode):
    block_runs(tmp_path)
    names = {name for name in run.parameter_names() if name.endswith("_" + mode)}
    assert set(fit.fit(str(tmp_path), SUPPLY, mode)) == names


def test_share_without_the_switch_pole():
    # The a switch's resistance lags the divider at the top of the ac run without changing it.
    frequency = np.logspace(1, 8, 141)
    divider = 0.115
    for lag in (0.0, 0.23, 0.45):
        loop = np.full(frequency.shape, divider / (1 + 1j * lag))
        assert fit.share_of_output(frequency, loop) == pytest.approx(divider / (1 + divider), rel=1e-9)
    for bad in (divider / (1 + 0.7j), divider * (1 + 0.3j), -divider + 0j, 1.5 + 0j):
        with pytest.raises(fit.FitError):
            fit.share_of_output(frequency, np.full(frequency.shape, bad))


def test_attenuators_free_of_the_gates_coupling(tmp_path):
    # At 1 MHz OUT hardly follows INP, so G- / OUT alone reads far from the attenuator.
    block_runs(tmp_path, dict(KNOWN, gbw=(0.15e6, 0.3e6)))
    table = np.loadtxt(tmp_path / "ratios_0")
    at = np.argmin(np.abs(table[:, 0] - 1e6))
    assert abs(abs(table[at, 5] + 1j * table[at, 7]) - KNOWN["att_neg"]) > 0.01
    result = fit.fit(str(tmp_path), SUPPLY)
    assert result["ATT_POS_FAST"] == pytest.approx(KNOWN["att_pos"], rel=1e-6)
    assert result["ATT_NEG_FAST"] == pytest.approx(KNOWN["att_neg"], rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.004, 0.002), (0.002, 0.004)])
def test_gap_is_the_larger_side(tmp_path, low, high):
    block_runs(tmp_path)
    (tmp_path / "rails.txt").write_text(f"{low}\n{SUPPLY - high}\n")
    assert fit.fit(str(tmp_path), SUPPLY)["GAP_FAST"] == pytest.approx(0.004, rel=1e-6)


def test_offset_sign(tmp_path):
    known = dict(KNOWN, offset=+2e-3)
    block_runs(tmp_path, known)
    assert fit.fit(str(tmp_path), SUPPLY)["OFFSET_FAST"] == pytest.approx(2e-3, abs=1e-5)


def test_slow_loop_halves_gbw(tmp_path):
    known = dict(KNOWN, gbw=(1.0e6, 2.0e6))
    block_runs(tmp_path, known)
    result = fit.fit(str(tmp_path), SUPPLY)
    assert result["GBW_LO_FAST"] == pytest.approx(1.0e6, rel=0.02)
    assert result["GBW_HI_FAST"] == pytest.approx(2.0e6, rel=0.02)


def test_crossover_interpolates():
    frequency = np.logspace(3, 8, 51)
    loop = 1e6 / (1j * frequency)
    assert fit.crossover(frequency, loop) == pytest.approx(1e6, rel=1e-3)


@pytest.mark.parametrize("name", ["levels.txt", "loop_1", "ratios_0", "gates_1", "slew", "rails.txt", "handover"])
def test_missing_output_fails(tmp_path, name):
    block_runs(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(fit.FitError):
        fit.fit(str(tmp_path), SUPPLY)


def test_garbled_output_fails(tmp_path):
    block_runs(tmp_path)
    (tmp_path / "loop_0").write_text("1e3 nan\n" * 40)
    with pytest.raises(fit.FitError):
        fit.fit(str(tmp_path), SUPPLY)
    block_runs(tmp_path)
    (tmp_path / "rails.txt").write_text("0.004\n")
    with pytest.raises(fit.FitError):
        fit.fit(str(tmp_path), SUPPLY)


def test_loop_that_never_crosses_fails(tmp_path):
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(fit.FitError):
        fit.crossover(frequency, np.full(frequency.shape, 10.0 + 0j))
    assert math.isfinite(fit.attenuation(frequency, np.full(frequency.shape, 0.3 + 0j)))
