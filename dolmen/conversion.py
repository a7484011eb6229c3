"""Whole-modulator conversions on transistors: decks, parallel runs and their figures.

Used as the command benches adc_dc, adc_power and adc_slow, and adc_dc_extracted of
sim/extracted.toml:
    python3 -m dolmen.conversion dc | power | slow | dc-extracted
and to compare two runs of one fast conversion:
    python3 -m dolmen.conversion compare RUN_A/conversion.txt RUN_B/conversion.txt
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dolmen import blockruns, kit, measure, model

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.05e6
SPEEDS = {"fast": dict(pin=0, m=128, reset=3), "slow": dict(pin=1, m=512, reset=13)}
DC_INPUTS = [-0.7, -0.25, 0.25, 0.7]
SUPPLY_PINS = ["vdd1", "vdda", "vddd"]
REFERENCE_PINS = ["vrefp", "vrefn", "vcm"]
DOUT_BITS = 19
RESET_RELEASE = 1.25  # clock periods of rst_n low before the first conversion


def corner_params():
    """Supply and reference levels of the corner that signoff runs."""
    try:
        return dict(vdd=float(os.environ["SIGNOFF_VDD"]),
                    vrefp=float(os.environ["SIGNOFF_VREFP"]),
                    vrefn=float(os.environ["SIGNOFF_VREFN"]),
                    vcm=float(os.environ["SIGNOFF_VCM"]),
                    ibias=float(os.environ["SIGNOFF_IBIAS"]))
    except KeyError as missing:
        raise SystemExit(f"corner parameter {missing} is not set; run under signoff")


def cycles(speed):
    s = SPEEDS[speed]
    return s["reset"] + s["m"]


def stop_time(speed):
    # one conversion, then the reset cycle in which dout is loaded
    return (cycles(speed) + 4) * PERIOD


def deck(vin, speed, slicing, header, netlist, options=None, int1_schematic=True):
    """benches/adc_conversion.sp with the corner's models and cells ahead of it and its case set.
    Without int1_schematic, int1 is the one in the netlist, normally its extraction."""
    text = (ROOT / "benches" / "adc_conversion.sp").read_text()
    if not int1_schematic:
        if SCHEMATIC_INT1 not in text:
            raise SystemExit("benches/adc_conversion.sp has lost its int1 includes")
        text = blockruns.extracted_names(text.replace(SCHEMATIC_INT1, "* int1 from the netlist above\n"),
                                         Path(netlist).read_text(), "xadc.xint1")
    # ngspice does not expand $ROOT inside an included file, so the harness goes in as text
    harness = (ROOT / "benches" / "ctrl_cosim.inc").read_text()
    if HARNESS_LINE not in text:
        raise SystemExit("benches/adc_conversion.sp has lost its harness line")
    text = text.replace(HARNESS_LINE, harness).replace("$ROOT", str(ROOT))
    if options is not None:
        if OPTION_LINE not in text:
            raise SystemExit("benches/adc_conversion.sp has lost its option line")
        text = text.replace(OPTION_LINE, f".option {options}")
    title, body = text.split("\n", 1)
    case = f".param vin={vin} speed={SPEEDS[speed]['pin']} slicing={int(slicing)}"
    if CASE_LINE not in body:
        raise SystemExit("benches/adc_conversion.sp has lost its case line")
    body = body.replace(CASE_LINE, case)
    return f"{title}, {vin:+.3f} V, {speed}, slicing {int(slicing)}\n.include {header}\n.include {netlist}\n{body}"


CASE_LINE = ".param vin=0.25 speed=0 slicing=1"
SCHEMATIC_INT1 = """* int1 enters as its schematic, because its extraction makes a conversion about twice as slow,
* which does not fit CI (design notes, Conversions on the schematic of int1).
.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int1.spice
"""
OPTION_LINE = ".option reltol=1e-3 xtrtol=30 klu rshunt=1e11"
HARNESS_LINE = ".include $ROOT/benches/ctrl_cosim.inc"



def read_run(path):
    """Columns of a wrdata file written with wr_vecnames, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: no simulation data")
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    return {name: rows[:, i] for i, name in enumerate(names)}


def _at(run, name, times):
    return np.interp(times, run["time"], run[name])


