"""Block runs that give the real-number model its loop parameters at one corner.

benches/blockruns/loop_open.sp runs int1, int2, the adder and the comparator with the loop
opened at the bit: the input steps through the four DC inputs of adc_dc and BIT follows the
ideal loop's decisions on it. Two runs, slices kept on and slices leaving, go in parallel. The
parameters are fitted to the loop equations of the model:

    x1 read in phi1 of cycle k = s1[k] + feed u[k]
    s1[k+1] = p1 s1[k] + s(e[k]),  e[k] = a1_in (u[k] + off1) - a1_dac v[k] Vr,
                                   s(e) = e (1 - lin - sq |e|)
    x2[k+1] = p2 x2[k] + a2 (x1[k] + off2)
    sum[k]  = wu u[k] + w1 x1[k] + w2 x2[k] + c

lin is held at 0 because the fitted gains carry the linear part of the settling error. The
adder's offset c goes into the comparator's offset, where the model adds it. With slices leaving,
x1 leaving - x1 kept on gives the DAC gain a1_dac3, a1_dac2 and a1_dac1 with 3, 2 and 1 slices
on, fitted over the cycles of each count, and the glitch of the cycle in which each slice leaves. The per-cycle noise is the
sampled kT/C of the plan's noise budget at the corner's temperature, and the swings are the OTAs'
design ranges; neither is a run, and the parameter file says so.
"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from dolmen import kit, measure

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "blockruns" / "loop_open.sp"
PERIOD = 952e-9
HALF = 476e-9
OPTION_LINE = ".option reltol=1e-3 rshunt=1e11"
EXTRACTED_OPTIONS = "trtol=30 klu"
TPRE = 4e-6
RESET_CYCLES = 3
STEP_INPUTS = [0.7, -0.25, 0.25, -0.7]
CYCLES_EACH = 4
LEAVE_CYCLES = {3: 5, 2: 9, 1: 13}  # slice: integration cycle in which it leaves (deck's t3, t2, t1)
BOLTZMANN = 1.380649e-23
CS_F = 1.0e-12  # four slices of 250 fF a side
CD_F = 0.2e-12  # four slices of 50 fF a side
SWING_V = 0.6   # differential; the OTAs' design range of +/-0.3 V a side

PARAMETERS = ["vref_v", "a1_in", "a1_dac", "a1_dac3", "a1_dac2", "a1_dac1", "int1_pole", "int1_offset_v", "int1_settle_lin",
              "int1_settle_sq", "int1_feed", "int1_noise_v", "int1_swing_v", "int1_glitch3_v", "int1_glitch2_v",
              "int1_glitch1_v", "a2", "int2_pole", "int2_offset_v", "int2_swing_v", "adder_u",
              "adder_x1", "adder_x2", "comp_offset_v", "comp_noise_v"]


class BlockRunError(RuntimeError):
    pass


def stimulus(vref=0.96):
    """Input and ideal-loop decisions (+1/-1) of each integration cycle."""
    u = np.repeat(STEP_INPUTS, CYCLES_EACH).astype(float)
    x1 = x2 = 0.0
    v = []
    for value in u:
        decision = 1.0 if value + 8 * x1 + 20 * x2 > 0 else -1.0
        v.append(decision)
        x1, x2 = x1 + 0.25 * (value - decision * vref), x2 + 0.2 * x1
    return u, np.array(v)


def slice_spans(cycles):
    """Integration cycles [first, last) with each count of slices on, as the deck's slices leave."""
    edges = [0] + [LEAVE_CYCLES[slice_] for slice_ in (3, 2, 1)] + [cycles]
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise BlockRunError(f"{cycles} cycles do not hold every switch-off of {LEAVE_CYCLES}")
    return {4 - i: (edges[i], edges[i + 1]) for i in range(4)}


def _cycle_start(k):
    """CLK rise that starts integration cycle k."""
    return TPRE + (RESET_CYCLES + k) * PERIOD


