#!/usr/bin/env python3
# ============================================================================
# run.py    Stock flow and sign-off figures of gpf_logic
# ============================================================================
import os
import pathlib
import shutil
import subprocess
import sys
import time

from geopixelfront import flow
from geopixelfront.logic import parameter_default, printed_count

ROOT = pathlib.Path(__file__).resolve().parent.parent

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
LOGIC = ROOT / "rtl" / "gpf_logic.sv"

# The kit's extraction rules are nominal only. Capacitance is scaled by the
# spread of its max and min rule sets, as sign-off extracts its corners.
CAPACITANCE = {"slow": 1.12, "fast": 0.88, "typical": 1.0}

# ----------------------------------------------------------------------------
# Routed netlist in operation
# ----------------------------------------------------------------------------

OPERATION_TB = ROOT / "flow" / "gpf_logic_operation_tb.sv"
OPERATION_SCOPE = "gpf_logic_operation_tb/dut"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
COMP_PULSE_EVERY = 100
CROSSING_NS = 307.7


def make(*targets, log=None):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", *targets]
    if log is None:
        return subprocess.run(command, check=True, capture_output=True, text=True).stdout
    with open(log, "w") as handle:
        return subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.stderr.write(f"flow: {message}\n")
    sys.exit(1)


def simulate_operation(netlist, folder, defaults):
    """VCD of the routed netlist after its search, from Icarus on the kit's cell models."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [models / name for name in CELL_MODELS]
    for path in [netlist, OPERATION_TB, *cells]:
        if not path.is_file():
            fail(f"missing {path}")
    folder.mkdir()
    image = folder / "operation.vvp"
    vcd = folder / "operation.vcd"

    # Every delay in the kit's models is zero, and Icarus cannot take some of
    # their specify paths, so the specify blocks are left out.
    compile_log = folder / "compile.log"
    with open(compile_log, "w") as handle:
        status = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "gpf_logic_operation_tb",
                                 "-o", str(image), str(OPERATION_TB), str(netlist), *map(str, cells)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not image.is_file():
        fail(f"the routed netlist did not compile, see {compile_log}", compile_log)

    simulation_log = folder / "simulation.log"
    with open(simulation_log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(image), f"+vcd={vcd}", f"+pulse_every={COMP_PULSE_EVERY}",
                                 f"+injections={defaults['INJECTIONS']}", f"+settle={defaults['SETTLE']}"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not flow.operation_passed(simulation_log.read_text()):
        fail(f"the simulation of the routed netlist failed, see {simulation_log}", simulation_log)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        fail(f"the simulation wrote no activity file {vcd}")
    try:
        crossings = printed_count(simulation_log.read_text(), "trim_crossings")
    except ValueError as error:
        fail(f"{error}, see {simulation_log}", simulation_log)
    return vcd, crossings


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME must name the stock flow")
    start = time.monotonic()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # The flow builds the logic with its default parameters.
    try:
        text = LOGIC.read_text()
        defaults = {name: parameter_default(text, name) for name in ("INJECTIONS", "SETTLE")}
    except (OSError, ValueError) as error:
        fail(f"{LOGIC}: {error}")

    # Stock flow
    flow_log = WORK / "flow.log"
    if make(log=flow_log) != 0:
        fail(f"the stock flow failed, see {flow_log}", flow_log)
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"]
    variables = flow.make_variables(make(*(f"print-{name}" for name in names)))
    missing = [name for name in names if not variables.get(name)]
    if missing:
        fail(f"the flow does not say {', '.join(missing)}")
    results = pathlib.Path(variables["RESULTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    reports = pathlib.Path(variables["REPORTS_DIR"])

    # Routing and antenna violations
    for report in (reports / "5_route_drc.rpt", reports / "drt_antennas.log", logs / "5_2_route.log"):
        if not report.exists():
            fail(f"missing {report}")
    violations = flow.route_violations((logs / "5_2_route.log").read_text())

    # Routed netlist in operation
    vcd, trim_crossings = simulate_operation(results / "6_final.v", WORK / "operation", defaults)

    # Parasitics at each corner
    sta = WORK / "sta"
    sta.mkdir()
    spef = (results / "6_final.spef").read_text()
    environment = dict(os.environ, GPF_RESULTS=str(results), GPF_SDC=str(ROOT / "flow" / "gpf_logic.sdc"),
                       GPF_LIB_SLOW=variables["SLOW_LIB_FILES"], GPF_LIB_FAST=variables["FAST_LIB_FILES"],
                       GPF_LIB_TYPICAL=variables["TYP_LIB_FILES"], GPF_VCD=str(vcd), GPF_VCD_SCOPE=OPERATION_SCOPE,
                       GPF_COMP_PULSE_EVERY=str(COMP_PULSE_EVERY))
    for corner, factor in CAPACITANCE.items():
        path = sta / f"{corner}.spef"
        path.write_text(flow.scale_capacitance(spef, factor))
        environment[f"GPF_SPEF_{corner.upper()}"] = str(path)

    # Slack, cells and power
    timer_log = sta / "report.log"
    with open(timer_log, "w") as handle:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow" / "report.tcl")],
                                cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"the timing session failed, see {timer_log}", timer_log)
    try:
        figures = flow.timer_figures(timer_log.read_text())
    except ValueError as error:
        fail(f"{error}, see {timer_log}")

    print(f"search_injections = {defaults['INJECTIONS']}")
    print(f"settle_crossings = {defaults['SETTLE']}")
    print(f"trim_crossings = {trim_crossings}")
    print(f"trim_time_us = {trim_crossings * CROSSING_NS * 1e-3:.1f}")
    print(f"worst_slack_ns = {flow.worst_slack(figures):.4f}")
    for name in flow.SLACKS + flow.GATE_SLACKS:
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"cell_count = {figures['cell_count']:.0f}")
    for name in ("switching_power_uw", "leakage_power_uw", "total_power_uw", "operation_power_uw"):
        print(f"{name} = {figures[name]:.4f}")
    sys.stderr.write(f"flow: {time.monotonic() - start:.0f} s of wall time\n")


if __name__ == "__main__":
    main()
