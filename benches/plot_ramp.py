"""Plot of the ramp bench at one corner, both modes: VSRC, the pin and OUT, and the error."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

MODES = ((1, "fast mode, 2 MHz clock"), (0, "low-power mode, 200 kHz clock"))


def waveform_file(bench_folder, corner, fast):
    # signoff sim names a run tt_fast_1.0, signoff run names it tt_fast_1
    for name in (f"{corner}_fast_{fast}", f"{corner}_fast_{fast}.0"):
        path = os.path.join(bench_folder, name, "ramp.txt")
        if os.path.exists(path):
            return path
    raise waveform.MeasureError(f"no ramp.txt for {corner}, fast={fast} under {bench_folder}")


def main(bench_folder, output, corner="tt", title=None):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col")
    for column, (fast, label) in enumerate(MODES):
        time, vectors = waveform.load(waveform_file(bench_folder, corner, fast), ["VSRC", "INP", "OUT"])
        step = max(1, len(time) // 20000)
        time_us = time[::step] * 1e6
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time_us, vectors["INP"][::step], color="0.7", linewidth=0.6, label="INP pin")
        top.plot(time_us, vectors["VSRC"][::step], color="k", linewidth=0.8, label="VSRC")
        top.plot(time_us, vectors["OUT"][::step], color="tab:red", linewidth=0.8, label="OUT")
        top.set_title(label, fontsize=9)
        top.set_ylabel("V")
        top.legend(fontsize=7, loc="upper left")
        supply = vectors["VSRC"].max()
        inside = (vectors["VSRC"] >= 0.1) & (vectors["VSRC"] <= supply - 0.1)
        error = (vectors["OUT"] - vectors["VSRC"]) * 1e3
        bottom.plot(time_us, error[::step], color="tab:blue", linewidth=0.6)
        bottom.fill_between(time_us, -20, 20, where=inside[::step], color="tab:green", alpha=0.08)
        bottom.set_ylim(-25, 25)
        bottom.set_ylabel("OUT - VSRC (mV)")
        bottom.set_xlabel("time (us)")
    figure.suptitle(title or f"Ramp at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_ramp.py BENCH_FOLDER OUTPUT.png [TITLE]")
    try:
        main(sys.argv[1], sys.argv[2], title=sys.argv[3] if len(sys.argv) == 4 else None)
    except waveform.MeasureError as error:
        sys.exit(f"plot_ramp.py: {error}")
