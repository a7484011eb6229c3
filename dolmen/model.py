"""The real-number model of the modulator (model/, built by make model) and its command benches.

    python3 -m dolmen.model sndr                      the bench model_sndr
    python3 -m dolmen.model dc PARAMS OUT.csv         the DC sweep of make model-dc-sweep
    python3 -m dolmen.model run PARAMS SPEED VIN...   codes of single conversions

Under signoff, model_sndr runs the block runs of dolmen.blockruns at the corner, prints every
parameter it used as param_NAME, then runs a -6 dBFS sine at each speed with the schedule
running and prints sndr_slow_db and sndr_fast_db.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from dolmen import blockruns, kit, measure
from dolmen.sndr import sine_inputs, sndr_db

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_run"
SPEEDS = {"fast": dict(pin=0, m=128), "slow": dict(pin=1, m=512)}
SINE_CONVERSIONS = 256
SINE_CYCLES = 13
SINE_AMPLITUDE = 0.4  # -6 dBFS of the +/-0.8 V range
SEED = 1


class ModelError(RuntimeError):
    pass


def run(params_path, conversions, folder, seed=SEED, slicing=True, bits=False):
    """Run the model on a list of (speed, input volts). Returns codes, x1 and x2 peaks, bits."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is not built; run make model")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "inputs.txt", "w") as handle:
        for speed, vin in conversions:
            handle.write(f"{SPEEDS[speed]['pin']} {vin:.12e}\n")
    command = [str(BINARY), f"+params={Path(params_path).resolve()}", f"+inputs={folder / 'inputs.txt'}",
               f"+out={folder / 'out.txt'}", f"+seed={seed}", f"+slicing={int(slicing)}"]
    if bits:
        command.append(f"+bits={folder / 'bits.txt'}")
    with open(folder / "model.log", "w") as log:
        proc = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise ModelError(f"the model failed (exit {proc.returncode}), see {folder / 'model.log'}")
    codes, peaks = read_out(folder / "out.txt", len(conversions))
    result = dict(codes=codes, **peaks)
    if bits:
        result["bits"] = (folder / "bits.txt").read_text().split()
    return result


def read_out(path, count):
    """The model's output file: `count` codes, then the peaks of x1 and x2."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) != count + 2:
        raise ModelError(f"{path}: {len(lines)} lines for {count} conversions")
    try:
        codes = [int(line) for line in lines[:-2]]
        peaks = {}
        for line in lines[-2:]:
            name, value = line.split()
            peaks[name] = float(value)
    except ValueError:
        raise ModelError(f"{path}: a line is not a code or a peak") from None
    if set(peaks) != {"x1_peak", "x2_peak"}:
        raise ModelError(f"{path}: peaks {sorted(peaks)}")
    return codes, peaks


def estimates(codes, speed, vref):
    m = SPEEDS[speed]["m"]
    return np.array([measure.estimate(code, m, vref) for code in codes])


def quiet(params):
    """The same parameters with the noise off, to compare with noiseless transistor runs."""
    return dict(params, int1_noise_v=0.0, comp_noise_v=0.0)


def characterise(workdir, corner, int1_schematic=False):
    """Block runs at the corner signoff runs; the parameter file's path and the parameters."""
    workdir = Path(workdir)
    init = kit.run_spiceinit_text(workdir)
    params, residuals = blockruns.characterise(workdir / "blockruns", corner, os.environ["SIGNOFF_HEADER"],
                                               os.environ["SIGNOFF_NETLIST"], init, int1_schematic)
    path = workdir / "model.params"
    blockruns.write_params(params, path, f"model parameters from the block runs at {os.environ.get('SIGNOFF_CORNER', '?')};"
                           " a comment names any other source", blockruns.SOURCES)
    return path, params, residuals


def print_params(params, residuals):
    for name in blockruns.PARAMETERS:
        print(f"param_{name} = {params[name]:.6e}")
    for name, value in residuals.items():
        print(f"{name} = {value:.3e}")


def sndr(params_path, speed, folder, seed=SEED):
    inputs = sine_inputs(SINE_CONVERSIONS, SINE_CYCLES, SINE_AMPLITUDE)
    result = run(params_path, [(speed, vin) for vin in inputs], folder, seed=seed)
    values = estimates(result["codes"], speed, blockruns.read_params(params_path)["vref_v"])
    return sndr_db(values, SINE_CYCLES), result


