#!/usr/bin/env python3
"""Logic bench of the controller"""

import argparse
import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cases  # noqa: E402

BUILD = Path("build/logic")
RTL = "rtl/dabim_ctrl.sv"
BENCH = "tests/logic/tb_dabim_ctrl.sv"
RESET_BENCH = "tests/logic/tb_reset.sv"
RUN_LIMIT_S = 600


class CannotRun(Exception):
    pass


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    if result.returncode != 0:
        raise CannotRun(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(sources, output, parameters=()):
    command = ["iverilog", "-g2012", "-o", str(output)]
    for parameter in parameters:
        command += ["-P", parameter]
    run(command + list(sources))


def simulate(image, *plusargs):
    """Run one image, relay its report and return its summary figures."""
    output = run(["vvp", "-n", str(image), *plusargs])
    summary = None
    for line in output.splitlines():
        if line.startswith("summary "):
            summary = line
        elif "$finish" not in line:
            print(line, flush=True)
    if summary is None:
        raise CannotRun(f"{image} printed no summary\n{output}")
    return {name: int(value) for name, value in re.findall(r"(\w+) (-?\d+)", summary)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} not found")

    selected = [case for case in cases.CASES if not args.case or case.name in args.case]
    if not selected:
        raise CannotRun(f"no case named {', '.join(args.case)}")
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)

    # Compile one bench image for each J0 and set of nominal weights
    images = {}
    for key in sorted({(case.first, case.nominal) for case in selected}):
        first, nominal = key
        parameter = cases.nominal_parameter(nominal)
        name = f"j{first}"
        if nominal != cases.algorithm.NOMINAL:
            name += "_" + hashlib.sha1(parameter.encode()).hexdigest()[:8]
        images[key] = BUILD / f"tb_dabim_ctrl_{name}.vvp"
        print(f"compiling the bench for J0 {first}, nominal weights {', '.join(map(str, nominal))}", flush=True)
        compile_bench([RTL, BENCH], images[key], [f"tb_dabim_ctrl.J0={first}", f"tb_dabim_ctrl.NOMINAL={parameter}"])
    reset_image = BUILD / "tb_reset.vvp"
    print("compiling the reset test", flush=True)
    compile_bench([RTL, RESET_BENCH], reset_image)

    failures = 0
    for case in selected:
        directory = BUILD / case.name
        print(f"case {case.name}: {cases.write(case, ROOT / directory)}", flush=True)
        figures = simulate(images[(case.first, case.nominal)], f"+case={directory}", f"+scenario={case.scenario}")
        failures += figures["failures"]
        print(f"case {case.name}: {figures['failures']} failures", flush=True)

    print("reset test", flush=True)
    figures = simulate(reset_image)
    failures += figures["failures"]
    unknown = figures["unknown"]
    print(f"reset test: {figures['failures']} failures, {unknown} unknown output bits", flush=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (CannotRun, subprocess.TimeoutExpired, ValueError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        sys.exit(2)
