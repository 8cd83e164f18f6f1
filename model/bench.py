"""Model bench: fit the real-number model at one corner and compare its fast-mode settling."""

import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import fit  # noqa: E402
import run  # noqa: E402
import waveform  # noqa: E402

SIMULATORS = ("verilator", "icarus")
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# The drawn core comes from the configuration's netlist, so the hand-written level is dropped.
DROPPED = ("spice/ormvel_core.spice",)
# The configuration lists only the core; the bias and the phase driver stay schematic.
EXTRA = ("build/xschem/ormvel_bias.spice", "build/xschem/ormvel_phase.spice")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# DECKS

def expand(path, included, flat):
    """The deck's text with $ROOT includes read in, each file once."""
    lines = []
    with open(path, encoding="utf-8") as file:
        text = file.read()
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            if name in DROPPED or name in included:
                continue
            included.add(name)
            lines.extend(expand(os.path.join(ROOT, name), included, flat))
            continue
        if re.match(r"\s*\.end\s*$", line, re.IGNORECASE) and path.endswith(".inc"):
            continue
        if flat:
            # the extracted core is flat: xcore.xatp.a_p is xcore.xatp_a_p there
            line = re.sub(r"\bxcore\.(\w+)\.(\w+)", r"xcore.\1_\2", line)
        lines.append(line)
    return lines


def assemble(deck, folder, header, netlist, flat):
    """A runnable copy of `deck` in `folder` with the corner's header and cells."""
    included = set()
    body = expand(os.path.join(ROOT, deck), included, flat)
    title, rest = body[0], body[1:]
    with open(header, encoding="utf-8") as file:
        head = file.read().splitlines()
    extra = [f".include {os.path.join(ROOT, name)}" for name in EXTRA if name not in included]
    text = [title] + head + [".param fast=1", f".include {netlist}"] + extra + \
        [".include sg13g2_stdcell.spice"] + rest
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w", encoding="utf-8") as file:
        file.write("\n".join(text) + "\n")
    return path


def simulate(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w", encoding="utf-8") as file:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=file, stderr=subprocess.STDOUT,
                                check=False)
    with open(log, encoding="utf-8", errors="replace") as file:
        text = file.read()
    if result.returncode != 0 or re.search(r"timestep too small|simulation\(s\) aborted|^Error", text,
                                           re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {os.path.basename(deck)}; see {log}")


# MEASURES

def settling(time, source, output, clock):
    return [settled for _, _, settled in waveform.settling_times(time, source, output, clock)]


def source_pwl(time, source):
    """The transistor run's VSRC as (time, value) corners, for the model's own source."""
    keep = np.concatenate(([True], np.abs(np.diff(source, 2)) > 1e-9, [True]))
    return [(float(t), float(v)) for t, v in zip(time[keep], source[keep])]


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    supply = float(environment("SIGNOFF_VDD"))
    with open(netlist, encoding="utf-8") as file:
        flat = "xatp_a_p" in file.read().lower()
    kit = os.path.join(environment("PDK_ROOT"), KIT)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as file:
        file.write(f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models "
                   f"{kit}/libs.ref/sg13g2_stdcell/spice )\n")
        for library in OSDI:
            file.write(f"osdi '{kit}/libs.tech/ngspice/osdi/{library}'\n")
        file.write("set num_threads=1\n")

    # BLOCK RUNS AND FIT
    simulate(assemble("model/blocks.sp", folder, header, netlist, flat), folder)
    parameters = fit.fit(folder, supply)
    with open(os.path.join(folder, "parameters.json"), "w", encoding="utf-8") as file:
        json.dump(parameters, file, indent=1)
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")

    # TRANSISTOR STEPS
    simulate(assemble("model/steps.sp", folder, header, netlist, flat), folder)
    time, vectors = waveform.load(os.path.join(folder, "steps"), ["VSRC", "OUT", "CLK"])
    transistors = settling(time, vectors["VSRC"], vectors["OUT"], vectors["CLK"])
    period = waveform.clock_period(waveform.rising_edges(time, vectors["CLK"], supply / 2))
    pwl = source_pwl(time, vectors["VSRC"])
    worst = max(transistors)
    print(f"ts_transistors_us = {worst * 1e6:.4f}")
    for index, value in enumerate(transistors, 1):
        print(f"step{index}_transistors_us = {value * 1e6:.4f}")

    # MODEL IN BOTH SIMULATORS
    errors = []
    for simulator in SIMULATORS:
        model_time, source, output, clock = run.run_model(
            simulator, parameters, pwl, period, 1, supply, float(time[-1]), os.path.join(folder, simulator))
        steps = settling(model_time, source, output, clock)
        if len(steps) != len(transistors):
            raise BenchError(f"{simulator}: {len(steps)} steps against {len(transistors)} in the transistor run")
        error = 100 * abs(max(steps) - worst) / worst
        errors.append(error)
        print(f"ts_{simulator}_us = {max(steps) * 1e6:.4f}")
        for index, value in enumerate(steps, 1):
            print(f"step{index}_{simulator}_us = {value * 1e6:.4f}")
        print(f"err_{simulator}_pct = {error:.2f}")
    print(f"settle_err_pct = {max(errors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, waveform.MeasureError, run.ModelError, OSError) as error:
        sys.exit(f"model bench: {error}")
