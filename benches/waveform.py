"""Waveform measurements for the Ormvel benches that a deck's meas lines can't make."""

import numpy as np


class MeasureError(Exception):
    pass


# READING

def load(path, names):
    """Read an ngspice wrdata file holding one (time, value) pair of columns per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    if data.shape[0] < 16:
        raise MeasureError(f"{path}: only {data.shape[0]} rows")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: the vectors were written on different time points")
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing or a value is not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_period(edges):
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges")
    periods = np.diff(edges)
    period = np.median(periods)
    if np.max(np.abs(periods - period)) > 0.01 * period:
        raise MeasureError("the clock period is not constant")
    return period


def mean_between(time, signal, start, stop):
    """Time average over [start, stop], by trapezoids on the simulator's own points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


# SETTLING

def source_steps(time, source, smallest=0.15, largest=0.25):
    """Edges of a stepped source whose size lies in [smallest, largest]; (time, size) pairs.

    The source is piecewise flat with short edges, so an edge starts where it leaves a level.
    """
    moving = np.abs(np.diff(source)) > 1e-6
    starts = np.nonzero(moving[1:] & ~moving[:-1])[0] + 1
    stops = np.nonzero(~moving[1:] & moving[:-1])[0] + 1
    steps = []
    for start in starts:
        after = stops[stops > start]
        if len(after) == 0:
            raise MeasureError("the source is still moving at the end of the run")
        size = source[after[0]] - source[start]
        if smallest <= abs(size) <= largest:
            steps.append((time[start], size))
    return steps


def step_levels(time, source, output, clock):
    """Each 0.2 V source step with its level: (edge, size, stop, final, period).

    The level lasts until the next source edge (or the end of the run), and its final value is the
    output's mean over the last two clock periods of it.
    """
    period = clock_period(rising_edges(time, clock, 0.5 * (clock.max() + clock.min())))
    steps = source_steps(time, source)
    if not steps:
        raise MeasureError("no 0.2 V step in the source")
    all_edges = [edge for edge, _ in source_steps(time, source, 0.01, 10.0)]
    levels = []
    for edge, size in steps:
        later = [other for other in all_edges if other > edge]
        stop = later[0] if later else time[-1]
        if stop - edge < 3 * period:
            raise MeasureError(f"the level after {edge:.4g} s is held for under three periods")
        levels.append((edge, size, stop, mean_between(time, output, stop - 2 * period, stop), period))
    return levels


def settling_times(time, source, output, clock, band=2e-3):
    """Time from each 0.2 V source edge after which the output stays within band of its final value.

    A level whose output still leaves the band within its last two periods, the window of its final
    value, never settled, and MeasureError is raised: its final value is then no reference.
    """
    results = []
    for edge, size, stop, final, period in step_levels(time, source, output, clock):
        window = (time >= edge) & (time <= stop)
        outside = np.nonzero(np.abs(output[window] - final) > band)[0]
        if len(outside) == 0:
            results.append((edge, size, 0.0))
            continue
        last = np.nonzero(window)[0][outside[-1]]
        if last + 1 >= len(time) or time[last + 1] > stop - 2 * period:
            raise MeasureError(f"the output does not settle within {band * 1e3:g} mV after the step at "
                               f"{edge:.4g} s before the last two periods of its level")
        results.append((edge, size, time[last + 1] - edge))
    return results


def level_excursions(time, source, output, clock):
    """Largest |output - final| over the last two clock periods of each 0.2 V step's level.

    This is the window whose mean is the final value of settling_times, so the figure is what the
    clock edges still move the output once it has settled; (edge, excursion) pairs.
    """
    results = []
    for edge, _, stop, final, period in step_levels(time, source, output, clock):
        inside = (time >= stop - 2 * period) & (time <= stop)
        results.append((edge, float(np.max(np.abs(output[inside] - final)))))
    return results


# RIPPLE

