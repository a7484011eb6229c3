"""Count 'timestep too small' stops of the whole converter over short fast conversions at tt.

Usage: python3 -m sim.conversion_census RUNS CYCLES VARIANT [VARIANT ...]

Each run is benches/adc_conversion.sp at its own input (spread over +/-0.75 V), fast speed
with slicing, cut to CYCLES clock cycles. Variants: deck (the clock as committed), and
grid:START:END:STEP, which rewrites the clock with the deck's corners 2.2, 2.6 and 3.4 ns after
the start of each edge and more every STEP ns from START to END ns (same waveform, the corners
only bound the time steps), and corners:A,B,... with those extra corners instead of a grid
(corners:5,8 is the clock of the deck before the grid), and pre:A,B,... the deck's clock with
corners A, B ns before each edge start as well; prefine:S:E:D adds to pre:1,0.3,0.1 corners
every D ns from S to E ns after each edge start, on the ramp too, and fallfine:S:E:D the same
after falling edges only. Solver options after an @ are added to
the deck's option line (deck@chgtol=1e-16). A suffix /diag runs the diagnosis build
of the kit's PSP 103 (make psp-diag) and counts its evaluations with a terminal voltage beyond
4 V, by where they fall in the clock cycle.
"""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from dolmen import conversion, kit, timedeck

WORK = kit.ROOT / "build" / "conversion_census"
CLOCK = re.compile(r"vclk clk_source 0 pwl\(.*?\) r=0\n", re.S)


def clock(corners, before=(), fall_only=()):
    """The deck's 2 ns clock edges in eight segments, with extra corners after each edge start
    and, if given, before it."""
    def edge(offset, rising):
        start = 0.0 if rising else 1.0
        points = [(-ns, start) for ns in sorted(set(before), reverse=True) if offset]
        # corners on the ramp take its level, so the waveform stays the 2 ns trapezoid
        corners_here = set(corners) | (set() if rising else set(fall_only))
        ramp = sorted({k * 0.25 for k in range(9)} | {round(ns, 6) for ns in corners_here if 0 < ns < 2.0})
        points += [(ns, ns / 2 if rising else 1 - ns / 2) for ns in ramp]
        end = 1.0 if rising else 0.0
        points += [(ns, end) for ns in sorted(corners_here | {2.2, 2.6, 3.4}) if ns > 2.0]
        def at(ns):
            if offset == 0:
                return f"{ns:g}n"
            if ns < 0:
                return f"{{period/2-{-ns:g}e-9}}"
            return f"{{period/2+{ns:g}e-9}}" if ns else "{period/2}"
        return [(at(ns), level) for ns, level in points]

    rise_before = [(f"{{period-{ns:g}e-9}}", 0.0) for ns in sorted(set(before), reverse=True)]
    points = edge(0, True) + edge(1, False) + rise_before + [("{period}", 0.0)]
    words = [f"{time} {{{level:g}*vdd}}" for time, level in points]
    lines, line = [], "vclk clk_source 0 pwl("
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ") r=0")
    return "\n".join(lines) + "\n"


def variant_clock(variant):
    if variant == "deck":
        return None
    if variant.startswith("pre:"):
        try:
            before = [float(value) for value in variant[4:].split(",") if value]
        except ValueError:
            raise SystemExit(f"unknown variant {variant}")
        if not before:
            raise SystemExit(f"variant {variant} has no corners")
        return clock([4 + k for k in range(17)], before)
    found = re.fullmatch(r"(pre|fall)fine:([0-9.]+):([0-9.]+):([0-9.]+)", variant)
    if found:
        start, end, step = (float(value) for value in found.groups()[1:])
        count = int(round((end - start) / step))
        if count < 1:
            raise SystemExit(f"variant {variant} has no corners")
        fine = [round(start + k * step, 6) for k in range(count + 1)]
        grid = [4 + k for k in range(17)]
        if found.group(1) == "fall":
            return clock(grid, [1, 0.3, 0.1], fine)
        return clock(sorted(set(fine) | set(grid)), [1, 0.3, 0.1])
    if variant.startswith("corners:"):
        try:
            corners = [float(value) for value in variant[8:].split(",") if value]
        except ValueError:
            raise SystemExit(f"unknown variant {variant}")
        return clock(corners)
    found = re.fullmatch(r"grid:([0-9.]+):([0-9.]+):([0-9.]+)", variant)
    if not found:
        raise SystemExit(f"unknown variant {variant}")
    start, end, step = (float(value) for value in found.groups())
    count = int(round((end - start) / step))
    if count < 1:
        raise SystemExit(f"variant {variant} has no corners")
    return clock([start + k * step for k in range(count + 1)])


DIAG_OSDI = kit.ROOT / "build" / "psp_diag" / "psp103_diag.osdi"
WINDOWS = [("rise 0-4 ns", 0, 4), ("rise 4-20 ns", 4, 20), ("fall 0-4 ns", 476.19, 480.19),
           ("fall 4-20 ns", 480.19, 496.19)]


