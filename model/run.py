import hashlib
import math
import os
import re
import shutil
import subprocess
import sys

MODEL_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL_DIR)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import waveform  # noqa: E402

MODEL_SOURCE = os.path.join(MODEL_DIR, "ormvel_model.sv")
# The harness goes first, since its timescale carries over to the control logic, which has none.
SOURCES = [os.path.join(MODEL_DIR, "model_tb.sv"), MODEL_SOURCE, os.path.join(ROOT, "rtl", "ormvel_ctrl.sv")]
TOP = "model_tb"
SIMULATORS = ("verilator", "icarus")
TOOLS = {"verilator": ["verilator", "make", "c++"], "icarus": ["iverilog", "vvp"]}


class ModelError(Exception):
    pass


# SETTINGS

def parameter_names():
    """Names of the model's real parameters, as declared in its source."""
    with open(MODEL_SOURCE) as source:
        names = re.findall(r"\bparameter\s+real\s+(\w+)\s*=", source.read())
    if not names:
        raise ModelError(f"no real parameter found in {MODEL_SOURCE}")
    return names


def positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def check_source(pwl):
    pairs = [(float(time), float(value)) for time, value in pwl]
    if not pairs:
        raise ValueError("the PWL source holds no pair")
    if not all(math.isfinite(time) and math.isfinite(value) for time, value in pairs):
        raise ValueError("the PWL source holds a value that is not finite")
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise ValueError("the PWL source's time does not increase")
    return pairs


# BUILD

def run_tool(command, folder, log_name, what):
    log_path = os.path.join(folder, log_name)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            check=False)
    with open(log_path, "w") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise ModelError(f"{what} failed with exit code {result.returncode} (log {log_path}):\n{tail}")
    return result.stdout


def tool_version(simulator):
    command = ["verilator", "--version"] if simulator == "verilator" else ["iverilog", "-V"]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.stdout.splitlines()[0] if result.stdout else ""


def build(simulator, folder):
    """Compile the harness in folder, unless the build there came from the same sources and tool."""
    if simulator == "verilator":
        # Plain compiler options on purpose: gcc 12 miscompiles under -march=native on some hosts.
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
                   "--top-module", TOP, "--Mdir", "obj", "-o", TOP] + SOURCES
        program = [os.path.join(folder, "obj", TOP)]
    else:
        command = ["iverilog", "-g2012", "-s", TOP, "-o", TOP + ".vvp"] + SOURCES
        program = ["vvp", "-n", os.path.join(folder, TOP + ".vvp")]

    digest = hashlib.sha256()
    digest.update(" ".join(command).encode())
    digest.update(tool_version(simulator).encode())
    for path in SOURCES:
        with open(path, "rb") as source:
            digest.update(source.read())
    stamp = os.path.join(folder, "build.stamp")
    target = program[-1]
    if os.path.exists(stamp) and os.path.exists(target):
        with open(stamp) as previous:
            if previous.read().strip() == digest.hexdigest():
                return program

    if os.path.exists(stamp):
        os.remove(stamp)
    run_tool(command, folder, "build.log", f"{simulator} build")
    if not os.path.exists(target):
        raise ModelError(f"{simulator} build left no {target}")
    with open(stamp, "w") as current:
        current.write(digest.hexdigest() + "\n")
    return program


# RUN

def echoed(log, prefix):
    return dict(re.findall(rf"^{prefix}: (\w+) = (\S+)$", log, re.MULTILINE))


def check_echo(log, prefix, expected):
    """Each setting the simulation printed back must equal the one given to it."""
    found = echoed(log, prefix)
    for name, value in expected.items():
        if name not in found:
            raise ModelError(f"the simulation did not take up {name} (no '{prefix}: {name} = ...' line)")
        try:
            taken = float(found[name])
        except ValueError as error:
            raise ModelError(f"{prefix} printed {name} as '{found[name]}'") from error
        if not math.isclose(taken, value, rel_tol=1e-12, abs_tol=1e-300):
            raise ModelError(f"{name} was given as {value!r} but the simulation took {taken!r}")


def run_model(simulator, parameters, pwl, period, fast, vdd, stop, folder, output_step=1e-9, slow=0):
    """Run the model with the control logic and return (time, vsrc, out, clk) as numpy arrays.

    parameters maps model parameter names (GBW_LO_FAST and so on) to values; missing ones keep their
    defaults. fast and slow are the pins FAST and SLOW, so fast=0 with slow=1 is micro-power mode.
    pwl is a list of (time, value) pairs for VSRC, which reaches INP through 1 kohm and 2 pF. The
    build in folder/SIMULATOR is reused while the sources and tool are unchanged, so one call at a
    time may use a folder and simulator. ModelError is raised when a tool is missing or
    anything fails, and ValueError for a bad argument.
    """
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator must be one of {SIMULATORS}, not {simulator!r}")
    known = parameter_names()
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise ValueError(f"unknown model parameters {unknown}; the model has {known}")
    model_settings = {}
    for name, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value}")
        model_settings[name] = value
    if fast not in (0, 1):
        raise ValueError(f"fast must be 0 or 1, not {fast!r}")
    if slow not in (0, 1):
        raise ValueError(f"slow must be 0 or 1, not {slow!r}")
    harness_settings = {"PERIOD": positive("period", period), "VDD": positive("vdd", vdd),
                        "STOP": positive("stop", stop), "OUTPUT_STEP": positive("output_step", output_step)}
    pairs = check_source(pwl)
    rows = int(math.floor(stop / output_step + 1e-6))

    missing = [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]
    if missing:
        raise ModelError(f"{simulator} run needs {', '.join(missing)}, not found on PATH")

    work = os.path.join(os.path.abspath(folder), simulator)
    os.makedirs(work, exist_ok=True)
    program = build(simulator, work)

    # SOURCE AND RUN
    source_path = os.path.join(work, "vsrc.pwl")
    output_path = os.path.join(work, "waveform.txt")
    for path in (source_path, output_path):
        if os.path.exists(path):
            os.remove(path)
    with open(source_path, "w") as source:
        source.writelines(f"{time!r} {value!r}\n" for time, value in pairs)

    plusargs = [f"+{name}={value!r}" for name, value in {**harness_settings, **model_settings}.items()]
    plusargs += [f"+FAST={int(fast)}", f"+SLOW={int(slow)}", "+PWL_FILE=vsrc.pwl", "+OUT_FILE=waveform.txt"]
    log = run_tool(program + plusargs, work, "run.log", f"{simulator} run")

    check_echo(log, "ormvel_model", model_settings)
    check_echo(log, "model_tb", {**harness_settings, "FAST": int(fast), "SLOW": int(slow)})
    if not re.search(rf"^model_tb: {len(pairs)} source pairs$", log, re.MULTILINE):
        raise ModelError(f"the {simulator} run did not read the {len(pairs)} source pairs (log {work}/run.log)")
    if not re.search(rf"^model_tb: {rows} rows written", log, re.MULTILINE):
        raise ModelError(f"the {simulator} run did not report {rows} rows (log {work}/run.log)")

    # READ BACK
    try:
        time, vectors = waveform.load(output_path, ["VSRC", "OUT", "CLK"])
    except waveform.MeasureError as error:
        raise ModelError(f"the {simulator} output is unreadable: {error}") from error
    if len(time) != rows:
        raise ModelError(f"{output_path}: {len(time)} rows, expected {rows}")
    return time, vectors["VSRC"], vectors["OUT"], vectors["CLK"]
