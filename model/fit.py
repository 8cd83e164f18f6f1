"""Fit of the real-number model's parameters from the block simulations of one corner."""

import argparse
import json
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import waveform  # noqa: E402


FIT_LIMIT = 5e6       # Hz, above it the loop gain carries the feed-through of the ac run
FIT_SPAN = 4          # times the crossover
# An overdamped pair beyond 2 splits into a pole far below the crossover, which with a zero beside
# it fits a bend in the low-power loop gain at ss_cold but settles far too slowly.
DAMPING_LIMIT = 2.0


class FitError(Exception):
    pass


# READING

def read_table(path, columns):
    """A wrdata file of `columns` (time or frequency, value) pairs, checked like the benches' files."""
    try:
        time, vectors = waveform.load(path, [str(index) for index in range(columns)])
    except waveform.MeasureError as error:
        raise FitError(str(error)) from error
    return time, [vectors[str(index)] for index in range(columns)]


def read_complex(folder, name, count):
    """Frequency and `count` complex columns of an ac file written as real and imaginary pairs."""
    frequency, columns = read_table(os.path.join(folder, name), 2 * count)
    return frequency, [columns[2 * index] + 1j * columns[2 * index + 1] for index in range(count)]


def read_ac(folder, index):
    """Frequency, the complex loop gain and both attenuators' ratios of one level's ac runs."""
    frequency, (loop,) = read_complex(folder, f"loop_{index}", 1)
    again, injected = read_complex(folder, f"gates_{index}", 3)
    also, driven = read_complex(folder, f"ratios_{index}", 3)
    if not (np.array_equal(frequency, again) and np.array_equal(frequency, also)) or np.any(frequency <= 0):
        raise FitError(f"the ac runs of level {index} are not on the same positive frequencies")
    positive, negative = attenuator_ratios(driven, injected)
    return frequency, loop, positive, negative


def read_numbers(path, count):
    """The numbers of a small text file that the block deck echoes, `count` a line."""
    try:
        with open(path, encoding="utf-8") as file:
            rows = [[float(word) for word in line.split()] for line in file if line.strip()]
    except (OSError, ValueError) as error:
        raise FitError(f"can't read {path}: {error}") from error
    if not rows or any(len(row) != count or not all(map(math.isfinite, row)) for row in rows):
        raise FitError(f"{path}: expected lines of {count} finite numbers")
    return rows


# LOOP

def attenuator_ratios(driven, injected):
    """G+ / INP and G- / FB with both gates moving together, as they do while the loop follows.

    Each gate takes r of its own attenuator's input and k of the other gate through the input pair,
    G+ = r+ INP + k+ G- and G- = r- FB + k- G+. The run driven from INP (where FB is OUT) and the
    loop gain run give two equations for each gate, and with G+ = G- each ratio is r / (1 - k).
    G- / OUT alone is wrong above the crossover, where OUT no longer follows INP and the share of G+
    is divided by a small OUT.
    """
    positive, negative, closed = driven
    pos_fb, neg_fb, inp_fb = injected
    neg_inp = negative * closed
    det = neg_fb - neg_inp * inp_fb
    if np.any(np.abs(det) < 1e-9):
        raise FitError("the ac runs do not separate the plus attenuator from the gates' coupling")
    own = (positive * neg_fb - neg_inp * pos_fb) / det
    coupled = (pos_fb - inp_fb * positive) / det
    plus = own / (1 - coupled)
    det = closed * pos_fb - positive
    if np.any(np.abs(det) < 1e-9):
        raise FitError("the ac runs do not separate the minus attenuator from the gates' coupling")
    own = (neg_inp * pos_fb - positive * neg_fb) / det
    coupled = closed * (neg_fb - negative) / det
    minus = own / (1 - coupled)
    return plus, minus


def attenuation(frequency, ratio, at=1e6):
    """Magnitude of an attenuator's G / A at `at`, where its capacitors set the ratio."""
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"the ac run does not reach {at:g} Hz")
    value = float(np.interp(math.log(at), np.log(frequency), np.abs(ratio)))
    if not 0.05 < value < 0.95:
        raise FitError(f"attenuation {value:.4f} is not a capacitive divider's")
    return value


