"""Count 'timestep too small' stops of clkgen and the comparator over many clock offsets.

Usage: python3 -m sim.stop_census [RUNS] [VARIANT ...]

Variants: kit (the kit's models as they are); equal_rint, a private copy of the kit's
MOS parameters in build/ with the n device's gate interface resistance set to the p
device's; no_ign, a copy with the induced gate noise switched off (swign = 0). The
copies are a diagnosis of the stops only and no bench uses them. A suffix /clkgen
leaves the comparator out, /clkload puts 10 fF of wire on the clock input, and
/tmax<step> caps the transient step (for example kit/tmax1n), and /ladder gives the clock
source extra corners after each edge (the same waveform) so that the first steps after an
edge stay short; /fineladder also cuts each edge into 8 segments.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dolmen import kit

WORK = kit.ROOT / "build" / "stop_census"
PERIOD = 100e-9
STOP = 6e-6


def models(variant):
    """Header lines for a variant at tt."""
    head = kit.header("tt")
    if variant == "kit":
        return head
    parm = (kit.MODELS / "sg13g2_moslv_parm.lib").read_text().split("\n")
    if variant == "equal_rint":
        pmos_rint = None
        for line in parm[341:470]:
            found = re.search(r"rint *= *([0-9.e+-]+)", line)
            if found:
                pmos_rint = found.group(1)
        if pmos_rint is None:
            raise SystemExit("no rint found in the p device card")
        # n device card only (lines 61 to 188 of the parameter file)
        for k in range(60, 188):
            parm[k] = re.sub(r"rint( *)= *[0-9.e+-]+", rf"rint\g<1>= {pmos_rint}", parm[k])
    elif variant == "no_ign":
        count = 0
        for k, line in enumerate(parm):
            parm[k], found = re.subn(r"swign( *)= *1\.0", r"swign\g<1>= 0.0", line)
            count += found
        if count == 0:
            raise SystemExit("no swign entry found")
    else:
        raise SystemExit(f"unknown variant {variant}")
    folder = WORK / f"models_{variant}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parm.lib").write_text("\n".join(parm))
    mod = (kit.MODELS / "sg13g2_moslv_mod.lib").read_text()
    mod = mod.replace(".include sg13g2_moslv_parm.lib", f".include {folder / 'parm.lib'}")
    (folder / "mod.lib").write_text(mod)
    corner = (kit.MODELS / "cornerMOSlv.lib").read_text()
    corner = re.sub(r"\.include (sg13g2_\S+)", lambda m: f".include {kit.MODELS / m.group(1)}", corner)
    corner = corner.replace(str(kit.MODELS / "sg13g2_moslv_mod.lib"), str(folder / "mod.lib"))
    (folder / "corner.lib").write_text(corner)
    return head.replace(str(kit.MODELS / "cornerMOSlv.lib"), str(folder / "corner.lib"))


def ladder_clock(delay, split=1):
    """The census clock as a repeating PWL with corners 0.2, 0.6, 1.4, 3 and 6 ns after each edge,
    and each 2 ns edge cut into split equal segments."""
    points = []
    for start, level in ((0.0, 0.0), (50e-9, 1.0)):
        points += [(start + 2e-9 * k / split, level + (1.0 - 2 * level) * k / split) for k in range(split)]
        points.append((start + 2e-9, 1.0 - level))
        points += [(start + 2e-9 + step, 1.0 - level) for step in (0.2e-9, 0.6e-9, 1.4e-9, 3e-9, 6e-9)]
    points.append((PERIOD, 0.0))
    text = " ".join(f"{time:.4g} {{vdd*{level:g}}}" for time, level in points)
    return f"pwl({text}) r=0 td={delay:.6g}"


def deck(head, index, comparator=True, clock_load=False, max_step="20n", ladder=0):
    delay = 20e-9 + index * 13.7e-15
    split = ((index % 7) - 3) * 1e-3
    cells = kit.ROOT / "cells"
    comparator_lines = f"""VCP cp 0 {0.6 + split / 2}
VCN cn 0 {0.6 - split / 2}
XCMP cp cn latch bit bitb vdd 0 comparator
XCB bit 0 cap_cmim w=5u l=5u
"""
    ic_comparator = " v(xcmp.q)={vdd} v(xcmp.qb)=0"
    return f"""* clkgen and comparator stop census {index}
{head}
.include {cells / 'clkgen.spice'}
.include {cells / 'comparator.spice'}
.option reltol=1e-3 method=gear rshunt=1e11
VDD vdd 0 {{vdd}}
VCLK clksrc 0 {ladder_clock(delay, ladder) if ladder else f"pulse(0 {{vdd}} {delay} 2n 2n 48n {PERIOD})"}
RCLK clksrc clk 100
{"XCLK clk 0 cparasitic c=10f" + chr(10) if clock_load else ""}XDUT clk p1 p1b p1d p1db p2 p2b p2d p2db latch vdd 0 clkgen
XL1 p1 0 cap_cmim w=9.95u l=9.95u
XL2 p1d 0 cap_cmim w=9.95u l=9.95u
XL3 p2 0 cap_cmim w=9.95u l=9.95u
XL4 p2d 0 cap_cmim w=9.95u l=9.95u
XL5 p1b 0 cap_cmim w=4.4u l=4.4u
XL6 p1db 0 cap_cmim w=4.4u l=4.4u
XL7 p2b 0 cap_cmim w=4.4u l=4.4u
XL8 p2db 0 cap_cmim w=4.4u l=4.4u
{comparator_lines if comparator else ""}.ic v(xdut.ph1)=0 v(xdut.ph2)={{vdd}}{ic_comparator if comparator else ""}
.control
tran 20n {STOP} 0 {max_step}
.endc
.end
"""


def run_one(folder, index, head, circuit):
    path = folder / f"run{index}.sp"
    max_step = circuit[4:] if circuit.startswith("tmax") else "20n"
    path.write_text(deck(head, index, circuit != "clkgen", circuit == "clkload", max_step,
                         {"ladder": 1, "fineladder": 8}.get(circuit, 0)))
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=900, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = proc.stdout + proc.stderr
    (folder / f"run{index}.log").write_text(log)
    if "timestep too small" in log.lower():
        return "stop"
    if "No. of Data Rows" not in log or proc.returncode != 0:
        return "error"
    return "ran"


def census(variant, runs):
    folder = WORK / variant.replace("/", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    model_variant, _, circuit = variant.partition("/")
    if circuit not in ("", "clkgen", "clkload", "ladder", "fineladder") and not re.fullmatch(r"tmax[0-9.]+[pn]", circuit):
        raise SystemExit(f"unknown circuit variant {circuit}")
    head = models(model_variant)
    workers = int(os.environ.get("CENSUS_WORKERS", "2"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda k: run_one(folder, k, head, circuit), range(runs)))
    edges = int(STOP / PERIOD) * 2
    stops, errors = results.count("stop"), results.count("error")
    print(f"{variant}: {stops} of {runs} runs stopped ({runs * edges} clock edges), {errors} failed otherwise")
    return errors


def main(argv):
    runs = int(argv[1]) if len(argv) > 1 else 60
    variants = argv[2:] or ["kit", "equal_rint"]
    errors = sum(census(variant, runs) for variant in variants)
    if errors:
        raise SystemExit(f"{errors} runs failed without a stop")


if __name__ == "__main__":
    main(sys.argv)
