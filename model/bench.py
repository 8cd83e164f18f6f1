"""Model bench: fit the real-number model at one corner and compare its settling in each mode."""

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
# Parameter suffix, deck parameters fast and slow, folder, figure tag and the model's time step.
# Fast-mode files stay at the top of the run folder, where the datasheet's plot script reads them.
# Micro-power mode takes 4 ns steps, which cut Icarus's time by three quarters and moved no step
# time by more than 2 ns at tt.
MODES = (("FAST", 1, 0, "", "", 1e-9), ("LOW_POWER", 0, 0, "low_power", "_lp", 1e-9),
         ("MICRO", 0, 1, "micro", "_micro", 4e-9))
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# The drawn core comes from the configuration's netlist, so the hand-written level is dropped.
DROPPED = ("spice/ormvel_core.spice",)
# The configuration lists only the core; the bias, its start-up detector and the phase driver stay
# schematic.
EXTRA = ("build/xschem/ormvel_bias.spice", "build/xschem/ormvel_bias_good.spice", "build/xschem/ormvel_phase.spice")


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
        # d_cosim names its program by $ROOT
        lines.append(line.replace("$ROOT", ROOT))
    return lines


def assemble(deck, folder, header, netlist, flat, fast=1, slow=0):
    """A runnable copy of `deck` in `folder` with the corner's header and cells, in one mode."""
    included = set()
    body = expand(os.path.join(ROOT, deck), included, flat)
    title, rest = body[0], body[1:]
    with open(header, encoding="utf-8") as file:
        head = file.read().splitlines()
    extra = [f".include {os.path.join(ROOT, name)}" for name in EXTRA if name not in included]
    # The mode goes after the deck, as the sign-off writes it: the last .param of a name wins, and
    # the decks set slow=0 themselves.
    end = len(rest)
    while end > 0 and not re.match(r"\s*\.end\s*$", rest[end - 1], re.IGNORECASE):
        end -= 1
    if end == 0:
        raise BenchError(f"{deck} has no .end line")
    mode = [f".param fast={fast}", f".param slow={slow}"]
    text = [title] + head + [f".include {netlist}"] + extra + [".include sg13g2_stdcell.spice"] + \
        rest[:end - 1] + mode + rest[end - 1:]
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


def measure(path):
    """Settling time of each step in a file of VSRC, OUT and CLK pairs, in file order."""
    time, vectors = waveform.load(path, ["VSRC", "OUT", "CLK"])
    return settling(time, vectors["VSRC"], vectors["OUT"], vectors["CLK"])


def step_errors(transistors, model):
    """Error of each model step against the same transistor step, in percent."""
    if len(model) != len(transistors) or not transistors:
        raise BenchError(f"{len(model)} model steps against {len(transistors)} transistor steps")
    if min(transistors) <= 0:
        raise BenchError("a transistor step settles at once, so no error can be taken against it")
    return [100 * abs(ours - theirs) / theirs for ours, theirs in zip(model, transistors)]


def source_pwl(time, source):
    """The transistor run's VSRC as (time, value) corners, for the model's own source."""
    keep = np.concatenate(([True], np.abs(np.diff(source, 2)) > 1e-9, [True]))
    return [(float(t), float(v)) for t, v in zip(time[keep], source[keep])]


def spice_init(folder, kit):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as file:
        file.write(f"setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models "
                   f"{kit}/libs.ref/sg13g2_stdcell/spice )\n")
        for library in OSDI:
            file.write(f"osdi '{kit}/libs.tech/ngspice/osdi/{library}'\n")
        file.write("set num_threads=1\n")


def compare(folder, parameters, fast, slow, supply, tag, step=1e-9):
    """Worst step error of the model in both simulators against the transistor steps in folder."""
    time, vectors = waveform.load(os.path.join(folder, "steps"), ["VSRC", "OUT", "CLK"])
    transistors = settling(time, vectors["VSRC"], vectors["OUT"], vectors["CLK"])
    period = waveform.clock_period(waveform.rising_edges(time, vectors["CLK"], supply / 2))
    pwl = source_pwl(time, vectors["VSRC"])
    for index, value in enumerate(transistors, 1):
        print(f"step{index}{tag}_transistors_us = {value * 1e6:.4f}")
    worst = []
    for simulator in SIMULATORS:
        model_time, source, output, clock = run.run_model(
            simulator, {**parameters, "TIME_STEP": step}, pwl, period, fast, supply, float(time[-1]),
            os.path.join(folder, simulator), output_step=step, slow=slow)
        steps = settling(model_time, source, output, clock)
        errors = step_errors(transistors, steps)
        for index, (value, error) in enumerate(zip(steps, errors), 1):
            print(f"step{index}{tag}_{simulator}_us = {value * 1e6:.4f}")
            print(f"step{index}{tag}_{simulator}_err_pct = {error:.2f}")
        worst.append(max(errors))
    return max(worst)


def unsettled(error):
    """The row's figure when a transistor step never settles: no model can be said to match it."""
    print(f"model bench: the transistors did not settle ({error}), so the error is set to 100%")
    print("settle_err_pct = 100.00")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    supply = float(environment("SIGNOFF_VDD"))
    with open(netlist, encoding="utf-8") as file:
        flat = "xatp_a_p" in file.read().lower()
    kit = os.path.join(environment("PDK_ROOT"), KIT)

    # TRANSISTOR STEPS
    # The fast-mode pair comes first: a circuit whose steps never settle fails the row here, without
    # the fits that only a settling circuit needs.
    for _, fast, slow, name, _, _ in MODES:
        work = os.path.join(folder, name)
        spice_init(work, kit)
        simulate(assemble("model/steps.sp", work, header, netlist, flat, fast, slow), work)
        try:
            measure(os.path.join(work, "steps"))
        except waveform.MeasureError as error:
            if "does not settle" not in str(error):
                raise
            unsettled(error)
            return

    # BLOCK RUNS AND FIT
    parameters = {}
    for suffix, fast, slow, name, _, _ in MODES:
        work = os.path.join(folder, name)
        for deck in ("model/blocks.sp", "model/handover.sp"):
            simulate(assemble(deck, work, header, netlist, flat, fast, slow), work)
        parameters.update(fit.fit(work, supply, suffix))
    with open(os.path.join(folder, "parameters.json"), "w", encoding="utf-8") as file:
        json.dump(parameters, file, indent=1)
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")

    # MODEL IN BOTH SIMULATORS
    # The model runs on each mode's transistor VSRC and is measured step by step against it.
    results = {}
    for _, fast, slow, name, tag, step in MODES:
        results[tag] = compare(os.path.join(folder, name), parameters, fast, slow, supply, tag, step)
    print(f"settle_err_micro_pct = {results['_micro']:.2f}")
    print(f"settle_err_lp_pct = {results['_lp']:.2f}")
    print(f"settle_err_pct = {results['']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, waveform.MeasureError, run.ModelError, OSError, ValueError) as error:
        sys.exit(f"model bench: {error}")
