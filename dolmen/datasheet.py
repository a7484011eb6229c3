"""Curves of the datasheet, drawn from runs that were made before.

    python3 -m dolmen.datasheet current POWER_RUN OUT.png
        first-integrator current through the scheduled and the all-on conversion of an
        adc_power run folder (its scheduled/ and all_on/ cases)
    python3 -m dolmen.datasheet dc DC_RUN OUT.png [SWEEP.csv]
        codes of the four adc_dc conversions against their inputs, with the model's DC sweep
        (make model-dc-sweep, its rows without offset) when one is given
    python3 -m dolmen.datasheet spectrum SNDR_RUN OUT.png
        spectra of the -6 dBFS sine of a model_sndr run folder at both speeds
"""

import csv
import sys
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
    axes.set_xlabel("clock cycle (0 = first integration cycle)")
    axes.set_ylabel("VDD1 current per cycle (uA)")
    axes.set_title("First integrator current through a fast conversion")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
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
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code estimate minus input (mV)")
    axes.set_title("DC transfer error")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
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
    folder = Path(sndr_run) / f"sine_{speed}"
    lines = [line for line in (folder / "out.txt").read_text().split("\n") if line.strip()]
    try:
        codes = [int(line) for line in lines[:-2]]
    except ValueError:
        raise measure.MeasureError(f"{folder / 'out.txt'}: a code line is garbled") from None
    if len(codes) != model.SINE_CONVERSIONS:
        raise measure.MeasureError(f"{folder / 'out.txt'}: {len(codes)} codes, not {model.SINE_CONVERSIONS}")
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
        axes.plot(np.arange(db.size), db, lw=0.8, label=f"{speed}, SNDR {figures[speed]:.1f} dB")
    axes.set_xlabel(f"bin ({model.SINE_CONVERSIONS} conversions, sine in bin {model.SINE_CYCLES})")
    axes.set_ylabel("power (dBFS)")
    axes.set_title("Model spectra of a -6 dBFS sine, schedule running")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    return figures


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 3 and args[0] == "current":
        for label, mean in plot_current(args[1], args[2]).items():
            print(f"{label}: {mean:.3f} uA over the reset and integration cycles")
    elif len(args) in (3, 4) and args[0] == "dc":
        for vin, estimate in plot_dc(args[1], args[2], args[3] if len(args) == 4 else None):
            print(f"{vin:+.3f} V: estimate {estimate:+.6f} V")
    elif len(args) == 3 and args[0] == "spectrum":
        for speed, value in plot_spectrum(args[1], args[2]).items():
            print(f"{speed}: SNDR {value:.2f} dB")
    else:
        raise SystemExit(__doc__)