def wild_windows(log):
    """Diagnosis prints of wild evaluations, counted by clock window (the start at t = 0 left out)."""
    counts = dict.fromkeys([name for name, _, _ in WINDOWS] + ["elsewhere"], 0)
    for found in re.finditer(r"PSPWILD \S+ t=([0-9.e+-]+)", log):
        time = float(found.group(1))
        if time < 0.1 * conversion.PERIOD:
            continue
        phase = (time % conversion.PERIOD) * 1e9
        name = next((name for name, start, end in WINDOWS if start <= phase < end), "elsewhere")
        counts[name] += 1
    return counts


def spiceinit(diag):
    text = kit.spiceinit_text()
    if not diag:
        return text
    if not DIAG_OSDI.exists():
        raise SystemExit(f"{DIAG_OSDI} is missing; run make psp-diag")
    kit_osdi = str(kit.KIT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi")
    if kit_osdi not in text:
        raise SystemExit("the start-up lines have lost the kit's PSP 103")
    return text.replace(kit_osdi, str(DIAG_OSDI))


def run_one(folder, index, runs, cycles, text, diag=False):
    vin = -0.75 + 1.5 * index / max(runs - 1, 1)
    path = folder / f"run{index}"
    path.mkdir(exist_ok=True)
    (path / "run.sp").write_text(text.replace("VINPLACE", f"{vin:.4f}"))
    (path / ".spiceinit").write_text(spiceinit(diag))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(path / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"), timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = (path / "run.log").read_text()
    stop = re.search(r"timestep too small; time = ([0-9.e+-]+)", log, re.I)
    wild = wild_windows(log) if diag else None
    if stop:
        return "stop", float(stop.group(1)) / conversion.PERIOD, wild
    if proc.returncode != 0 or "No. of Data Rows" not in log:
        return "error", 0.0, wild
    points = re.search(r"Transient timepoints\s*=\s*([0-9]+)", log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return "ran", (cycles, cpu, int(points.group(1)) if points else 0), wild


def census(variant, runs, cycles):
    variant, _, suffix = variant.partition("/")
    if suffix not in ("", "diag"):
        raise SystemExit(f"unknown suffix /{suffix}")
    diag = suffix == "diag"
    label = variant + ("/diag" if diag else "")
    folder = WORK / (re.sub(r"[:,@=]", "_", variant) + ("_diag" if diag else ""))
    variant, _, extra = variant.partition("@")
    options = None
    if extra:
        if not re.fullmatch(r"([a-z]+=[0-9.e+-]+)(,[a-z]+=[0-9.e+-]+)*", extra):
            raise SystemExit(f"unknown options @{extra}")
        options = conversion.OPTION_LINE.split(" ", 1)[1] + " " + extra.replace(",", " ")
    header, netlist = timedeck.deck_inputs(folder, "tt")
    text = conversion.deck(0.0, "fast", True, header, netlist, options=options)
    text = text.replace(".param vin=0.0 ", ".param vin=VINPLACE ")
    if "VINPLACE" not in text or "tran 20n $&tstop uic" not in text:
        raise SystemExit("benches/adc_conversion.sp has lost its case or tran line")
    text = text.replace("tran 20n $&tstop uic", f"tran 20n {cycles * conversion.PERIOD:.6g} uic")
    replacement = variant_clock(variant)
    if replacement is not None:
        text, count = CLOCK.subn(replacement, text)
        if count != 1:
            raise SystemExit("benches/adc_conversion.sp has lost its clock source")
    workers = int(os.environ.get("CENSUS_WORKERS", "2"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda k: run_one(folder, k, runs, cycles, text, diag), range(runs)))
    stops = [cycle for state, cycle, _ in results if state == "stop"]
    ran = [value for state, value, _ in results if state == "ran"]
    errors = sum(state == "error" for state, _, _ in results)
    simulated = sum(stops) + sum(value[0] for value in ran)
    cpu = sum(value[1] for value in ran) / max(sum(value[0] for value in ran), 1)
    points = sum(value[2] for value in ran) / max(sum(value[0] for value in ran), 1)
    print(f"{label}: {len(stops)} of {runs} runs stopped over {simulated:.0f} cycles "
          f"(at cycles {', '.join(f'{cycle:.3f}' for cycle in stops) or 'none'}), {errors} failed otherwise; "
          f"runs that ran through: {cpu:.1f} CPU s and {points:.0f} time points a cycle")
    if diag:
        totals = {name: sum(wild[name] for _, _, wild in results) for name in results[0][2]}
        print(f"{label}: evaluations beyond 4 V: "
              + ", ".join(f"{name} {count}" for name, count in totals.items()))
    return errors


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    runs, cycles = int(argv[1]), int(argv[2])
    errors = sum(census(variant, runs, cycles) for variant in argv[3:])
    if errors:
        raise SystemExit(f"{errors} runs failed without a stop")


if __name__ == "__main__":
    main(sys.argv)
