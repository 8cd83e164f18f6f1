"""Fit of the real-number model's parameters from the block simulations of one corner."""

import argparse
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import waveform  # noqa: E402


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


def read_ac(folder, index):
    """Frequency, the complex loop gain, G+ / INP and G- / OUT of one level's ac runs."""
    frequency, (loop_re, loop_im) = read_table(os.path.join(folder, f"loop_{index}"), 2)
    again, (pos_re, pos_im, neg_re, neg_im) = read_table(os.path.join(folder, f"ratios_{index}"), 4)
    if not np.array_equal(frequency, again) or np.any(frequency <= 0):
        raise FitError(f"the ac runs of level {index} are not on the same positive frequencies")
    return frequency, loop_re + 1j * loop_im, pos_re + 1j * pos_im, neg_re + 1j * neg_im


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


def gain_and_gbw(frequency, loop, feedback):
    """Open-loop DC gain and gain-bandwidth of the amplifier behind an attenuator of `feedback`.

    The loop gain is the attenuator times the amplifier, so the amplifier's DC gain is the loop's
    low-frequency gain over the attenuation. One dominant pole puts the loop's unity crossing at
    feedback times GBW, which is where the settling of the closed loop is set.
    """
    low = abs(loop[0])
    if low < 10:
        raise FitError(f"the loop gain at {frequency[0]:g} Hz is only {low:.3g}")
    return low / feedback, crossover(frequency, loop) / feedback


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


# WHOLE FIT

def fit(folder, supply, suffix="FAST"):
    """Model parameters of one mode from the block runs in `folder` (see model/blocks.sp)."""
    levels = read_numbers(os.path.join(folder, "levels.txt"), 2)
    if len(levels) != 2:
        raise FitError(f"{len(levels)} operating points in levels.txt, expected 2")
    gains, bandwidths, positives, negatives, offsets = [], [], [], [], []
    for index, (source, output) in enumerate(levels):
        frequency, loop, positive, negative = read_ac(folder, index)
        att_pos, att_neg = attenuation(frequency, positive), attenuation(frequency, negative)
        gain, gbw = gain_and_gbw(frequency, loop, att_neg)
        gains.append(gain)
        bandwidths.append(gbw)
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
    return {
        f"ATT_POS_{suffix}": float(np.mean(positives)),
        f"ATT_NEG_{suffix}": float(np.mean(negatives)),
        f"GAIN_LO_{suffix}": gains[0],
        f"GAIN_HI_{suffix}": gains[1],
        f"GBW_LO_{suffix}": bandwidths[0],
        f"GBW_HI_{suffix}": bandwidths[1],
        f"LEVEL_LO_{suffix}": levels[0][0],
        f"LEVEL_HI_{suffix}": levels[1][0],
        f"SLEW_UP_{suffix}": up,
        f"SLEW_DOWN_{suffix}": down,
        f"OFFSET_{suffix}": float(np.mean(offsets)),
        f"GAP_{suffix}": float(gap),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--supply", type=float, required=True)
    arguments = parser.parse_args()
    try:
        parameters = fit(arguments.folder, arguments.supply)
    except FitError as error:
        sys.exit(f"fit.py: {error}")
    print(json.dumps(parameters, indent=1))


if __name__ == "__main__":
    main()