def pq_ripple(time, output, clock, phase_p, pairs=8):
    """Peak of the P/Q difference at half the clock.

    OUT(t) - OUT(t + T) is averaged point by point over the last `pairs` periods in which path P
    drives (each against the Q period after it), and the largest magnitude within the period is
    returned. Disturbances common to both paths cancel; an exponential move between the two paths'
    levels is kept at its full size.
    """
    edges = rising_edges(time, clock, 0.5 * (clock.max() + clock.min()))
    period = clock_period(edges)
    threshold = 0.5 * (phase_p.max() + phase_p.min())
    starts = [edge for edge in edges[:-2]
              if np.interp(edge + 0.5 * period, time, phase_p) > threshold
              and np.interp(edge + 1.5 * period, time, phase_p) < threshold]
    if len(starts) < pairs:
        raise MeasureError(f"only {len(starts)} P periods followed by a Q period, {pairs} needed")
    offsets = np.linspace(0, period, 201)[:-1]
    difference = np.zeros_like(offsets)
    for start in starts[-pairs:]:
        difference += np.interp(start + offsets, time, output)
        difference -= np.interp(start + period + offsets, time, output)
    difference /= pairs
    return float(np.max(np.abs(difference)))


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def edge_excursion(time, signal, clock, before=5e-9, after=200e-9, edges=8):
    """Largest move of signal within [edge - before, edge + after] of the last falling clock edges.

    Each move is taken against the signal's value `before` ahead of its edge, so a slow drift or a
    level that differs between periods does not count.
    """
    falling = falling_edges(time, clock, 0.5 * (clock.max() + clock.min()))
    falling = falling[(falling - before >= time[0]) & (falling + after <= time[-1])]
    if len(falling) < edges:
        raise MeasureError(f"only {len(falling)} whole windows around falling clock edges, {edges} needed")
    worst = 0.0
    for edge in falling[-edges:]:
        reference = np.interp(edge - before, time, signal)
        inside = (time >= edge - before) & (time <= edge + after)
        worst = max(worst, float(np.max(np.abs(signal[inside] - reference))))
    return worst


# DISTORTION

def _phasors(time, output, frequency, start, cycles, harmonics):
    """Complex amplitude of each harmonic over whole signal periods from start, by a DFT at each.

    The phasor c of harmonic k is 2 mean(x exp(-j 2 pi k f (t - start))), so that |c| is its
    amplitude and the harmonic is |c| cos(2 pi k f (t - start) + angle(c)).
    """
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the analysis window lies outside the run")
    points = 4096 * cycles
    grid = start + np.arange(points) * (stop - start) / points
    values = np.interp(grid, time, output)
    values = values - values.mean()

    def phasor(harmonic):
        phase = 2 * np.pi * harmonic * frequency * (grid - start)
        return 2 * np.mean(values * np.exp(-1j * phase))

    return {harmonic: phasor(harmonic) for harmonic in harmonics}


def thd_dbc(time, output, frequency, start, cycles, harmonics=range(2, 6)):
    """Total harmonic distortion over whole signal periods, by a DFT at each harmonic."""
    phasors = _phasors(time, output, frequency, start, cycles, [1, *harmonics])
    fundamental = abs(phasors[1])
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(sum(abs(phasors[harmonic]) ** 2 for harmonic in harmonics))
    return 20 * np.log10(distortion / fundamental)


def harmonic_table(time, output, frequency, start, cycles, harmonics=range(2, 6)):
    """Fundamental amplitude and, for each harmonic, (amplitude, dBc, phase in degrees).

    The phase is the harmonic's against k times the fundamental's, in the cosine convention: with
    OUT = A1 cos(w t) + sum of Ak cos(k w t + phi_k), phi_k is printed, so it does not depend on
    where the window starts. A memoryless curvature gives 0 or 180 degrees (H2 at 0 when the upper
    half of the swing is stretched, H3 at 180 when both ends are compressed); an error that follows
    the slope, as from a loop gain falling with frequency, gives about +-90 degrees.
    """
    phasors = _phasors(time, output, frequency, start, cycles, [1, *harmonics])
    fundamental = phasors[1]
    if abs(fundamental) <= 0:
        raise MeasureError("no fundamental")
    rows = {}
    for harmonic in harmonics:
        relative = np.angle(phasors[harmonic]) - harmonic * np.angle(fundamental)
        degrees = float(np.degrees(np.angle(np.exp(1j * relative))))
        amplitude = abs(phasors[harmonic])
        rows[harmonic] = (amplitude, 20 * np.log10(amplitude / abs(fundamental)), degrees)
    return abs(fundamental), rows
