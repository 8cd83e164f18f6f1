"""The datasheet's curves, drawn from the run folders of one sign-off run of signoff/ormvel.toml."""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ((1, 0, "fast mode"), (0, 0, "low-power mode"), (0, 1, "micro-power mode"))
# Micro-power mode's ramp runs at tt only.
RAMP_CORNERS = {0: CORNERS, 1: ("tt",)}


def run_folder(spec, bench, corner, fast=None, slow=0):
    # signoff run names a run tt_fast_1, signoff sim tt_fast_1.0
    names = [corner] if fast is None else [f"{corner}_fast_{fast}", f"{corner}_fast_{fast}.0"]
    if slow:
        names = [f"{corner}_fast_{fast}_slow_{slow}", f"{corner}_fast_{fast}.0_slow_{slow}.0"]
    for name in names:
        path = os.path.join(spec, bench, name)
        if os.path.isdir(path):
            return path
    raise waveform.MeasureError(f"no run of {bench} at {corner}, fast={fast} under {spec}")


def pairs(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 16:
        raise waveform.MeasureError(f"{path}: expected {count} pairs of columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def ramp_error(spec, output, title):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for column, (fast, slow, label) in enumerate(MODES):
        for corner in RAMP_CORNERS[slow]:
            path = os.path.join(run_folder(spec, "ramp", corner, fast, slow), "ramp.txt")
            time, vectors = waveform.load(path, ["VSRC", "INP", "OUT"])
            supply = vectors["VSRC"].max()
            inside = (vectors["VSRC"] >= 0.1) & (vectors["VSRC"] <= supply - 0.1)
            step = max(1, int(inside.sum()) // 5000)
            axes[column].plot(vectors["VSRC"][inside][::step], 1e3 * (vectors["OUT"] - vectors["VSRC"])[inside][::step],
                              linewidth=0.5, label=corner)
        axes[column].set_title(label, fontsize=9)
        axes[column].set_xlabel("VSRC (V)")
        axes[column].axhline(20, color="k", linewidth=0.6, linestyle="--")
        axes[column].axhline(-20, color="k", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("OUT - VSRC (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def settling(spec, output, title):
    folder = run_folder(spec, "model", "tt")
    time, vectors = waveform.load(os.path.join(folder, "steps"), ["VSRC", "OUT", "CLK"])
    model_time, model = waveform.load(os.path.join(folder, "verilator", "verilator", "waveform.txt"),
                                      ["VSRC", "OUT", "CLK"])
    edge = waveform.source_steps(time, vectors["VSRC"])[0][0]
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for stamp, trace, label, colour in ((time, vectors["OUT"], "transistors", "tab:red"),
                                        (model_time, model["OUT"], "model (Verilator)", "tab:blue")):
        window = (stamp >= edge - 0.5e-6) & (stamp <= edge + 6e-6)
        axes.plot((stamp[window] - edge) * 1e6, trace[window], linewidth=0.7, color=colour, label=label)
    window = (time >= edge - 0.5e-6) & (time <= edge + 6e-6)
    axes.plot((time[window] - edge) * 1e6, vectors["VSRC"][window], color="k", linewidth=0.6, label="VSRC")
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def loop_gain(spec, output, title):
    figure, axes = plt.subplots(2, 3, figsize=(11, 4.6), sharex=True)
    for column, (fast, slow, label) in enumerate(MODES):
        folder = run_folder(spec, "loop", "tt", fast, slow)
        for level, name in (("bottom", "OUT = 0.1 V"), ("mid", "OUT = VDD/2"), ("top", "OUT = VDD - 0.1 V")):
            frequency, (gain, phase) = pairs(os.path.join(folder, f"loop_gain_{level}"), 2)
            axes[0][column].semilogx(frequency, gain, linewidth=0.7, label=name)
            axes[1][column].semilogx(frequency, phase, linewidth=0.7)
        axes[0][column].axhline(0, color="k", linewidth=0.5)
        axes[0][column].set_title(f"tt, {label}", fontsize=9)
        axes[1][column].set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def noise(spec, output, title):
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for fast, slow, label in MODES:
        for corner in CORNERS:
            path = os.path.join(run_folder(spec, "noise", corner, fast, slow), "noise_density")
            frequency, (density,) = pairs(path, 1)
            axes.loglog(frequency, density * 1e9, linewidth=0.7, linestyle="-" if fast else (":" if slow else "--"),
                        label=f"{corner}, {label}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(spec, folder, run):
    ramp_error(spec, os.path.join(folder, "ramp_error.png"),
               f"Tracking error against input, core extracted, sign-off run of {run}")
    settling(spec, os.path.join(folder, "settling.png"),
             f"0.1 V to 0.3 V step and back at tt, fast mode, model bench of the sign-off run of {run}")
    loop_gain(spec, os.path.join(folder, "loop_gain.png"), f"Loop gain, sign-off run of {run}")
    noise(spec, os.path.join(folder, "noise_density.png"),
          f"Input-referred noise, phases held (.noise), sign-off run of {run}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py SPEC_FOLDER OUTPUT_FOLDER RUN_NAME")
    try:
        main(*sys.argv[1:])
    except (waveform.MeasureError, OSError, ValueError) as error:
        sys.exit(f"plots.py: {error}")