def read_times(count):
    """End of each phi1 of integration cycles 0..count, 3 ns before CLK falls."""
    return np.array([_cycle_start(k) + HALF - 3e-9 for k in range(count + 1)])


def sources(u, v, vcm, vdd):
    """VINP, VINN and VBIT: the input moves in the middle of the phi2 before its sample, the bit
    5 ns after CLK falls, as the comparator drives it."""
    edge = 2e-9
    inp = [(0.0, vcm + u[0] / 2)]
    bit = [(0.0, vdd if v[0] > 0 else 0.0)]
    for k in range(1, len(u)):
        t = _cycle_start(k) - PERIOD / 4
        inp += [(t, vcm + u[k - 1] / 2), (t + edge, vcm + u[k] / 2)]
    for k in range(1, len(v)):
        t = _cycle_start(k - 1) + HALF + 5e-9 + PERIOD
        level = vdd if v[k] > 0 else 0.0
        bit += [(t, bit[-1][1]), (t + edge, level)]

    def pwl(points, sign=1.0):
        body = " ".join(f"{t:.6e} {vcm + sign * (level - vcm):.6f}" for t, level in points)
        return f"pwl({body})"

    def pwl_bit(points):
        return "pwl(" + " ".join(f"{t:.6e} {level:.6f}" for t, level in points) + ")"

    return "\n".join([f"VINP inp_src 0 {pwl(inp)}", f"VINN inn_src 0 {pwl(inp, -1.0)}",
                      f"VBIT bit_src 0 {pwl_bit(bit)}"])


def deck(leave, u, v, corner, header, netlist, int1_schematic=False):
    """The block-run deck of one case. With int1_schematic, int1 comes from cells/ as in the
    whole-circuit conversions, whose netlist does not hold it."""
    text = TEMPLATE.read_text()
    for marker in ("* STIMULUS", "* STOP", ".param leave=0"):
        if marker not in text:
            raise BlockRunError(f"{TEMPLATE} has lost its line '{marker}'")
    stop = read_times(len(u))[-1] + 10e-9
    text = (text.replace("* STIMULUS", sources(u, v, corner["vcm"], corner["vdd"]))
                .replace("* STOP", f"tran 2n {stop:.6e} 0 20n")
                .replace(".param leave=0", f".param leave={int(leave)}")
                .replace("$ROOT", str(ROOT)))
    if not int1_schematic:
        # The conversions' truncation tolerance and KLU, on the extraction only: on the schematic
        # trtol=30 stopped a run at slow_cold and KLU ran far slower than Sparse 1.3 (design
        # notes, Conversions past their limit on a slower machine)
        if OPTION_LINE not in text:
            raise BlockRunError(f"{TEMPLATE} has lost its line '{OPTION_LINE}'")
        text = extracted_names(text.replace(OPTION_LINE, f"{OPTION_LINE} {EXTRACTED_OPTIONS}"),
                               Path(netlist).read_text())
    title, body = text.split("\n", 1)
    schematic = "".join(f".include {ROOT / 'cells' / name}\n" for name in ("int1_slice.spice", "int1.spice"))
    return (f"{title}, leave={int(leave)}\n.include {header}\n.include {netlist}\n"
            f"{schematic if int1_schematic else ''}{body}")


def extracted_names(text, netlist, instance="xdut"):
    """Inner nets of a flat (extracted) int1 are named xsN_NET, where the schematic has xsN.NET;
    instance is the path of int1 in the deck."""
    pattern = re.compile(rf"{re.escape(instance)}\.(xs\d)\.(\w+)")
    if "xs0_mq" not in netlist.lower():
        return text
    names = {f"{a}_{b}".lower() for a, b in pattern.findall(text)}
    missing = sorted(name for name in names if not re.search(rf"\b{name}\b", netlist, re.IGNORECASE))
    if missing:
        raise BlockRunError(f"the extracted int1 has no nets {missing}")
    return pattern.sub(rf"{instance}.\1_\2", text)


