"""Figures of the settle, ripple and thd benches, from the waveform file that each deck writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waveform.MeasureError("SIGNOFF_DIR is not set")
    return folder


def settle(folder):
    time, vectors = waveform.load(os.path.join(folder, "settle.txt"), ["VSRC", "OUT", "CLK"])
    results = waveform.settling_times(time, vectors["VSRC"], vectors["OUT"], vectors["CLK"])
    for edge, size, settled in results:
        print(f"step at {edge * 1e6:.3f} us of {size * 1e3:+.0f} mV: settled after {settled * 1e6:.3f} us")
    excursions = waveform.level_excursions(time, vectors["VSRC"], vectors["OUT"], vectors["CLK"])
    for edge, excursion in excursions:
        print(f"level after {edge * 1e6:.3f} us: clock edges move OUT by {excursion * 1e3:.3f} mV")
    print(f"edge_mv = {max(excursion for _, excursion in excursions) * 1e3:.4f}")
    print(f"ts_us = {max(settled for _, _, settled in results) * 1e6:.4f}")


def ripple(folder):
    time, vectors = waveform.load(os.path.join(folder, "ripple.txt"), ["OUT", "CLK", "GP", "INP"])
    peak = waveform.pq_ripple(time, vectors["OUT"], vectors["CLK"], vectors["GP"], pairs=4)
    glitch = waveform.edge_excursion(time, vectors["OUT"], vectors["CLK"])
    dip = waveform.edge_excursion(time, vectors["INP"], vectors["CLK"])
    print(f"precharge_glitch_mv = {glitch * 1e3:.4f}")
    print(f"pin_dip_mv = {dip * 1e3:.2f}")
    print(f"pp_mv = {peak * 1e3:.4f}")


def thd(folder):
    time, vectors = waveform.load(os.path.join(folder, "thd.txt"), ["OUT"])
    # The deck writes its signal frequency (deck parameter fsig) beside the waveform.
    try:
        with open(os.path.join(folder, "thd_fsig.txt")) as file:
            frequency = float(file.read().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise waveform.MeasureError(f"can't read the signal frequency from thd_fsig.txt: {error}") from error
    signal_period = 1 / frequency
    start = time[-1] - signal_period
    value = waveform.thd_dbc(time, vectors["OUT"], frequency, start, 1)
    fundamental, rows = waveform.harmonic_table(time, vectors["OUT"], frequency, start, 1)
    print(f"fsig_hz = {frequency:.6g}")
    print(f"h1_mv = {fundamental * 1e3:.3f}")
    for harmonic, (amplitude, dbc, degrees) in rows.items():
        print(f"h{harmonic}_mv = {amplitude * 1e3:.4f}")
        print(f"h{harmonic}_dbc = {dbc:.2f}")
        print(f"h{harmonic}_deg = {degrees:.1f}")
    print(f"thd_dbc = {value:.2f}")


def settled_after(time, output, start, stop, final, band=2e-3):
    """Time after start from which output stays within band of final, up to stop."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    outside = window[np.abs(output[window] - final) > band]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == window[-1]:
        raise waveform.MeasureError(f"OUT is still outside the band at {time[window[-1]]:.4g} s")
    return time[outside[-1] + 1] - start


def mode_change(folder):
    names = ["VSRC", "OUT", "CLK", "FASTS", "READY", "RST_N"]
    time, vectors = waveform.load(os.path.join(folder, "mode_change.txt"), names)
    output = vectors["OUT"]
    half = 0.5 * vectors["CLK"].max()
    edges = waveform.rising_edges(time, vectors["CLK"], half)
    periods = np.diff(edges)
    switch = int(np.nonzero(np.abs(periods / periods[0] - 1) > 0.5)[0][0])
    old_period, new_period = periods[0], periods[switch + 1]
    release = waveform.rising_edges(time, vectors["RST_N"], half)
    reset = waveform.falling_edges(time, vectors["RST_N"], half)
    if len(release) != 2 or len(reset) != 1:
        raise waveform.MeasureError("expected one reset pulse after the power-up reset")
    fasts = np.concatenate((waveform.rising_edges(time, vectors["FASTS"], half),
                            waveform.falling_edges(time, vectors["FASTS"], half)))
    fasts = np.sort(fasts[(fasts > edges[switch]) & (fasts < reset[0])])
    if len(fasts) != 1:
        raise waveform.MeasureError(f"FASTS changed {len(fasts)} times between the clock change and the reset")
    ready = waveform.rising_edges(time, vectors["READY"], half)

    before = waveform.mean_between(time, output, edges[switch] - 2 * old_period, edges[switch])
    after = waveform.mean_between(time, output, reset[0] - 2 * new_period, reset[0])
    final = waveform.mean_between(time, output, time[-1] - 2 * new_period, time[-1])
    inside = (time >= fasts[0]) & (time <= reset[0])
    excursion = np.max(np.abs(output[inside] - after))
    change = settled_after(time, output, fasts[0], reset[0], after)
    power_up = settled_after(time, output, release[0], edges[switch], before)
    inside = (time >= reset[0]) & (time <= time[-1])
    reset_excursion = np.max(np.abs(output[inside] - final))
    after_reset = settled_after(time, output, release[1], time[-1], final)
    for label, start in (("power-up", release[0]), ("mode change", fasts[0]), ("reset", release[1])):
        later = ready[ready > start]
        if len(later):
            print(f"{label}: READY rises {(later[0] - start) * 1e6:.3f} us after it")
    print(f"old_period_us = {old_period * 1e6:.3f}")
    print(f"new_period_us = {new_period * 1e6:.3f}")
    print(f"powerup_settle_us = {power_up * 1e6:.3f}")
    print(f"powerup_periods = {power_up / old_period:.2f}")
    print(f"level_shift_mv = {(after - before) * 1e3:.3f}")
    print(f"change_excursion_mv = {excursion * 1e3:.3f}")
    print(f"change_settle_us = {change * 1e6:.3f}")
    print(f"change_periods = {change / new_period:.2f}")
    print(f"reset_excursion_mv = {reset_excursion * 1e3:.3f}")
    print(f"reset_settle_us = {after_reset * 1e6:.3f}")
    print(f"reset_periods = {after_reset / new_period:.2f}")


MEASURES = {"settle": settle, "ripple": ripple, "thd": thd, "mode_change": mode_change}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MEASURES:
        sys.exit(f"usage: post.py {{{'|'.join(MEASURES)}}}")
    try:
        MEASURES[sys.argv[1]](run_folder())
    except waveform.MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
