"""Figures of the converter benches: CoI2 decoding, linearity, code error, current and power."""

import math

import numpy as np

FULL_SCALE = 1.6
DAC_GAIN = 1.2  # (Cs + Cd) / Cs


class MeasureError(ValueError):
    """Input that a figure cannot be computed from."""


def _finite_array(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: expected {length} values, found {array.size}")
    return array


def coi2_weights(m):
    if not isinstance(m, (int, np.integer)) or m < 1:
        raise MeasureError(f"M must be a positive integer, got {m!r}")
    return np.arange(m, 0, -1)


def coi2_code(bits, m):
    """D = sum over k of (M - k) v[k], with v = +1 for bit 1 and -1 for bit 0."""
    bits = _finite_array(bits, "bits", m)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits: every decision must be 0 or 1")
    return int(np.dot(coi2_weights(m), 2 * bits.astype(int) - 1))


def reference(vrefp, vrefn):
    """Effective differential reference of the DAC in volts."""
    span = float(vrefp) - float(vrefn)
    if not math.isfinite(span) or span <= 0:
        raise MeasureError(f"references out of order: vrefp={vrefp}, vrefn={vrefn}")
    return DAC_GAIN * span


def estimate(code, m, vref):
    """Input estimate in volts from a CoI2 code of an M-cycle conversion."""
    total = m * (m + 1) // 2
    if not isinstance(code, (int, np.integer)) or abs(code) > total:
        raise MeasureError(f"code {code!r} outside +/-{total} for M={m}")
    return vref * code / total


def twos_complement(bits):
    """Integer from dout bits given LSB first (the last bit is the sign)."""
    bits = _finite_array(bits, "dout bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("dout bits: every bit must be 0 or 1")
    value = sum(int(b) << i for i, b in enumerate(bits))
    if bits[-1]:
        value -= 1 << bits.size
    return value


def logic_levels(voltages, vdd):
    """0/1 from sampled logic voltages; a level between 30% and 70% of vdd is an error."""
    voltages = _finite_array(voltages, "logic voltages")
    low = voltages < 0.3 * vdd
    high = voltages > 0.7 * vdd
    if not np.all(low | high):
        bad = voltages[~(low | high)]
        raise MeasureError(f"logic level undecided: {bad[:3]} V at vdd={vdd}")
    return high.astype(int)


def code_error_pct(inputs, estimates):
    """Largest |estimate - input| in % of full scale."""
    inputs = _finite_array(inputs, "inputs")
    estimates = _finite_array(estimates, "estimates", inputs.size)
    return float(np.max(np.abs(estimates - inputs)) / FULL_SCALE * 100)


def inl_pct(inputs, estimates):
    """Largest deviation from the least-squares line through the points, in % of full scale."""
    inputs = _finite_array(inputs, "inputs")
    estimates = _finite_array(estimates, "estimates", inputs.size)
    if inputs.size < 3 or np.unique(inputs).size < 3:
        raise MeasureError("INL needs at least three distinct inputs")
    slope, offset = np.polyfit(inputs, estimates, 1)
    residual = estimates - (slope * inputs + offset)
    return float(np.max(np.abs(residual)) / FULL_SCALE * 100)


def agreement_pct(model, transistors):
    """Largest difference between two sets of estimates, in % of full scale."""
    model = _finite_array(model, "model estimates")
    transistors = _finite_array(transistors, "transistor estimates", model.size)
    return float(np.max(np.abs(model - transistors)) / FULL_SCALE * 100)


def mean_over(time, values, start, stop):
    """Time average of a sampled waveform between start and stop (trapezoidal)."""
    time = _finite_array(time, "time")
    values = _finite_array(values, "values", time.size)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time: not increasing")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} s outside the run {time[0]} to {time[-1]} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def current_ratio(scheduled_ua, all_on_ua):
    """Mean first-integrator current under the schedule over its all-on value."""
    if not (math.isfinite(scheduled_ua) and math.isfinite(all_on_ua)):
        raise MeasureError("current: not finite")
    if all_on_ua <= 0 or scheduled_ua < 0:
        raise MeasureError(f"current: all-on {all_on_ua} uA and scheduled {scheduled_ua} uA must be positive")
    return scheduled_ua / all_on_ua


def power_uw(pins):
    """Sum of the mean powers (uW) that the sources deliver, given {pin: (volts, mean_ua)}."""
    if not pins:
        raise MeasureError("power: no pins")
    total = 0.0
    for name, (volts, current) in pins.items():
        if not (math.isfinite(volts) and math.isfinite(current)):
            raise MeasureError(f"power: pin {name} not finite")
        total += volts * current
    return total