def read_blocks(path, times):
    """x1, x2 and sum of a run at the given times."""
    path = Path(path)
    if not path.exists():
        raise BlockRunError(f"{path}: no simulation data")
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if names[:1] != ["time"] or rows.shape[1] != len(names) or not {"x1", "x2", "sum"} <= set(names):
        raise BlockRunError(f"{path}: columns {names} are not time, x1, x2, sum")
    if rows[-1, 0] < times[-1]:
        raise BlockRunError(f"{path}: the run ends at {rows[-1, 0]:.3e} s, before {times[-1]:.3e} s")
    return {name: np.interp(times, rows[:, 0], rows[:, i]) for i, name in enumerate(names) if name != "time"}


def fit(kept, leaving, u, v, vref, temp_c):
    """Model parameters from the two runs read at the end of each phi1 (arrays of len(u) + 1)."""
    x1, x2, total = kept["x1"], kept["x2"], kept["sum"]
    for name, values in (("x1", x1), ("x2", x2), ("sum", total)):
        if len(values) != len(u) + 1 or not np.all(np.isfinite(values)):
            raise BlockRunError(f"{name}: {len(values)} readings for {len(u)} cycles, or not finite")

    # the input of each reading: the last stands after the last cycle
    sampled = np.append(u, u[-1])

    def int1_residual(q):
        pole, a_in, a_dac, offset, sq, feed = q
        error = a_in * (u + offset) - a_dac * v * vref
        state = x1 - feed * sampled
        return x1[1:] - (pole * state[:-1] + error * (1 - sq * np.abs(error)) + feed * sampled[1:])

    solution = least_squares(int1_residual, [1.0, 0.25, 0.25, 0.0, 0.0, 0.0], x_scale=[1e-3] * 6)
    if not solution.success:
        raise BlockRunError(f"the int1 fit did not converge: {solution.message}")
    pole, a_in, a_dac, offset, sq, feed = solution.x
    int1_rms = float(np.sqrt(np.mean(int1_residual(solution.x) ** 2)))

    basis = np.column_stack([x2[:-1], x1[:-1], np.ones(len(u))])
    (p2, a2, a2_off), *_ = np.linalg.lstsq(basis, x2[1:], rcond=None)
    int2_rms = float(np.sqrt(np.mean((basis @ np.array([p2, a2, a2_off]) - x2[1:]) ** 2)))

    basis = np.column_stack([u, x1[:-1], x2[:-1], np.ones(len(u))])
    (wu, w1, w2, c), *_ = np.linalg.lstsq(basis, total[:-1], rcond=None)
    adder_rms = float(np.sqrt(np.mean((basis @ np.array([wu, w1, w2, c]) - total[:-1]) ** 2)))

    # With slices leaving, the DAC charge per decision of each slice count and the glitch of the
    # cycle in which a slice leaves, fitted to the difference from the run that keeps them on.
    move = leaving["x1"] - x1
    drift = move[1:] - pole * move[:-1]

    def settled(dac, k):
        error = a_in * (u[k] + offset) - dac * v[k] * vref
        return error * (1 - sq * abs(error))

    dac_of, glitch = {}, {}
    for count, (first, last) in slice_spans(len(u)).items():
        if count == 4:
            continue
        cycles = np.arange(first, last)

        def spell_residual(q):
            dac, step = q
            return np.array([drift[k] - settled(dac, k) + settled(a_dac, k) - (step if k == first else 0.0)
                             for k in cycles])

        spell = least_squares(spell_residual, [a_dac, 0.0], x_scale=[1e-3, 1e-3])
        if not spell.success:
            raise BlockRunError(f"the fit with {count} slices on did not converge: {spell.message}")
        dac_of[count], glitch[count] = (float(value) for value in spell.x)

    kelvin = temp_c + 273.15
    noise = math.sqrt(14 / 3 * BOLTZMANN * kelvin * (CS_F + CD_F) / CS_F ** 2)

    params = dict(vref_v=vref, a1_in=a_in, a1_dac=a_dac, a1_dac3=dac_of[3], a1_dac2=dac_of[2], a1_dac1=dac_of[1],
                  int1_pole=pole, int1_offset_v=offset,
                  int1_settle_lin=0.0, int1_settle_sq=sq, int1_feed=feed, int1_noise_v=noise, int1_swing_v=SWING_V,
                  int1_glitch3_v=glitch[3], int1_glitch2_v=glitch[2], int1_glitch1_v=glitch[1],
                  a2=a2, int2_pole=p2, int2_offset_v=a2_off / a2, int2_swing_v=SWING_V,
                  adder_u=wu, adder_x1=w1, adder_x2=w2, comp_offset_v=c, comp_noise_v=0.0)
    residuals = dict(int1_fit_rms_v=int1_rms, int2_fit_rms_v=int2_rms, adder_fit_rms_v=adder_rms)
    return params, residuals


