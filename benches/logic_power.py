"""Controller supply current estimated from the kit's Liberty energies."""

import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_MHZ = 1.0
ACTIVITY = 0.25           # output toggles a cycle, assumed for every cell (no gate-level activity yet)
WIRE_FF = 3.0             # estimated wire and pin load a net


def liberty_energies(text):
    """Per cell: leakage in pW, clock-pin energy a cycle and mean output energy a toggle, in pJ."""
    cells = {}
    for match in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        name = match.group(1)
        start = match.end()
        depth, k = 1, start
        while depth and k < len(text):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        body = text[start:k]
        leak = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", body)
        clock, output = [], []
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            pstart, depth, m = pin.end(), 1, pin.end()
            while depth and m < len(body):
                depth += {"{": 1, "}": -1}.get(body[m], 0)
                m += 1
            pbody = body[pstart:m]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pbody)
            energies = []
            for table in re.finditer(r"(rise|fall)_power\s*\([^)]*\)\s*\{[^}]*values\s*\(([^)]*)\)", pbody):
                numbers = [float(v) for v in re.findall(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", table.group(2))]
                if numbers:
                    energies.append(sum(numbers) / len(numbers))
            if not energies:
                continue
            if "clock : true" in pbody.replace("\t", " "):
                clock.append(2 * sum(energies) / len(energies))
            elif direction and direction.group(1) == "output":
                output.append(sum(energies) / len(energies))
        cells[name] = {
            "leakage_pw": float(leak.group(1)) if leak else 0.0,
            "clock_pj": sum(clock),
            "output_pj": sum(output) / len(output) if output else 0.0,
        }
    return cells


def synthesised_cells(workdir):
    """Cell counts of the controller mapped to the kit's cells by Yosys."""
    netlist = Path(workdir) / "ctrl.json"
    script = (f"read_slang {ROOT / 'rtl/dabim_ctrl.sv'}; synth -top dabim_ctrl; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"write_json {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, cwd=workdir,
                   env={**os.environ, "TMPDIR": "/tmp"}, stdout=subprocess.DEVNULL)
    design = json.loads(netlist.read_text())
    counts = {}
    for module in design["modules"].values():
        for cell in module["cells"].values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def estimate_ua(counts, energies, vddd):
    """Mean current: leakage, clock pins every cycle, outputs at the assumed activity."""
    power_uw = 0.0
    for name, count in counts.items():
        if name not in energies:
            raise ValueError(f"cell {name} is not in the Liberty file")
        cell = energies[name]
        per_cycle_pj = cell["clock_pj"] + ACTIVITY * (cell["output_pj"] + 0.5 * WIRE_FF * 1e-3 * vddd ** 2)
        power_uw += count * (cell["leakage_pw"] * 1e-6 + per_cycle_pj * CLOCK_MHZ)
    return power_uw / vddd


def controller_current_ua(vddd):
    energies = liberty_energies(LIBERTY.read_text())
    with tempfile.TemporaryDirectory() as workdir:
        counts = synthesised_cells(workdir)
    return estimate_ua(counts, energies, vddd)


if __name__ == "__main__":
    print(f"logic_estimate_ua = {controller_current_ua(1.2):.3f}")