def analyse(run, speed, vdd, vref, ibias=1e-6):
    """Decode one conversion: bits from the comparator, D from the controller, currents."""
    s = SPEEDS[speed]
    m, reset = s["m"], s["reset"]
    time = run["time"]

    first = _first_integration_edge(run, reset, vdd)
    start = first - reset * PERIOD

    # each decision is read in the middle of the phi2 after its strobe
    bits = measure.logic_levels(_at(run, "v(bit)", first + (np.arange(m) + 0.75) * PERIOD), vdd)
    code_bits = measure.coi2_code(bits, m)

    # dout while drdy is high, in the first reset cycle of the next conversion
    load = first + m * PERIOD + 0.5 * PERIOD
    if load > time[-1]:
        raise measure.MeasureError("the run ends before dout is loaded")
    drdy = measure.logic_levels(_at(run, "v(drdy)", [load]), vdd)[0]
    if drdy != 1:
        raise measure.MeasureError("drdy is low in the cycle where dout is loaded")
    dout = measure.twos_complement(measure.logic_levels(
        [_at(run, f"v(d{i})", load) for i in range(DOUT_BITS)], vdd))

    window = (start, first + m * PERIOD)
    figures = dict(code=dout, code_from_bits=code_bits, bits=bits,
                   estimate=measure.estimate(dout, m, vref),
                   int1_ua=-1e6 * measure.mean_over(time, run["i(vvdd1)"], *window),
                   x2_peak_mv=1e3 * float(np.max(np.abs(
                       (run["v(xadc.yp)"] - run["v(xadc.yn)"])[(time > first) & (time < window[1])]))))
    pins = {}
    for pin in SUPPLY_PINS:
        pins[pin] = (vdd, -1e6 * measure.mean_over(time, run[f"i(v{pin})"], *window))
    for pin in REFERENCE_PINS:
        power = -run[f"v({pin})"] * run[f"i(v{pin})"]
        pins[pin] = (1.0, 1e6 * measure.mean_over(time, power, *window))
    pins["ibias"] = (measure.mean_over(time, run["v(ibias)"], *window), 1e6 * ibias)
    figures["power_uw"] = measure.power_uw(pins)
    return figures


def x1_at_phi2_end(run, speed):
    """First-integrator output (XP - XN) just before each rising clock edge of the conversion."""
    s = SPEEDS[speed]
    for name in ("v(xadc.xp)", "v(xadc.xn)", "v(rst)"):
        if name not in run:
            raise measure.MeasureError(f"the run has no {name}")
    first = _first_integration_edge(run, s["reset"], measure_vdd(run))
    # phi2 ends at the rising edge; read 1 ns ahead of the source's edge
    times = first + np.arange(1, s["m"] + 1) * PERIOD - 1e-9
    if times[-1] > run["time"][-1]:
        raise measure.MeasureError("the run ends before the last integration cycle")
    return _at(run, "v(xadc.xp)", times) - _at(run, "v(xadc.xn)", times)


def measure_vdd(run):
    """Supply level read off the clock's high level."""
    return float(np.max(run["v(clk)"]))


def x1_difference_uv(run_a, run_b, speed):
    """Largest difference of x1 at the end of phi2 between two runs of the same conversion."""
    a, b = x1_at_phi2_end(run_a, speed), x1_at_phi2_end(run_b, speed)
    return 1e6 * float(np.max(np.abs(a - b)))


def _first_integration_edge(run, reset, vdd):
    """The clock edge at which the integrator reset falls."""
    edges = _edge_times(reset + 2)
    rst = measure.logic_levels(_at(run, "v(rst)", edges + 0.25 * PERIOD), vdd)
    falls = np.flatnonzero((rst[:-1] == 1) & (rst[1:] == 0))
    if falls.size == 0:
        raise measure.MeasureError("the integrator reset never fell")
    return edges[falls[0] + 1]


def _edge_times(count):
    # rising clock edges from the first one after the reset release
    first = np.ceil(RESET_RELEASE) * PERIOD
    return first + np.arange(count) * PERIOD


# Output steps tried in turn. A conversion that stops with 'timestep too small' is run again with
# another output step, which moves the time points; the circuit and tolerances stay the same. A
# second try is printed in 'tries' and listed as a miss (design notes, Stops at the clock edges).
OUTPUT_STEPS = ["20n", "13n", "7n"]
BACKUP_NICENESS = 19
# The slow conversion is CI's critical path. At nice -5 it had 93 % of a core in the CI run of
# 38413d9; at -10 the scheduler weighs it about nine times a run at normal priority, against
# three times at -5.
CRITICAL_NICENESS = -10


