"""CPU time of a 10-cycle whole-circuit deck at one corner (default slow_cold).

Usage: python3 -m dolmen.timedeck [CORNER] [CYCLES]
"""

import resource
import subprocess
import sys
from pathlib import Path

from dolmen import conversion, kit

LEAVES = ["ota1", "refdac", "ota2", "adder", "comparator", "clkgen", "bias", "ctrlbuf"]


def deck_inputs(work, corner):
    """Model header and leaf cells for a conversion deck run outside signoff."""
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(kit.header(corner) + ".param vrefp=1.0 vrefn=0.2 vcm=0.6 ibias=1e-6\n"
                      + ".option reltol=1e-4 method=gear\n")
    netlist = work / "cells.spice"
    netlist.write_text("\n".join((kit.ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES))
    return header, netlist


def main(argv):
    corner = argv[1] if len(argv) > 1 else "slow_cold"
    count = int(argv[2]) if len(argv) > 2 else 10
    work = kit.ROOT / "build" / "timedeck" / corner
    header, netlist = deck_inputs(work, corner)
    text = conversion.deck(0.7, "fast", True, header, netlist)
    if "tran 20n $&tstop uic" not in text:
        raise SystemExit("benches/adc_conversion.sp has lost its tran line")
    text = text.replace("tran 20n $&tstop uic", f"tran 20n {count * conversion.PERIOD} uic")
    (work / "run.sp").write_text(text)
    (work / ".spiceinit").write_text(kit.spiceinit_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if proc.returncode != 0:
        raise SystemExit(f"ngspice failed, see {work / 'run.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    per_conversion = cpu / count * (conversion.cycles("fast") + 4)
    print(f"{count} cycles at {corner}: {cpu:.1f} CPU s, so {per_conversion / 60:.2f} CPU min "
          f"for one fast conversion (bound 5, plan 2.5)")
    (work / "cpu.txt").write_text(f"{cpu:.2f}\n")


if __name__ == "__main__":
    main(sys.argv)
