"""Long THD record of the real-number model, from the parameters of one model bench run."""

import argparse
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, HERE)
import run  # noqa: E402
import waveform  # noqa: E402

FREQUENCY = 20e3
AMPLITUDE = 0.45
PERIODS = 20
JUDGED = 16
SOURCE_STEP = 20e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    parser.add_argument("folder", help="work folder for the run and the spectrum")
    parser.add_argument("--supply", type=float, default=1.2)
    arguments = parser.parse_args()
    with open(arguments.parameters, encoding="utf-8") as file:
        parameters = json.load(file)
    os.makedirs(arguments.folder, exist_ok=True)

    # SOURCE
    stop = PERIODS / FREQUENCY
    times = np.arange(0, stop + SOURCE_STEP / 2, SOURCE_STEP)
    levels = arguments.supply / 2 + AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * times)
    pwl = list(zip(times.tolist(), levels.tolist()))

    # RUN
    time, _, output, _ = run.run_model("verilator", parameters, pwl, 500e-9, 1, arguments.supply, stop,
                                       arguments.folder, output_step=10e-9)
    start = stop - JUDGED / FREQUENCY
    value = waveform.thd_dbc(time, output, FREQUENCY, start, JUDGED)
    print(f"model_thd_dbc = {value:.2f}")

    # SPECTRUM
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    window = time >= start
    grid = np.linspace(start, stop, 2 ** 16, endpoint=False)
    values = np.interp(grid, time[window], output[window])
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * np.hanning(len(grid))))
    frequency = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    level = 20 * np.log10(spectrum / spectrum.max() + 1e-20)
    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.plot(frequency / 1e3, level, linewidth=0.6)
    axes.set_xlim(0, 250)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"Model, 20 kHz 0.9 Vpp, fast mode: THD {value:.1f} dBc", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(arguments.folder, "spectrum.png"), dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (run.ModelError, waveform.MeasureError, OSError, ValueError) as error:
        sys.exit(f"thd.py: {error}")