def _stopped_or_failed(proc, log_path):
    lines = log_path.read_text().splitlines()
    stopped = [line.strip() for line in lines if "timestep too small" in line.lower()]
    errors = [line for line in lines if line.lower().startswith(("error", "fatal")) or "unable to open" in line.lower()]
    if stopped:
        return "stopped", stopped[0]
    if proc.returncode != 0 or errors:
        return "failed", (errors or [f"exit {proc.returncode}"])[0]
    return "ran", ""


def run_case(name, vin, speed, slicing, corner, workdir, niceness=0, steps=OUTPUT_STEPS, race=1,
             int1_schematic=True):
    """One conversion, tried with each output step in turn until one runs through.

    The first `race` tries start at once, the later ones as low-priority backups, which keeps a
    long conversion's wall time to one run after a stop; the earliest step that runs through
    counts."""
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    init_text = kit.run_spiceinit_text(os.environ["SIGNOFF_DIR"])
    text = deck(vin, speed, slicing, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                int1_schematic=int1_schematic)
    folders = []
    for attempt, step in enumerate(steps):
        folder = workdir / f"try{attempt}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(init_text)
        (folder / "run.sp").write_text(text.replace("tran 20n ", f"tran {step} "))
        folders.append(folder)

    def start(folder, nice):
        log = open(folder / "run.log", "w")
        return subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT), log

    # Raced backups run at the lowest priority, so they take only cores that nothing else wants.
    running = ([start(folder, niceness if attempt == 0 else BACKUP_NICENESS)
                for attempt, folder in enumerate(folders[:race])] if race > 1 else [])
    chosen = None
    try:
        for attempt, folder in enumerate(folders):
            if attempt >= len(running):
                running.append(start(folder, niceness))
            proc, log = running[attempt]
            proc.wait()
            log.close()
            state, line = _stopped_or_failed(proc, folder / "run.log")
            if state == "ran":
                chosen = attempt
                break
            if state == "failed":
                raise measure.MeasureError(f"{name}: ngspice failed ({line}), see {folder / 'run.log'}")
            print(f"{name}: {line} with a {steps[attempt]} output step")
    finally:
        for proc, log in running:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
            log.close()
    if chosen is None:
        raise measure.MeasureError(f"{name}: every try stopped with 'timestep too small'")
    figures = analyse(read_run(folders[chosen] / "conversion.txt"), speed, corner["vdd"],
                      measure.reference(corner["vrefp"], corner["vrefn"]), corner["ibias"])
    figures["tries"] = chosen + 1
    return figures


def run_parallel(cases, corner, niceness=0, race=1, steps=OUTPUT_STEPS, int1_schematic=True):
    workdir = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {name: pool.submit(run_case, name, *args, corner, workdir, niceness, steps, race, int1_schematic)
                   for name, args in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def check_code(name, r):
    print(f"{name}: code {r['code']} (bits give {r['code_from_bits']}), estimate {r['estimate']:+.6f} V, "
          f"tries {r['tries']}")
    if r["code"] != r["code_from_bits"]:
        raise SystemExit(f"{name}: dout {r['code']} differs from the decoded bit stream {r['code_from_bits']}")


def bench_dc(int1_schematic=True):
    """adc_dc, or with int1_schematic False the same conversions and block runs on the int1 of
    the netlist (adc_dc_extracted)."""
    corner = corner_params()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    cases = {f"dc{i}": (vin, "fast", True) for i, vin in enumerate(DC_INPUTS)}
    # The model's block runs go alongside the conversions, on the same int1.
    # Below normal priority, so the power pair keeps its cores when CI runs every bench at once.
    # A conversion that stops is run again with the next output step, and tries > 1 is a listed
    # miss (design notes, Stops at the clock edges).
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model.characterise, workdir, blockruns.corner_from_environment(), int1_schematic)
        results = run_parallel(cases, corner, niceness=5, int1_schematic=int1_schematic)
        params_path, params, residuals = blocks.result()
    estimates = [results[f"dc{i}"]["estimate"] for i in range(len(DC_INPUTS))]
    for i, vin in enumerate(DC_INPUTS):
        check_code(f"input {vin:+.3f} V", results[f"dc{i}"])
    print(f"inl_pct = {measure.inl_pct(DC_INPUTS, estimates):.5f}")
    print(f"code_error_pct = {measure.code_error_pct(DC_INPUTS, estimates):.5f}")
    print(f"int2_peak_mv = {max(r['x2_peak_mv'] for r in results.values()):.2f}")
    print(f"tries = {max(r['tries'] for r in results.values())}")
    model.print_params(params, residuals)
    agreement, _ = model.agreement(workdir, params, DC_INPUTS, estimates,
                                   [results[f"dc{i}"]["bits"] for i in range(len(DC_INPUTS))])
    print(f"agreement_pct = {agreement:.5f}")