def bench_sndr():
    corner = blockruns.corner_from_environment()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    path, params, residuals = characterise(workdir, corner)
    print_params(params, residuals)
    for speed in ("slow", "fast"):
        value, result = sndr(path, speed, workdir / f"sine_{speed}")
        print(f"x1_peak_{speed}_mv = {1e3 * result['x1_peak']:.2f}")
        print(f"x2_peak_{speed}_mv = {1e3 * result['x2_peak']:.2f}")
        print(f"sndr_{speed}_db = {value:.2f}")


def agreement(workdir, params, inputs, transistor_estimates, transistor_bits=None):
    """agreement_pct of adc_dc: the noiseless model with the block runs' parameters against the
    transistor estimates at the same inputs. Prints each pair and the first decision that differs."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    quiet_path = workdir / "model_quiet.params"
    blockruns.write_params(quiet(params), quiet_path, "block-run parameters with the noise off", blockruns.SOURCES)
    result = run(quiet_path, [("fast", vin) for vin in inputs], workdir / "model_dc", bits=True)
    values = estimates(result["codes"], "fast", params["vref_v"])
    for i, (vin, code, value, ref) in enumerate(zip(inputs, result["codes"], values, transistor_estimates)):
        line = f"model at {vin:+.3f} V: code {code}, estimate {value:+.6f} V, transistors {ref:+.6f} V"
        if transistor_bits is not None:
            ours = [int(b) for b in result["bits"][i]]
            theirs = [int(b) for b in transistor_bits[i]]
            differ = [k for k, (a, b) in enumerate(zip(ours, theirs)) if a != b]
            line += f", first differing decision {differ[0] if differ else 'none'} of {len(theirs)}"
        print(line)
    return measure.agreement_pct(values, transistor_estimates), result


def dc_sweep(params_path, out, offsets=(-1e-3, 0.0, 1e-3), points=161):
    """Estimates over +/-0.8 V at both speeds, with the input offset set to each of `offsets`."""
    base = blockruns.read_params(params_path)
    out = Path(out)
    rows = ["speed,offset_v,input_v,estimate_v,error_v,x1_peak_v,x2_peak_v"]
    inputs = np.linspace(-0.8, 0.8, points)
    summary = []
    for offset in offsets:
        shifted = out.parent / f"{out.stem}_{offset * 1e3:+.0f}mV.params"
        blockruns.write_params(quiet(dict(base, int1_offset_v=offset)), shifted,
                               f"{Path(params_path).name} with the noise off and an input offset of {offset:+.4f} V")
        for speed in ("fast", "slow"):
            folder = out.parent / f"{out.stem}_{speed}_{offset * 1e3:+.0f}mV"
            codes, x1, x2 = [], [], []
            for vin in inputs:
                result = run(shifted, [(speed, vin)], folder)
                codes.append(result["codes"][0])
                x1.append(result["x1_peak"])
                x2.append(result["x2_peak"])
            values = estimates(codes, speed, base["vref_v"])
            for vin, value, p1, p2 in zip(inputs, values, x1, x2):
                rows.append(f"{speed},{offset:.4f},{vin:.6f},{value:.9f},{value - vin:.9f},{p1:.6f},{p2:.6f}")
            summary.append((speed, offset, float(np.max(np.abs(values - inputs))), max(x1), max(x2)))
    out.write_text("\n".join(rows) + "\n")
    return summary


def main(argv):
    if argv[:1] == ["sndr"]:
        bench_sndr()
    elif len(argv) == 3 and argv[0] == "dc":
        for speed, offset, error, x1, x2 in dc_sweep(argv[1], argv[2]):
            print(f"{speed} offset {offset * 1e3:+.1f} mV: largest |estimate - input| {error * 1e3:.3f} mV, "
                  f"x1 peak {x1:.3f} V, x2 peak {x2:.3f} V")
    elif len(argv) >= 4 and argv[0] == "run":
        result = run(argv[1], [(argv[2], float(v)) for v in argv[3:]], Path("build/model/run"))
        print(result)
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