def crossover(frequency, loop):
    """First frequency at which the loop gain falls through 1, by log interpolation."""
    magnitude = np.log(np.abs(loop))
    below = np.nonzero(magnitude[:-1] > 0)[0]
    falls = below[magnitude[below + 1] <= 0]
    if len(falls) == 0:
        raise FitError("the loop gain never falls through 1")
    index = falls[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def loop_shape(frequency, loop):
    """Least-squares fit of the loop gain up to a few times its crossover.

    The form is L0 (1 + s/zero) / ((1 + s/pole) (1 + 2 damping s/natural + (s/natural)^2)): the
    dominant pole, the zero of Rc and Cc, and the pair of poles above the crossover. The fit is made
    on the logarithm, so magnitude and phase weigh alike. Returns L0 and the four frequencies in Hz
    with the damping.
    """
    low = abs(loop[0])
    if low < 10:
        raise FitError(f"the loop gain at {frequency[0]:g} Hz is only {low:.3g}")
    limit = min(FIT_LIMIT, FIT_SPAN * crossover(frequency, loop))
    inside = frequency <= limit
    if np.count_nonzero(inside) < 20:
        raise FitError(f"only {np.count_nonzero(inside)} ac points below {limit:.3g} Hz")
    s = 2j * np.pi * frequency[inside]

    def shape(values):
        gain, pole, zero, natural = np.exp(values[:4])
        damping = values[4]
        return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole))
                                                      * (1 + 2 * damping * s / (2 * np.pi * natural)
                                                         + (s / (2 * np.pi * natural)) ** 2))

    def residual(values):
        error = np.log(shape(values) / loop[inside])
        return np.concatenate((error.real, error.imag))

    best = None
    for zero in (0.25, 0.5, 1.0):
        for natural in (1.0, 2.5, 5.0):
            for damping in (0.5, 1.0):
                start = [math.log(low), math.log(frequency[0]), math.log(zero * limit),
                         math.log(natural * limit), damping]
                result = least_squares(residual, start, bounds=([-np.inf] * 4 + [0.05], [np.inf] * 4 + [DAMPING_LIMIT]))
                if best is None or result.cost < best.cost:
                    best = result
    spread = math.sqrt(2 * best.cost / (2 * np.count_nonzero(inside)))
    if spread > 0.05:
        raise FitError(f"the loop gain departs from its fit by {spread:.3f} (log) on average")
    gain, pole, zero, natural = np.exp(best.x[:4])
    return float(gain), float(pole), float(zero), float(natural), float(best.x[4])


def share_of_output(frequency, loop):
    """Share of A - OUT that OUT takes when an attenuator path connects to it.

    At the top of the ac run the loop gain is the capacitive divider of the minus attenuator's input
    against OUT's load, with no amplifier left in it. The a switch in series with C_A adds a pole,
    L = (C_A / C_OUT) / (1 + j w R C_A), so the divider is taken as 1 / Re(1 / L), which does not
    depend on the switch's resistance.
    """
    top = loop[-1]
    # A lag is the switch's pole, which the reading removes. A lead is what is left of the amplifier,
    # which it does not, so the lead keeps the old bound. At ss_cold the lag reached 13 degrees.
    if frequency[-1] < 50e6 or not -0.5 * top.real <= top.imag <= 0.2 * top.real:
        raise FitError(f"the loop gain at {frequency[-1]:g} Hz, {top:.3g}, is not a capacitive divider's")
    divider = 1 / (1 / top).real
    if not 0 < divider < 1:
        raise FitError(f"the loop gain at {frequency[-1]:g} Hz, {top:.3g}, is not a capacitive divider's")
    return float(divider / (1 + divider))


# SLEW

def slew_rates(time, output, smooth=20e-9):
    """Largest rising and falling rate of the output, each averaged over `smooth` seconds."""
    grid = np.arange(time[0], time[-1], smooth / 4)
    values = np.interp(grid, time, output)
    span = 4
    rate = (values[span:] - values[:-span]) / (grid[span:] - grid[:-span])
    up, down = float(rate.max()), float(-rate.min())
    if up <= 0 or down <= 0:
        raise FitError("the output does not both rise and fall in the slew run")
    return up, down


# OFFSET

def input_offset(source, output, supply, gain, att_pos, att_neg):
    """Offset at the amplifier's input that gives `output` for `source` in the model's loop.

    The model's amplifier sees att_pos (source - supply) - att_neg (output - supply) + offset and
    gives gain times that.
    """
    return output / gain - att_pos * (source - supply) + att_neg * (output - supply)


# PATH CHANGE

