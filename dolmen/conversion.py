"""Whole-modulator conversions on transistors: decks, parallel runs and their figures.

Used as the command benches adc_dc, adc_power and adc_slow:
    python3 -m dolmen.conversion dc | power | slow
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dolmen import kit, measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.05e6
SPEEDS = {"fast": dict(pin=0, m=128, reset=3), "slow": dict(pin=1, m=512, reset=13)}
DC_INPUTS = [-0.7, -0.25, 0.25, 0.7]
LEVELS = ["int1_slice", "int1", "int2", "adc"]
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


def saved_nodes():
    nodes = ["v(clk)", "v(bit)", "v(rst)", "v(drdy)", "v(xadc.yp)", "v(xadc.yn)"]
    nodes += [f"v(d{i})" for i in range(DOUT_BITS)]
    nodes += [f"v(en{i})" for i in range(4)]
    nodes += [f"i(v{p})" for p in SUPPLY_PINS]
    nodes += [f"v({p})" for p in REFERENCE_PINS] + [f"i(v{p})" for p in REFERENCE_PINS]
    nodes += ["v(ibias)"]
    return nodes


def stimulus(vin, speed, slicing, corner):
    """Sources of one conversion: supplies, references, input, clock and controller pins."""
    vdd = corner["vdd"]
    release = RESET_RELEASE * PERIOD
    return f"""
* supplies
vvdd1 vdd1 0 {vdd}
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* references and bias through their source impedances
vvrefp vrefp_source 0 {corner['vrefp']}
rrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 {corner['vrefn']}
rrefn vrefn_source vrefn 100
vvcm vcm_source 0 {corner['vcm']}
rcm vcm_source vcm 100
ibias 0 ibias {corner['ibias']}

* input through 1 kohm per side
vinp inp_source 0 {corner['vcm'] + vin / 2}
rinp inp_source inp 1k
vinn inn_source 0 {corner['vcm'] - vin / 2}
rinn inn_source inn 1k

* clock with 2 ns edges through 100 ohm, phi1 in the high half
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})
rclk clk_source clk 100

* controller pins
vrstn rst_n 0 pwl(0 0 {release} 0 {release + 2e-9} {vdd})
vspeed speed 0 {SPEEDS[speed]['pin'] * vdd}
vslicing slicing 0 {vdd if slicing else 0}
"""


def deck(vin, speed, slicing, corner, header, netlist, data="conversion.txt"):
    includes = "\n".join(f".include {ROOT}/cells/{level}.spice" for level in LEVELS)
    harness = (ROOT / "benches" / "ctrl_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    return f"""* dolmen-slice conversion, {vin:+.3f} V, {speed}, slicing {int(slicing)}
.include {header}
.include {netlist}
.option reltol=1e-3 rshunt=1e11
{includes}
{harness}
{stimulus(vin, speed, slicing, corner)}
xadc inp inn vrefp vrefn vcm ibias clk rst null en0 en1 en2 en3 bit vdd1 vdda vddd 0 adc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved_nodes())}
tran 20n {stop_time(speed)} uic
wrdata {data} {' '.join(saved_nodes())}
.endc
.end
"""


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

    # first integration cycle: the clock edge at which the integrator reset falls
    edges = _edge_times(reset + 2)
    rst = measure.logic_levels(_at(run, "v(rst)", edges + 0.25 * PERIOD), vdd)
    falls = np.flatnonzero((rst[:-1] == 1) & (rst[1:] == 0))
    if falls.size == 0:
        raise measure.MeasureError("the integrator reset never fell")
    first = edges[falls[0] + 1]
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
    figures = dict(code=dout, code_from_bits=code_bits,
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


def _edge_times(count):
    # rising clock edges from the first one after the reset release
    first = np.ceil(RESET_RELEASE) * PERIOD
    return first + np.arange(count) * PERIOD


def spiceinit():
    """The .spiceinit that signoff wrote for this run, else the kit's."""
    for folder in Path(os.environ["SIGNOFF_DIR"]).parents:
        candidate = folder / "spice" / ".spiceinit"
        if candidate.exists():
            return candidate
    return None


# Output steps tried in turn. A run can stop with 'timestep too small' just after a falling
# clock edge (seen in most conversions with KLU, none yet with Sparse); another step size
# moves the time points off that spot, and the circuit and tolerances stay the same.
OUTPUT_STEPS = ["20n", "13n", "7n"]