SOURCES = {
    "vref_v": "1.2 (VREFP - VREFN) of the corner",
    "int1_noise_v": "sampled kT/C, 14/3 kT (Cs + Cd) / Cs^2 at the corner's temperature (noise budget)",
    "int1_swing_v": "OTA design range, +/-0.3 V a side",
    "int2_swing_v": "OTA design range, +/-0.3 V a side",
    "int1_settle_lin": "held at 0; the fitted gains carry the linear settling error",
    "comp_offset_v": "the adder's fitted offset; the comparator's own is 0 without mismatch",
    "comp_noise_v": "not run: 0, the comparator's noise is shaped by the second-order loop",
}


def write_params(params, path, header, sources=None):
    """A parameter file; header is its first comment, sources a comment for some lines."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BlockRunError(f"parameters missing: {missing}")
    lines = [f"# {header}"]
    sources = sources or {}
    for name in PARAMETERS:
        value = float(params[name])
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is not finite")
        source = f"  # {sources[name]}" if name in sources else ""
        lines.append(f"{name} = {value:.9e}{source}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as a dict; every name once, each a number, nothing else."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in PARAMETERS:
            raise BlockRunError(f"{path}:{number}: not a 'name = value' line of a known parameter")
        if name in params:
            raise BlockRunError(f"{path}:{number}: {name} is given twice")
        try:
            params[name] = float(value)
        except ValueError:
            raise BlockRunError(f"{path}:{number}: {value!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise BlockRunError(f"{path}: parameters missing: {missing}")
    return params


def _run(folder, text, init_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init_text)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    lines = (folder / "run.log").read_text().splitlines()
    bad = [line for line in lines if line.lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower()]
    if proc.returncode != 0 or bad:
        raise BlockRunError(f"{folder}: ngspice failed ({(bad or [f'exit {proc.returncode}'])[0]})")
    return folder / "blocks.txt"


def characterise(workdir, corner, header, netlist, init_text=None, int1_schematic=False):
    """Run both block runs in workdir and return (params, residuals)."""
    workdir = Path(workdir)
    vref = measure.reference(corner["vrefp"], corner["vrefn"])
    u, v = stimulus(vref)
    init_text = init_text if init_text is not None else kit.spiceinit_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(_run, workdir / f"leave{leave}", deck(leave, u, v, corner, header, netlist, int1_schematic), init_text)
                   for leave in (0, 1)]
        paths = [future.result() for future in futures]
    times = read_times(len(u))
    kept, leaving = (read_blocks(path, times) for path in paths)
    return fit(kept, leaving, u, v, vref, corner["temp"])


def corner_from_environment():
    try:
        return dict(vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                    vrefp=float(os.environ["SIGNOFF_VREFP"]), vrefn=float(os.environ["SIGNOFF_VREFN"]),
                    vcm=float(os.environ["SIGNOFF_VCM"]), ibias=float(os.environ["SIGNOFF_IBIAS"]))
    except KeyError as missing:
        raise SystemExit(f"corner parameter {missing} is not set; run under signoff")
