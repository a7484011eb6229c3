"""Controller power at the typical corner over one fast conversion, from its routed netlist.

    python3 -m dolmen.ctrl_power [FLOW_FOLDER]      (after make ctrl-flow)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from dolmen import measure

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "results/ihp-sg13g2/ctrl/base"
TYPICAL_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = "platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v"

# The input and loop of rtl/tb/ctrl_power_tb.v, as in the scheduled run of adc_power
VIN = 0.25
VREF = 0.96
M = 128

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
ROW = re.compile(rf"^(\w+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%\s*$")


class PowerError(Exception):
    pass


def dout_of(log):
    """The one code that the testbench printed."""
    codes = re.findall(r"^dout = (-?\d+)\s*$", log, flags=re.MULTILINE)
    if len(codes) != 1:
        raise PowerError(f"expected one dout in the testbench log, found {len(codes)}")
    return int(codes[0])


def power_table(text):
    """report_power's groups in watts: {group: (internal, switching, leakage, total)}."""
    table = {}
    for line in text.splitlines():
        row = ROW.match(line.strip())
        if row and row.group(1) in GROUPS:
            table[row.group(1)] = tuple(float(row.group(index)) for index in range(2, 6))
    if "Total" not in table or not {"Sequential", "Combinational", "Clock"} <= table.keys():
        raise PowerError("report_power printed no complete table")

    for name, (internal, switching, leakage, total) in table.items():
        if min(internal, switching, leakage) < 0:
            raise PowerError(f"{name} has a negative power")
        if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-15:
            raise PowerError(f"{name} does not add up to its total")
    parts = sum(row[3] for name, row in table.items() if name != "Total")
    if abs(parts - table["Total"][3]) > 1e-3 * table["Total"][3] + 1e-15:
        raise PowerError("the groups do not add up to the total")
    if table["Total"][3] <= 0:
        raise PowerError("the total power is not positive")
    return table


def annotated(text):
    """Pins annotated from the VCD; every pin must be."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if not vcd or not missing:
        raise PowerError("the activity annotation report is missing")
    if int(missing.group(1)) or not int(vcd.group(1)):
        raise PowerError(f"{missing.group(1)} pins have no activity from the VCD")
    return int(vcd.group(1))


def _run(command, folder, log, env=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"{command[0]}: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise PowerError(f"{command[0]} failed, see {folder / log}")
    return result.stdout


def simulate(netlist, folder, flow_home):
    """One conversion on the RTL and on the routed netlist; both must give the same code."""
    bench = ROOT / "rtl/tb/ctrl_power_tb.v"
    codes = {}
    for name, sources, generation in (
            ("rtl", [ROOT / "rtl/ctrl.sv"], "-g2012"),
            # The netlist names a port bit, which SystemVerilog reserves
            ("gate", [netlist, flow_home / CELL_MODELS], "-g2005")):
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        _run(["iverilog", generation, f"-I{ROOT / 'rtl'}", "-s", "ctrl_power_tb", "-o", "bench.vvp",
              str(bench), *map(str, sources)], run, "compile.log")
        codes[name] = dout_of(_run(["vvp", "-n", "bench.vvp"], run, "run.log"))
    if codes["rtl"] != codes["gate"]:
        raise PowerError(f"the netlist gave dout {codes['gate']} where the RTL gave {codes['rtl']}")
    if abs(measure.estimate(codes["gate"], M, VREF) - VIN) > 2e-3:
        raise PowerError(f"dout {codes['gate']} does not decode to {VIN} V")
    return codes["gate"], folder / "gate/ctrl.vcd"


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else ROOT / "build/ctrl_flow").resolve()
    results = work / RESULTS
    folder = work / "power"
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise PowerError(f"{results / name} is missing; run make ctrl-flow first")
        code, vcd = simulate(results / "6_final.v", folder, flow_home)
        env = dict(os.environ, CTRL_RESULTS=str(results), CTRL_SDC=str(ROOT / "flow/ctrl.sdc"),
                   CTRL_VCD=str(vcd), TYP_LIB=str(flow_home / TYPICAL_LIB))
        report = _run(["sta", "-no_init", "-exit", str(ROOT / "flow/power.tcl")], folder, "power.log", env)
        pins = annotated(report)
        table = power_table(report)
    except (KeyError, PowerError) as error:
        print(f"ctrl_power: {error}", file=sys.stderr)
        return 1

    internal, switching, leakage, total = table["Total"]
    print(f"dout = {code}")
    print(f"annotated_pins = {pins}")
    print(f"ctrl_internal_uw = {internal * 1e6:.3f}")
    print(f"ctrl_switching_uw = {switching * 1e6:.3f}")
    print(f"ctrl_leakage_uw = {leakage * 1e6:.4f}")
    print(f"ctrl_clock_uw = {table['Clock'][3] * 1e6:.3f}")
    print(f"ctrl_power_uw = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