def run_case(name, vin, speed, slicing, corner, workdir, niceness=5, steps=OUTPUT_STEPS):
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    init = spiceinit()
    (workdir / ".spiceinit").write_text(init.read_text() if init else kit.spiceinit_text())
    text = deck(vin, speed, slicing, corner, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for attempt, step in enumerate(steps):
        (workdir / "run.sp").write_text(text.replace("tran 20n ", f"tran {step} "))
        log_path = workdir / f"run{attempt}.log"
        with open(log_path, "w") as log:
            proc = subprocess.run(["nice", "-n", str(niceness), "ngspice", "-b", "run.sp"], cwd=workdir, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=4500)
        lines = log_path.read_text().splitlines()
        stalled = any("timestep too small" in line.lower() for line in lines)
        errors = [line for line in lines if line.lower().startswith(("error", "fatal"))]
        if stalled and attempt + 1 < len(steps):
            print(f"{name}: timestep too small with a {step} output step, trying {steps[attempt + 1]}")
            continue
        if proc.returncode != 0 or errors or stalled:
            raise measure.MeasureError(f"{name}: ngspice failed ({errors[:2]}), see {log_path}")
        break
    return analyse(read_run(workdir / "conversion.txt"), speed, corner["vdd"],
                   measure.reference(corner["vrefp"], corner["vrefn"]), corner["ibias"])


def run_parallel(cases, corner, niceness=5, steps=OUTPUT_STEPS):
    # adc_dc's twelve conversions run at lower priority, so the slow conversion and the power
    # pair keep their cores when CI runs every bench at once
    workdir = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {name: pool.submit(run_case, name, *args, corner, workdir, niceness, steps)
                   for name, args in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def bench_dc():
    corner = corner_params()
    cases = {f"dc{i}": (vin, "fast", True) for i, vin in enumerate(DC_INPUTS)}
    results = run_parallel(cases, corner)
    estimates = [results[f"dc{i}"]["estimate"] for i in range(len(DC_INPUTS))]
    for i, vin in enumerate(DC_INPUTS):
        r = results[f"dc{i}"]
        print(f"input {vin:+.3f} V: code {r['code']} (bits give {r['code_from_bits']}), "
              f"estimate {r['estimate']:+.6f} V")
        if r["code"] != r["code_from_bits"]:
            raise SystemExit(f"dout {r['code']} differs from the decoded bit stream {r['code_from_bits']}")
    print(f"inl_pct = {measure.inl_pct(DC_INPUTS, estimates):.5f}")
    print(f"code_error_pct = {measure.code_error_pct(DC_INPUTS, estimates):.5f}")
    print(f"int2_peak_mv = {max(r['x2_peak_mv'] for r in results.values()):.2f}")


def bench_power():
    corner = corner_params()
    results = run_parallel({"scheduled": (0.25, "fast", True), "all_on": (0.25, "fast", False)}, corner,
                           niceness=0)
    sched, full = results["scheduled"], results["all_on"]
    print(f"int1_scheduled_ua = {sched['int1_ua']:.3f}")
    print(f"int1_all_on_ua = {full['int1_ua']:.3f}")
    print(f"current_ratio = {measure.current_ratio(sched['int1_ua'], full['int1_ua']):.4f}")
    print(f"power_uw = {sched['power_uw']:.3f}")


def bench_slow():
    corner = corner_params()
    vin = 0.79
    # A second try of an 80-minute run would not fit in CI, so the slow conversion gets one,
    # with the 13 ns step: the 20 ns step stalls at 105.24 us at tt with KLU and with Sparse.
    r = run_parallel({"slow": (vin, "slow", True)}, corner, niceness=0, steps=["13n"])["slow"]
    if r["code"] != r["code_from_bits"]:
        raise SystemExit(f"dout {r['code']} differs from the decoded bit stream {r['code_from_bits']}")
    print(f"code = {r['code']}")
    print(f"estimate_v = {r['estimate']:.6f}")
    print(f"code_error_pct = {measure.code_error_pct([vin], [r['estimate']]):.5f}")
    print(f"power_uw = {r['power_uw']:.3f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["dc"]:
        bench_dc()
    elif sys.argv[1:2] == ["power"]:
        bench_power()
    elif sys.argv[1:2] == ["slow"]:
        bench_slow()
    else:
        raise SystemExit(__doc__)
