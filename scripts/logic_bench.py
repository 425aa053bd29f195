#!/usr/bin/env python3
"""Controller logic bench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from constraints import ConstraintError, input_timing  # noqa: E402

KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
KIT_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]
SOURCES = ["rtl/ctrl.sv", "benches/logic/macro_model.sv"]
CONSTRAINTS = "flow/ctrl/constraint.sdc"
MINIMUM_VERSION = 13

# Benches in run order, with the figures that each must print once
BENCHES = {
    "ctrl_tb": ("failures",),
    "reset_tb": ("failures", "unknown_outputs"),
}

# Datasheet input timing that each bench takes as parameters, by SDC variable
PARAMETERS = {
    "ctrl_tb": {"SETUP": "input_setup", "HOLD": "input_hold"},
    "reset_tb": {"HOLD": "input_hold"},
}

# The benches stop themselves after a fixed number of CLK4 cycles. The wall-clock limit
# only catches a zero-delay loop, which never lets the clock advance.
COMPILE_SECONDS = 120
RUN_SECONDS = 120
ECHOED_FAILURES = 20

FIGURE_LINE = re.compile(r"(\w+) = (\S*)")
TIMEOUT_LINE = re.compile(r"(\w+): timeout after (\d+) CLK4 cycles")


class BenchError(Exception):
    pass


def log(message):
    print(f"logic_bench: {message}", flush=True)


def read_output(bench, text):
    """Figures and failure lines that one bench printed; any other line is an error."""
    figures, failures, unknowns = {}, [], []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip():
            continue
        if match := TIMEOUT_LINE.fullmatch(line):
            raise BenchError(f"{bench} timed out after {match[2]} CLK4 cycles")
        if line.startswith("FAIL "):
            failures.append(line)
        elif line.startswith("UNKNOWN "):
            unknowns.append(line)
        elif line.startswith(f"{bench}: "):
            pass
        elif match := FIGURE_LINE.fullmatch(line):
            name, value = match.groups()
            if name not in BENCHES[bench]:
                raise BenchError(f"{bench} printed a figure {name!r} that it should not: {line!r}")
            if name in figures:
                raise BenchError(f"{bench} printed {name} twice")
            if not re.fullmatch(r"[0-9]+", value):
                raise BenchError(f"{bench} figure does not parse: {line!r}")
            figures[name] = int(value)
        else:
            raise BenchError(f"{bench} printed a line that does not parse: {line!r}")

    # Check the figures against the lines behind them
    for name in BENCHES[bench]:
        if name not in figures:
            raise BenchError(f"{bench} printed no '{name} = N' line")
    if figures["failures"] != len(failures):
        raise BenchError(f"{bench} printed {len(failures)} FAIL lines but failures = {figures['failures']}")
    if figures.get("unknown_outputs", 0) != len(unknowns):
        raise BenchError(f"{bench} printed {len(unknowns)} UNKNOWN lines but "
                         f"unknown_outputs = {figures.get('unknown_outputs', 0)}")
    return figures


def read_input_timing(text):
    """Input setup and hold in ns from the controller's SDC, by variable name."""
    try:
        setup, hold = input_timing(text)
    except ConstraintError as error:
        raise BenchError(f"{CONSTRAINTS}: {error}") from None
    return {"input_setup": setup, "input_hold": hold}


def summary(results):
    """The two figures: failures of both benches, and unknown output bits of the reset test."""
    for bench in BENCHES:
        if bench not in results:
            raise BenchError(f"no result from {bench}")
    failures = sum(results[bench]["failures"] for bench in BENCHES)
    return failures, results["reset_tb"]["unknown_outputs"]


