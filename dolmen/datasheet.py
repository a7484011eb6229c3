"""Curves of the datasheet, drawn from runs that were made before.

    python3 -m dolmen.datasheet current POWER_RUN OUT.png
        first-integrator current through the scheduled and the all-on conversion of an
        adc_power run folder (its scheduled/ and all_on/ cases)
    python3 -m dolmen.datasheet dc DC_RUN OUT.png [SWEEP.csv]
        codes of the four adc_dc conversions against their inputs, with the model's DC sweep
        (make model-dc-sweep, its rows without offset) when one is given
    python3 -m dolmen.datasheet spectrum SNDR_RUN OUT.png
        spectra of the -6 dBFS sine of a model_sndr run folder at both speeds
    python3 -m dolmen.datasheet table VALUES.csv LIMITS.toml RUN OUT.rst
        the performance table per corner from a signoff run's spec/values.csv; RUN names the run
"""

import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from dolmen import conversion, measure

SIZE = (6.0, 3.4)
DPI = 110


def ran_folder(case):
    """The earliest try of a conversion case that ran through and wrote its record."""
    for folder in sorted(Path(case).glob("try*")):
        log = folder / "run.log"
        record = folder / "conversion.txt"
        if not (log.exists() and record.exists()):
            continue
        if "timestep too small" in log.read_text().lower():
            continue
        return folder
    raise measure.MeasureError(f"{case}: no try ran through")


def cycle_current_ua(run, speed):
    """Mean VDD1 current of every clock cycle from the first reset cycle to the end of the conversion."""
    s = conversion.SPEEDS[speed]
    vdd = conversion.measure_vdd(run)
    first = conversion._first_integration_edge(run, s["reset"], vdd)
    start = first - s["reset"] * conversion.PERIOD
    edges = start + np.arange(s["reset"] + s["m"] + 1) * conversion.PERIOD
    current = -1e6 * run["i(vvdd1)"]
    values = [measure.mean_over(run["time"], current, a, b) for a, b in zip(edges[:-1], edges[1:])]
    cycles = np.arange(len(values)) - s["reset"]
    return cycles, np.array(values)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(figure, axes, out, xlabel, ylabel, title, legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(**legend)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def plot_current(power_run, out):
    power_run = Path(power_run)
    curves = {}
    for case, label in (("all_on", "all slices on"), ("scheduled", "schedule running")):
        run = conversion.read_run(ran_folder(power_run / case) / "conversion.txt")
        curves[label] = cycle_current_ua(run, "fast")
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for label, (cycles, values) in curves.items():
        axes.step(cycles, values, where="post", label=f"{label}, mean {values[cycles >= -3].mean():.2f} uA")
    _finish(figure, axes, out, "clock cycle (0 = first integration cycle)", "VDD1 current per cycle (uA)",
            "First integrator current through a fast conversion", {"loc": "lower left", "fontsize": 8})
    return {label: float(values.mean()) for label, (cycles, values) in curves.items()}


def dc_points(dc_run):
    """Input and code estimate of each adc_dc conversion in a run folder."""
    points = []
    for index, vin in enumerate(conversion.DC_INPUTS):
        run = conversion.read_run(ran_folder(Path(dc_run) / f"dc{index}") / "conversion.txt")
        vdd = conversion.measure_vdd(run)
        # every corner sets the references at 1.0 V and 0.2 V, as adc_dc reads them
        vref = measure.reference(1.0, 0.2)
        points.append((vin, conversion.analyse(run, "fast", vdd, vref)["estimate"]))
    return np.array(points)


def _number(text, path):
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"{path}: {text!r} is not a number") from None


def read_sweep(path):
    """A model DC sweep as columns speed, input_v, estimate_v."""
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if "offset_v" in row and row["offset_v"] is not None and _number(row["offset_v"], path) != 0:
                continue
            try:
                rows.setdefault(row["speed"], []).append((float(row["input_v"]), float(row["estimate_v"])))
            except (KeyError, ValueError) as error:
                raise measure.MeasureError(f"{path}: garbled row {row} ({error})") from None
    if not rows:
        raise measure.MeasureError(f"{path}: no rows")
    return {speed: np.array(sorted(values)) for speed, values in rows.items()}


def plot_dc(dc_run, out, sweep=None):
    points = dc_points(dc_run)
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    if sweep is not None:
        for speed, values in read_sweep(sweep).items():
            axes.plot(values[:, 0], 1e3 * (values[:, 1] - values[:, 0]), lw=0.8, label=f"model, {speed}")
    axes.plot(points[:, 0], 1e3 * (points[:, 1] - points[:, 0]), "o", color="black",
              label="transistors, fast, schedule running")
    axes.axhline(0, color="grey", lw=0.5)
    _finish(figure, axes, out, "differential input (V)", "code estimate minus input (mV)", "DC transfer error",
            {"fontsize": 8})
    return points