def handover(folder, supply):
    """CARRY and HOLD from the handover run (see model/handover.sp).

    CARRY follows from the difference at the gates late in three periods: the last one before FB
    steps, with the old difference vh, the first after it (d1) and the next (d2). Each path takes
    over 1 - CARRY of its own X and CARRY of the gates, so d1 = (1 - c) d + c vh and d2 = (1 - c) d
    + c d1, which give c = (d1 - d2) / (vh - d1). HOLD is the time for which the driving path's a
    is open after a falling CLK edge, on every edge from the period before the step on.
    """
    names = ["CLK", "D", "AP", "APB", "AQ", "AQB", "GPOS", "GNEG", "FB"]
    time, vectors = read_table(os.path.join(folder, "handover"), len(names))
    wave = dict(zip(names, vectors))
    half = 0.5 * supply
    try:
        edges = waveform.rising_edges(time, wave["CLK"], half)
        period = waveform.clock_period(edges)
    except waveform.MeasureError as error:
        raise FitError(f"handover run: {error}") from error
    rise = wave["FB"][-1] - wave["FB"][0]
    moved = np.nonzero(wave["FB"] > wave["FB"][0] + 0.5 * rise)[0]
    if rise < 0.01 or len(moved) == 0:
        raise FitError("handover run: FB does not step")
    before = edges[edges < time[moved[0]]]
    if len(before) < 3 or before[-1] + 1.99 * period > time[-1]:
        raise FitError("handover run: FB steps too early or too late for three whole periods")
    edge = before[-1]
    difference = wave["GPOS"] - wave["GNEG"]

    def late(start):
        inside = (time > start + 0.65 * period) & (time < start + 0.99 * period)
        return float(np.mean(difference[inside]))

    old, first, second = late(edge - period), late(edge), late(edge + period)
    if abs(old - first) < 5e-3:
        raise FitError(f"handover run: the gates' difference only moved from {old * 1e3:.2f} to "
                       f"{first * 1e3:.2f} mV")
    carry = (first - second) / (old - first)
    if not 0 <= carry < 0.5:
        raise FitError(f"handover run: CARRY {carry:.4f} lies outside [0, 0.5)")

    holds = []
    falls = waveform.falling_edges(time, wave["CLK"], half)
    for fall in falls[(falls > edge - period) & (falls < time[-1] - 0.5 * period)]:
        inside = (time >= fall) & (time <= fall + 0.5 * period)
        driving = "P" if np.interp(fall, time, wave["D"]) > half else "Q"
        line, inverse = wave["A" + driving][inside], wave[f"A{driving}B"][inside]
        stamps = time[inside]
        opened = [waveform.falling_edges(stamps, line, half), waveform.rising_edges(stamps, inverse, half)]
        closed = [waveform.rising_edges(stamps, line, half), waveform.falling_edges(stamps, inverse, half)]
        if not all(len(crossings) for crossings in opened + closed):
            raise FitError(f"handover run: a of path {driving} does not open and close after {fall:.4g} s")
        holds.append(min(closed[0][0], closed[1][0]) - max(opened[0][0], opened[1][0]))
    if len(holds) < 2 or max(holds) > 1.2 * min(holds) or min(holds) <= 0:
        raise FitError(f"handover run: hold times {holds} are too few or disagree")
    return float(carry), float(np.mean(holds))


# WHOLE FIT

def fit(folder, supply, suffix="FAST"):
    """Model parameters of one mode from the block runs in `folder` (model/blocks.sp, model/handover.sp)."""
    levels = read_numbers(os.path.join(folder, "levels.txt"), 2)
    if len(levels) != 2:
        raise FitError(f"{len(levels)} operating points in levels.txt, expected 2")
    carry, hold = handover(folder, supply)
    shapes, shares, positives, negatives, offsets = [], [], [], [], []
    for index, (source, output) in enumerate(levels):
        frequency, loop, positive, negative = read_ac(folder, index)
        att_pos, att_neg = attenuation(frequency, positive), attenuation(frequency, negative)
        # The gates follow 1 - CARRY of X in the model, so the amplifier is the loop over that.
        low, pole, zero, natural, damping = loop_shape(frequency, loop)
        gain = low / ((1 - carry) * att_neg)
        shapes.append((gain, gain * pole, zero, natural, damping))
        shares.append(share_of_output(frequency, loop))
        positives.append(att_pos)
        negatives.append(att_neg)
        offsets.append(input_offset(source, output, supply, gain, att_pos, att_neg))
    time, (_, output) = read_table(os.path.join(folder, "slew"), 2)
    up, down = slew_rates(time, output)
    rails = read_numbers(os.path.join(folder, "rails.txt"), 1)
    if len(rails) != 2:
        raise FitError(f"{len(rails)} rail levels in rails.txt, expected 2")
    (out_low,), (out_high,) = rails
    gap = max(out_low, supply - out_high)
    if not 0 < gap < 0.2 * supply:
        raise FitError(f"rail gap {gap:.4g} V is not a rail-to-rail output's")
    parameters = {
        f"ATT_POS_{suffix}": float(np.mean(positives)),
        f"ATT_NEG_{suffix}": float(np.mean(negatives)),
        f"HOLD_{suffix}": hold,
        f"CARRY_{suffix}": carry,
        f"SHARE_{suffix}": float(np.mean(shares)),
    }
    for name, column in (("GAIN", 0), ("GBW", 1), ("ZERO", 2), ("NATURAL", 3), ("DAMPING", 4)):
        parameters[f"{name}_LO_{suffix}"] = shapes[0][column]
        parameters[f"{name}_HI_{suffix}"] = shapes[1][column]
    parameters.update({
        f"LEVEL_LO_{suffix}": levels[0][0],
        f"LEVEL_HI_{suffix}": levels[1][0],
        f"SLEW_UP_{suffix}": up,
        f"SLEW_DOWN_{suffix}": down,
        f"OFFSET_{suffix}": float(np.mean(offsets)),
        f"GAP_{suffix}": float(gap),
    })
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--supply", type=float, required=True)
    parser.add_argument("--mode", choices=["FAST", "LOW_POWER", "MICRO"], default="FAST")
    arguments = parser.parse_args()
    try:
        parameters = fit(arguments.folder, arguments.supply, arguments.mode)
    except FitError as error:
        sys.exit(f"fit.py: {error}")
    print(json.dumps(parameters, indent=1))


if __name__ == "__main__":
    main()