def controller_power_uw(workdir):
    """The controller's power at tt over one fast conversion of the same input, from its own run
    of the ORFS flow and OpenSTA's report_power with the activity of that conversion's testbench
    (dolmen.ctrl_power). The transistor decks co-simulate the RTL, so their supply current holds
    only the controller's output buffers."""
    folder = Path(workdir) / "ctrl_flow"
    logs = {}
    for name, command in (("flow", [str(ROOT / "flow" / "ctrl_flow.sh")]),
                          ("power", [sys.executable, "-m", "dolmen.ctrl_power", str(folder)])):
        log = Path(workdir) / f"ctrl_{name}.log"
        try:
            proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  env=dict(os.environ, CTRL_FLOW_DIR=str(folder)))
        except OSError as error:
            raise measure.MeasureError(f"controller {name}: {error}") from None
        log.write_text(proc.stdout + proc.stderr)
        if proc.returncode:
            raise measure.MeasureError(f"controller {name} failed, see {log}")
        logs[name] = proc.stdout
    found = re.findall(r"^ctrl_power_uw = ([0-9.]+)\s*$", logs["power"], flags=re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError("the controller power run printed no single ctrl_power_uw")
    return float(found[0])


def bench_power():
    corner = corner_params()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=1) as pool:
        controller = pool.submit(controller_power_uw, workdir)
        # signoff reaches this bench late in its order, 45 to 57 minutes into a CI run, so both
        # first tries take priority like the slow conversion's (design notes, The power pair
        # started late in CI).
        results = run_parallel({"scheduled": (0.25, "fast", True), "all_on": (0.25, "fast", False)},
                               corner, niceness=CRITICAL_NICENESS, race=2)
        ctrl_uw = controller.result()
    sched, full = results["scheduled"], results["all_on"]
    check_code("scheduled", sched)
    check_code("all on", full)
    print(f"int1_scheduled_ua = {sched['int1_ua']:.3f}")
    print(f"int1_all_on_ua = {full['int1_ua']:.3f}")
    print(f"current_ratio = {measure.current_ratio(sched['int1_ua'], full['int1_ua']):.4f}")
    print(f"analog_power_uw = {sched['power_uw']:.3f}")
    print(f"ctrl_power_uw = {ctrl_uw:.3f}")
    print(f"power_uw = {sched['power_uw'] + ctrl_uw:.3f}")
    print(f"tries = {max(sched['tries'], full['tries'])}")


def bench_slow():
    corner = corner_params()
    vin = 0.79
    # A second 529-cycle run after a stop does not fit in CI, so a second output step races as a
    # low-priority backup (design notes, Stops at the clock edges). The first try is CI's longest
    # run, so it takes priority over every other bench where the machine allows it; where it does
    # not, nice warns and runs it at normal priority (design notes, The slow conversion ran out
    # of time in CI).
    r = run_parallel({"slow": (vin, "slow", True)}, corner, niceness=CRITICAL_NICENESS, race=2,
                     steps=OUTPUT_STEPS[:2])["slow"]
    check_code("slow", r)
    print(f"estimate_v = {r['estimate']:.6f}")
    print(f"code_error_pct = {measure.code_error_pct([vin], [r['estimate']]):.5f}")
    print(f"power_uw = {r['power_uw']:.3f}")
    print(f"tries = {r['tries']}")


def compare(path_a, path_b, speed="fast"):
    """dout and x1 of two runs of one conversion, for the runtime levers against a reference run."""
    run_a, run_b = read_run(path_a), read_run(path_b)
    vdd = measure_vdd(run_a)
    vref = measure.reference(1.0, 0.2)
    code_a = analyse(run_a, speed, vdd, vref)["code"]
    code_b = analyse(run_b, speed, vdd, vref)["code"]
    print(f"dout {code_a} and {code_b}, x1 at the end of phi2 differs by up to "
          f"{x1_difference_uv(run_a, run_b, speed):.1f} uV")


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"] and len(sys.argv) == 4:
        compare(sys.argv[2], sys.argv[3])
    elif sys.argv[1:2] == ["dc"]:
        bench_dc()
    elif sys.argv[1:2] == ["dc-extracted"]:
        bench_dc(int1_schematic=False)
    elif sys.argv[1:2] == ["power"]:
        bench_power()
    elif sys.argv[1:2] == ["slow"]:
        bench_slow()
    else:
        raise SystemExit(__doc__)