def find_icarus():
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise BenchError("iverilog is not on PATH")
    runtime = Path(compiler).parent / "vvp"
    if not os.access(runtime, os.X_OK):
        raise BenchError(f"no vvp beside {compiler}")
    try:
        done = subprocess.run([compiler, "-V"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{compiler} -V failed: {error}") from None
    match = re.search(r"Icarus Verilog version (\d+)\.", done.stdout)
    if not match:
        raise BenchError(f"{compiler} -V gives no version: {done.stdout.strip()[:200]!r}")
    if int(match[1]) < MINIMUM_VERSION:
        raise BenchError(f"{compiler} is Icarus {match[1]}, and the benches need Icarus {MINIMUM_VERSION}")
    return compiler, str(runtime), match[1]


def input_files():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    kit = [Path(pdk) / KIT_VERILOG / name for name in KIT_FILES]
    project = [ROOT / name for name in SOURCES]
    benches = [ROOT / f"benches/logic/{bench}.sv" for bench in BENCHES] + [ROOT / "benches/logic/harness.svh"]
    for path in kit + project + benches:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return kit + project


def run_tool(argv, log_path, seconds, what):
    try:
        done = subprocess.run(argv, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        log_path.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise BenchError(f"{what} had not finished after {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from None
    log_path.write_text(done.stdout)
    return done


def run_bench(bench, compiler, runtime, files, folder, parameters=()):
    # Compile with the kit's functional cell models and the bench's timing parameters
    program = folder / f"{bench}.vvp"
    program.unlink(missing_ok=True)
    log(f"compiling {bench}")
    overrides = [f"-P{bench}.{name}={value!r}" for name, value in parameters]
    argv = [compiler, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", str(ROOT / "benches/logic"),
            "-s", bench, *overrides, "-o", str(program),
            *map(str, files), str(ROOT / f"benches/logic/{bench}.sv")]
    done = run_tool(argv, folder / f"{bench}.compile.log", COMPILE_SECONDS, f"compiling {bench}")
    if done.returncode != 0 or not program.is_file():
        errors = [line for line in done.stdout.splitlines() if "error" in line.lower()] or done.stdout.splitlines()
        raise BenchError(f"{bench} does not compile (exit {done.returncode}): {' | '.join(errors[:3])}; "
                         f"see {folder / f'{bench}.compile.log'}")
    if warnings := len(done.stdout.splitlines()):
        log(f"{bench} compiled with {warnings} lines of warnings in {folder / f'{bench}.compile.log'}")

    # Simulate and echo the bench's progress and its first failures
    log(f"running {bench}")
    log_path = folder / f"{bench}.log"
    done = run_tool([runtime, "-n", str(program)], log_path, RUN_SECONDS, f"simulating {bench}")
    echoed = 0
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench}: "):
            print(f"  {line}", flush=True)
        elif line.startswith(("FAIL ", "UNKNOWN ")):
            echoed += 1
            if echoed <= ECHOED_FAILURES:
                print(f"  {line}", flush=True)
    if echoed > ECHOED_FAILURES:
        log(f"{echoed - ECHOED_FAILURES} more failure lines in {log_path}")
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {bench}; see {log_path}")
    figures = read_output(bench, done.stdout)
    log(f"{bench}: " + ", ".join(f"{value} {name.replace('_', ' ')}" for name, value in figures.items()))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        compiler, runtime, version = find_icarus()
        files = input_files()
        timing = read_input_timing((ROOT / CONSTRAINTS).read_text())
        log(f"input setup {timing['input_setup']} ns and hold {timing['input_hold']} ns from {CONSTRAINTS}")
        folder.mkdir(parents=True, exist_ok=True)
        log(f"Icarus {version} from {compiler}, working in {folder}")
        results = {}
        for bench in BENCHES:
            parameters = [(name, timing[variable]) for name, variable in PARAMETERS[bench].items()]
            results[bench] = run_bench(bench, compiler, runtime, files, folder, parameters)
        failures, unknown_outputs = summary(results)
        log("the failures figure adds both benches' failures, and unknown_outputs is the reset test's")
    except (BenchError, OSError) as error:
        print(f"logic_bench: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
