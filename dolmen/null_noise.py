"""Noise of the held offset null, and the input noise figure of int1_noise.

Run after the int1_noise deck, in its run folder:
    python3 -m dolmen.null_noise [RUN_FOLDER]
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dolmen.conversion import PERIOD, cycles
from dolmen.measure import MeasureError

NOISE_GAIN = 1.2            # (Cs + Cd) / Cs
SLICES = 4
# The hold switches close half a cycle after NULL_EN rises and open as it falls two cycles later.
WINDOW = 1.5 * PERIOD
LOW = 1e3                   # below this the in-band term already counts the OTA noise
POINTS_PER_TOOTH = 10
MAX_POINTS = 2_000_000
FINE_SPAN = 200             # fine grid up to this many loop bandwidths, averaged teeth above


def _table(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: expected at least two values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def _spectrum(freq, density, name):
    freq = _table(freq, f"{name} frequencies")
    density = _table(density, f"{name} density")
    if density.size != freq.size:
        raise MeasureError(f"{name}: {freq.size} frequencies but {density.size} densities")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError(f"{name}: every density must be positive")
    return freq, density


def _on_grid(freq, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))


def window_weight(freq, tau, window, period):
    """Weight of the null windows on the noise that a loop running without a break would hold.

    Each window of length 'window' pulls the held value toward the gate noise with time
    constant tau, and the windows repeat every 'period'. Summed over all past windows the
    weight is |1 - r e^(jwT_w)|^2 / |1 - r e^(jwT_p)|^2 with r = exp(-window/tau), which is 1
    when the window fills the period.
    """
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    r = math.exp(-window / tau)
    window_part = 1 - 2 * r * np.cos(omega * window) + r * r
    comb = 1 - 2 * r * np.cos(omega * period) + r * r
    return window_part / comb


def held_gain_squared(freq, tau, window, period):
    """|G(f)|^2 from gate noise to the held null of a first-order loop."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return window_weight(freq, tau, window, period) / (1 + (omega * tau) ** 2)


def held_variance(freq, density, tau, window, period, low=LOW):
    """Variance (V^2) of the held null from 'low' up.

    density is the one-sided noise density (V^2/Hz) that the loop, running without a break,
    puts on the hold capacitors, referred to the gates by its DC gain. The loop's own gain
    then sets the roll-off, and window_weight adds the windows. The weight has teeth at
    multiples of 1/period, so the grid resolves every tooth up to FINE_SPAN loop bandwidths.
    Above that each point takes the weight averaged over one tooth spacing, because the
    density no longer changes across a tooth.
    """
    freq, density = _spectrum(freq, density, "held noise")
    if not (tau > 0 and math.isfinite(tau)):
        raise MeasureError(f"loop time constant must be positive, got {tau}")
    if not (0 < window <= period):
        raise MeasureError(f"window {window} s must be positive and at most the period {period} s")
    if not (freq[0] <= low < freq[-1]):
        raise MeasureError(f"low limit {low} Hz outside the spectrum {freq[0]} to {freq[-1]} Hz")

    r = math.exp(-window / tau)
    tooth = (1 - r) / (2 * np.pi * period)
    loop = 1 / (2 * np.pi * tau)
    fine_end = min(freq[-1], max(FINE_SPAN * loop, 10 / window))
    step = max(min(tooth, loop) / POINTS_PER_TOOTH, (fine_end - low) / MAX_POINTS)
    grid = np.union1d(np.arange(low, fine_end, step), np.geomspace(low, fine_end, 5000))
    total = np.trapezoid(_on_grid(freq, density, grid) * window_weight(grid, tau, window, period), grid)

    if fine_end < freq[-1]:
        tail = np.geomspace(fine_end, freq[-1], 2000)
        phase = (np.arange(256) + 0.5) / 256 / period
        averaged = np.mean(window_weight(tail[:, None] + phase[None, :], tau, window, period), axis=1)
        total += np.trapezoid(_on_grid(freq, density, tail) * averaged, tail)
    return float(total)


def loop_tau(freq, gain):
    """Time constant of a first-order loop from its gain table: 1/(2 pi f) where it is 3 dB down."""
    freq, gain = _spectrum(freq, gain, "loop gain")
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain never falls 3 dB below {gain[0]:.4g} up to {freq[-1]:.4g} Hz")
    k = below[0]
    if k == 0:
        raise MeasureError("loop gain table starts above its 3 dB point")
    fraction = (math.log(gain[k - 1]) - math.log(target)) / (math.log(gain[k - 1]) - math.log(gain[k]))
    f3 = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    return 1 / (2 * np.pi * f3)


def band_rms(freq, density, low=LOW):
    """rms of a one-sided density (V^2/Hz) from 'low' to the end of the table."""
    freq, density = _spectrum(freq, density, "output noise")
    if not (freq[0] <= low < freq[-1]):
        raise MeasureError(f"low limit {low} Hz outside the spectrum {freq[0]} to {freq[-1]} Hz")
    grid = np.geomspace(low, freq[-1], 20000)
    return math.sqrt(np.trapezoid(_on_grid(freq, density, grid), grid))


def input_noise(ota_slice, ktc, null_slice, gain=NOISE_GAIN):
    """Input-referred noise of a conversion from the per-slice OTA and null terms and the kT/C term."""
    terms = (ota_slice, ktc, null_slice)
    if not all(math.isfinite(t) and t >= 0 for t in terms):
        raise MeasureError(f"noise terms must be finite and not negative, got {terms}")
    if not (math.isfinite(gain) and gain >= 1):
        raise MeasureError(f"noise gain must be at least 1, got {gain}")
    per_side = gain / math.sqrt(SLICES)
    return math.sqrt((per_side * ota_slice) ** 2 + ktc ** 2 + (per_side * null_slice) ** 2)


def log_figures(text, names):
    """Values printed as 'name = number' in an ngspice log; the last one of each name counts."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise MeasureError(f"the log prints no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} = {values[-1]} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not finite")
    return found


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected {columns + 1} columns and several rows, found {data.shape}")
    return data


def figures(folder):
    """The deck's terms and the held null's, from a run folder of the int1_noise deck."""
    folder = Path(folder)
    try:
        printed = log_figures((folder / "run.log").read_text(), ["ota_slice_uv", "ktc_uv", "held_gain"])
    except OSError as error:
        raise MeasureError(f"cannot read the deck's log: {error}") from None
    if printed["held_gain"] <= 0:
        raise MeasureError(f"held_gain = {printed['held_gain']} must be positive")
    gain = read_table(folder / "null_gain.txt", 1)
    spectrum = read_table(folder / "null_noise.txt", 1)
    freq, held = spectrum[:, 0], (spectrum[:, 1] / printed["held_gain"]) ** 2

    tau = loop_tau(gain[:, 0], gain[:, 1])
    return dict(printed, null_tau_us=tau * 1e6, null_loop_slice_uv=band_rms(freq, held) * 1e6,
                null_slice_uv=math.sqrt(held_variance(freq, held, tau, WINDOW, cycles("slow") * PERIOD)) * 1e6)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give it or set SIGNOFF_DIR")
    terms = figures(folder)
    print(f"null_tau_us = {terms['null_tau_us']:.4f}")
    print(f"null_loop_slice_uv = {terms['null_loop_slice_uv']:.4f}")
    print(f"null_slice_uv = {terms['null_slice_uv']:.4f}")
    print(f"noise_uv = {input_noise(terms['ota_slice_uv'], terms['ktc_uv'], terms['null_slice_uv']):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        raise SystemExit(f"null_noise: {error}")