def spectrum_db(values):
    """One-sided power spectrum of a record in dB relative to a full-scale (0.8 V) sine."""
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2 / (values.size / 2) ** 2
    full_scale = 0.8 ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sine_record(sndr_run, speed):
    """Input estimates of a model_sndr run's sine at one speed."""
    from dolmen import blockruns, model
    try:
        codes, _ = model.read_out(Path(sndr_run) / f"sine_{speed}" / "out.txt", model.SINE_CONVERSIONS)
    except (OSError, model.ModelError) as error:
        raise measure.MeasureError(str(error)) from None
    vref = blockruns.read_params(Path(sndr_run) / "model.params")["vref_v"]
    return model.estimates(codes, speed, vref)


def plot_spectrum(sndr_run, out):
    from dolmen import model
    from dolmen.sndr import sndr_db
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    figures = {}
    for speed in ("slow", "fast"):
        values = sine_record(sndr_run, speed)
        figures[speed] = sndr_db(values, model.SINE_CYCLES)
        db = spectrum_db(values)
        # DC is left out: the mean is taken off before the transform
        axes.plot(np.arange(1, db.size), db[1:], lw=0.8, label=f"{speed}, SNDR {figures[speed]:.1f} dB")
    _finish(figure, axes, out, f"bin ({model.SINE_CONVERSIONS} conversions, sine in bin {model.SINE_CYCLES})",
            "power (dBFS)", "Model spectra of a -6 dBFS sine, schedule running", {"fontsize": 8})
    return figures


CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_FIGURES = ("model_sndr.", "adc_dc.agreement_pct")


def read_values(path):
    """signoff's spec/values.csv as {row: {corner: [(value, netlist)]}}."""
    table = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: not a values table (columns {reader.fieldnames})")
        for row in reader:
            corner = row["where"].split()[0].split("/")[0]
            value = _number(row["value"], path)
            table.setdefault(row["row"], {}).setdefault(corner, []).append((value, row["netlist"]))
    if not table:
        raise measure.MeasureError(f"{path}: no values")
    return table


def worst(values, spec):
    """The worst of a corner's values against the row's bound: the largest under a max, the least over a min."""
    numbers = [value for value, _ in values]
    return max(numbers) if "max" in spec else min(numbers)


def performance_rows(values, limits):
    rows = []
    for spec in limits["spec"]:
        name = spec["name"]
        bound = (f"<= {spec['max']}" if "max" in spec else f">= {spec['min']}") + f" {spec.get('unit', '')}"
        if spec.get("stretch"):
            bound += " (stretch)"
        cells = []
        sources = set()
        for corner in CORNERS:
            found = values.get(name, {}).get(corner)
            if not found:
                cells.append("not run" if corner not in spec.get("corners", CORNERS) else "no value")
                continue
            figure = worst(found, spec)
            met = figure <= spec["max"] if "max" in spec else figure >= spec["min"]
            samples = f" ({len(found)} samples)" if len(found) > 1 else ""
            cells.append(f"{figure:g}{samples}" + ("" if met else " unmet"))
            sources.update(netlist for _, netlist in found)
        kind = ", ".join(sorted(sources)) or "none"
        if spec["figure"].startswith(MODEL_FIGURES):
            kind = f"model, block runs on the {kind}"
        rows.append([f"{name} ({spec['figure']})", bound.strip()] + cells + [kind])
    return rows


def write_table(values_path, limits_path, run, out):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = performance_rows(read_values(values_path), limits)
    header = ["row (figure)", "limit"] + CORNERS + ["source"]
    widths = [max(len(str(r[i])) for r in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [f".. Generated by dolmen/datasheet.py (make datasheet-table) from {run}; do not edit.", "",
             f"Figures from {run}. A cell is the worst value at that corner; 'unmet' marks a miss.", "",
             rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines.append(rule)
    Path(out).write_text("\n".join(lines) + "\n")
    return rows


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 3 and args[0] == "current":
        for label, mean in plot_current(args[1], args[2]).items():
            print(f"{label}: {mean:.3f} uA over the reset and integration cycles")
    elif len(args) in (3, 4) and args[0] == "dc":
        for vin, estimate in plot_dc(args[1], args[2], args[3] if len(args) == 4 else None):
            print(f"{vin:+.3f} V: estimate {estimate:+.6f} V")
    elif len(args) == 5 and args[0] == "table":
        write_table(args[1], args[2], args[3], args[4])
    elif len(args) == 3 and args[0] == "spectrum":
        for speed, value in plot_spectrum(args[1], args[2]).items():
            print(f"{speed}: SNDR {value:.2f} dB")
    else:
        raise SystemExit(__doc__)
