#!/usr/bin/env python3
"""Stock flow of the controller"""

import argparse
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/logic"))

import cases  # noqa: E402
from benches import logic_power  # noqa: E402
from flow import reports  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
REPORT_TCL = ROOT / "flow/report.tcl"
GATE_WRAPPER = ROOT / "flow/gate_wrapper.sv"
LOGIC_BENCH = ROOT / "tests/logic/tb_dabim_ctrl.sv"
CELL_MODELS = (KIT_CELLS / "verilog/sg13g2_stdcell.v", KIT_CELLS / "verilog/sg13g2_udp.v")

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
LIBERTY = {
    "slow": KIT_CELLS / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_CELLS / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": KIT_CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
}
CORES = 4
STAGE_LIMIT_S = 1800
REPORT_LIMIT_S = 600
VDDD = 1.2
ACTIVITY_CASE = "typical"


class CannotRun(Exception):
    pass


def run(command, log, env=None, limit=STAGE_LIMIT_S):
    """Run one command with its output in a log, and fail on a non-zero exit."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   env={**os.environ, **(env or {})}, start_new_session=True)
        try:
            returncode = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # Stop the tools that make started as well, not make alone
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CannotRun(f"{command[0]} ran past {limit} s, see {log}") from None
    if returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise CannotRun(f"{command[0]} exited {returncode}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def run_flow(work):
    """Run the stock flow stage by stage into work; return wall and CPU seconds."""
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    make = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    for stage in STAGES:
        begun = time.monotonic()
        run(make + [stage], work / f"make_{stage}.log")
        print(f"stage {stage}: done in {time.monotonic() - begun:.0f} s", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime
    return time.monotonic() - start_wall, cpu


def simulate_gates(results, work):
    """Run the logic bench's typical case on the routed netlist and dump its activity."""
    folder = work / "activity"
    folder.mkdir(parents=True, exist_ok=True)

    # Rename the netlist's module so that the wrapper can take the bench's parameter
    netlist = (results / "6_final.v").read_text()
    netlist, renamed = re.subn(r"^module dabim_ctrl\s*\(", "module dabim_ctrl_gates(", netlist,
                               flags=re.MULTILINE)
    if renamed != 1:
        raise CannotRun(f"6_final.v: found {renamed} modules named dabim_ctrl")
    (folder / "gates.v").write_text(netlist)

    # Write the case and compile the bench around the netlist
    case = next((case for case in cases.CASES if case.name == ACTIVITY_CASE), None)
    if case is None:
        raise CannotRun(f"the logic bench has no case {ACTIVITY_CASE}")
    print(f"activity: case {case.name}, {cases.write(case, folder / case.name)}", flush=True)
    image = folder / "bench.vvp"
    models = [argument for model in CELL_MODELS for argument in ("-l", str(model))]
    run(["iverilog", "-g2012", "-s", "tb_dabim_ctrl", "-o", str(image), str(folder / "gates.v"),
         str(GATE_WRAPPER), *models, str(LOGIC_BENCH)], folder / "compile.log")

    # Simulate, and take the bench's verdict with the activity
    vcd = folder / "activity.vcd"
    log = run(["vvp", "-n", str(image), f"+case={folder / case.name}", f"+vcd={vcd}"],
              folder / "simulate.log")
    summary = re.findall(r"^summary failures (\d+)$", log, re.MULTILINE)
    if len(summary) != 1:
        raise CannotRun(f"the gate-level bench printed no summary, see {folder / 'simulate.log'}")
    if not vcd.is_file():
        raise CannotRun("the gate-level bench wrote no VCD")
    failures = int(summary[0])
    print(f"activity: routed netlist, {failures} failures in the logic bench", flush=True)
    return vcd, failures


def report(corner, kind, results, work, vcd=None):
    """One OpenROAD session with one corner's Liberty loaded; return its log."""
    env = {
        "FLOW_CORNER": corner,
        "FLOW_LIBERTY": str(LIBERTY[corner]),
        "FLOW_ODB": str(results / "6_final.odb"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(SDC),
        "FLOW_REPORT": kind,
    }
    if vcd is not None:
        env.update(FLOW_VCD=str(vcd), FLOW_VCD_SCOPE="tb_dabim_ctrl/dut/gates")
    log = run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(REPORT_TCL)],
              work / f"report_{kind}_{corner}.log", env=env, limit=REPORT_LIMIT_S)
    print(f"report: {kind} at the {corner} corner", flush=True)
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder, by default $SIGNOFF_DIR")
    parser.add_argument("--reuse", action="store_true", help="report on the flow already in the work folder")
    args = parser.parse_args()

    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        raise CannotRun("give a work folder or set SIGNOFF_DIR")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/ihp-sg13g2/dabim_ctrl/base"
    drc_report = work / "reports/ihp-sg13g2/dabim_ctrl/base/5_route_drc.rpt"

    # Run the flow
    if not args.reuse:
        wall, cpu = run_flow(work)
        print(f"flow: {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min on {CORES} cores", flush=True)

    # Time both corners, one at a time
    slacks = {}
    for corner in ("slow", "fast"):
        slacks[corner] = reports.corner_slacks(report(corner, "timing", results, work))
        print(f"{corner}: setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns",
              flush=True)
    setup, hold = reports.worst_slacks(slacks)

    # Count routing and antenna violations
    if not drc_report.is_file():
        raise CannotRun(f"no DRC report from the detailed router: {drc_report}")
    drc = reports.drc_violations(drc_report.read_text(errors="replace"))

    # Report power, area and antennas at the typical corner with the bench's activity
    vcd, gate_failures = simulate_gates(results, work)
    typical = report("typical", "power", results, work, vcd)
    antennas = reports.antenna_violations(typical)
    area = reports.cell_area_um2(typical)
    power_uw = reports.total_power_w(typical) * 1e6

    # Estimate the current from Liberty as the supply bench does
    estimate_ua = logic_power.controller_current_ua(VDDD)

    # Print the figures
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.3f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"current_ua = {power_uw / VDDD:.3f}")
    print(f"logic_estimate_ua = {estimate_ua:.3f}")
    print(f"gate_failures = {gate_failures}")
    if gate_failures:
        raise CannotRun("the routed netlist fails the logic bench, so its activity is not the controller's")


if __name__ == "__main__":
    try:
        main()
    except (CannotRun, ValueError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        sys.exit(2)
