"""Figures of the settle, ripple and thd benches, from the waveform file that each deck writes."""

import os
import sys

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
    signal_period = 50e-6
    value = waveform.thd_dbc(time, vectors["OUT"], 1 / signal_period, time[-1] - signal_period, 1)
    print(f"thd_dbc = {value:.2f}")


MEASURES = {"settle": settle, "ripple": ripple, "thd": thd}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MEASURES:
        sys.exit(f"usage: post.py {{{'|'.join(MEASURES)}}}")
    try:
        MEASURES[sys.argv[1]](run_folder())
    except waveform.MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
