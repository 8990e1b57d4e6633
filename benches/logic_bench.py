# ============================================================================
# logic_bench.py    Logic testbenches on the channel model, and reset test
# ============================================================================
import os
import re
import subprocess
import sys

from geopixelfront.logic import bench_counts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
RTL = "rtl/gpf_logic.sv"
CHANNEL_TB = "tests/logic/gpf_logic_channel_tb.sv"
RESET_TB = "tests/logic/gpf_logic_reset_tb.sv"

# (INJECTIONS, SETTLE) of each image. 127 and 256 are the defaults that the
# flow routes, and one injection a step is the transistor benches' build.
CHANNEL_SETS = [(1, 4), (3, 4), (4, 4), (64, 4), (127, 4)]
RESET_SETS = [(1, 256), (64, 1), (127, 256)]
RESET_RUNS = [[], ["+unknown_inputs"]]

FIGURE_LINE = re.compile(r"^\s*\w+\s*=")


class BenchError(Exception):
    pass


def compile_image(module, bench, injections, settle, folder):
    image = os.path.join(folder, f"{module}_i{injections}_s{settle}.vvp")
    if os.path.exists(image):
        os.remove(image)
    command = [IVERILOG, "-g2012", "-Wall", "-I", "tests/logic", "-s", module,
               f"-P{module}.INJECTIONS={injections}", f"-P{module}.SETTLE={settle}",
               "-o", image, RTL, bench]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"compile failed: {' '.join(command)}")
    return image


def simulate(image, plusargs, folder):
    """Runs one image; its log lands beside it, and its other lines go to stderr."""
    name = os.path.basename(image)[:-4] + "".join(arg.replace("+", "_") for arg in plusargs)
    result = subprocess.run([VVP, "-n", image, *plusargs], capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if not FIGURE_LINE.match(line):
            sys.stderr.write(f"{name}: {line}\n")
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"simulation of {name} failed with exit status {result.returncode}")
    return name, result.stdout


def run(folder):
    failures = 0
    unknown_outputs = 0

    for injections, settle in CHANNEL_SETS:
        image = compile_image("gpf_logic_channel_tb", CHANNEL_TB, injections, settle, folder)
        name, text = simulate(image, [], folder)
        try:
            checks, missed = bench_counts(text, "checks", "failures")
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        sys.stderr.write(f"{name}: {checks} checks, {missed} failed\n")
        failures += missed

    for injections, settle in RESET_SETS:
        image = compile_image("gpf_logic_reset_tb", RESET_TB, injections, settle, folder)
        for plusargs in RESET_RUNS:
            name, text = simulate(image, plusargs, folder)
            try:
                samples, unknown = bench_counts(text, "samples", "unknown_outputs")
                checks, missed = bench_counts(text, "checks", "failures")
            except ValueError as error:
                raise BenchError(f"{name}: {error}") from None
            sys.stderr.write(f"{name}: {samples} output samples, {unknown} unknown, "
                             f"{checks} quiet-code checks, {missed} failed\n")
            unknown_outputs += unknown
            failures += missed

    return failures, unknown_outputs


def main():
    os.chdir(ROOT)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    try:
        failures, unknown_outputs = run(folder)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
