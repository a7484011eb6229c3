"""Slice switch-off cycles of each speed, by exhaustive search.

Usage: python3 -m dolmen.schedule WEIGHTS [OUTPUT.svh]
"""

import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# M, reset cycles and the table's name prefix of each speed
SPEEDS = {"fast": (128, 3, "FAST"), "slow": (512, 13, "SLOW")}
NOISE_CAP = 1.15
COUNT_LIMIT = 512


@dataclass(frozen=True)
class Weights:
    """int1 supply current (uA) and noise per cycle (uV rms) with s slices enabled, s = 1 to N."""
    current: dict
    noise: dict

    @property
    def slices(self):
        return len(self.current)


@dataclass(frozen=True)
class Schedule:
    cycles: tuple
    current_ratio: float
    noise_ratio: float


def read_weights(path):
    """Reads a weight file: '#' lines, then one 'slices current_ua noise_uv' line per slice count."""
    current = {}
    noise = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected slices, current and noise, got {line!r}")
        try:
            slices = int(fields[0])
            values = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if slices in current:
            raise ValueError(f"{path}:{number}: {slices} slices given twice")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"{path}:{number}: current and noise must be positive, got {line!r}")
        current[slices], noise[slices] = values
    if not current:
        raise ValueError(f"{path}: no weights")
    if sorted(current) != list(range(1, len(current) + 1)):
        raise ValueError(f"{path}: slice counts {sorted(current)} are not 1 to {len(current)}")
    return Weights(current, noise)


def coi2(m):
    return np.arange(m, 0, -1, dtype=float)


def search(weights, m, reset_cycles, cap=NOISE_CAP, cycle_weights=None):
    """Switch-off cycles k1 <= k2 <= ... that give the least mean int1 current of a conversion.

    Slices leave one by one, the first at k1, and a cycle of m means that the slice stays on.
    The noise power of cycle k is weighted by the square of its CoI2 weight, and the weighted
    sum may rise to cap squared times its all-on value. Reset cycles run at full current. Among
    schedules of equal current the first in order of k1, k2, ... is kept.
    """
    n = weights.slices
    full_current = weights.current[n]
    full_noise = weights.noise[n] ** 2
    cycle_weights = coi2(m) if cycle_weights is None else np.asarray(cycle_weights, dtype=float)
    if cycle_weights.shape != (m,):
        raise ValueError(f"{cycle_weights.shape[0]} cycle weights for M = {m}")
    if n == 1:
        return Schedule((), 1.0, 1.0)

    # Weighted noise power and current before each cycle boundary
    cumulative = np.concatenate([[0.0], np.cumsum(cycle_weights ** 2)])
    total = cumulative[m]
    limit = cap ** 2 * full_noise * total
    currents = [weights.current[s] for s in range(n, 0, -1)]
    powers = [weights.noise[s] ** 2 for s in range(n, 0, -1)]
    boundaries = np.arange(m + 1)

    best = (math.inf, math.inf, None)
    outer = n - 3 if n > 2 else 0
    for head in itertools.combinations_with_replacement(range(m + 1), outer):
        start = head[-1] if head else 0
        current = full_current * reset_cycles
        noise = 0.0
        previous = 0
        for index, cycle in enumerate(head):
            current += currents[index] * (cycle - previous)
            noise += powers[index] * (cumulative[cycle] - cumulative[previous])
            previous = cycle
        if n == 2:
            last = boundaries
            current = current + currents[0] * last + currents[1] * (m - last)
            noise = noise + powers[0] * cumulative[last] + powers[1] * (total - cumulative[last])
            valid = np.ones_like(last, dtype=bool)
            grids = (last,)
        else:
            # the last two switch-offs over a grid
            one, two = outer, outer + 1
            middle = boundaries[:, None]
            last = boundaries[None, :]
            current = (current + currents[one] * (middle - previous) + currents[two] * (last - middle)
                       + currents[two + 1] * (m - last))
            noise = (noise + powers[one] * (cumulative[middle] - cumulative[previous])
                     + powers[two] * (cumulative[last] - cumulative[middle])
                     + powers[two + 1] * (total - cumulative[last]))
            valid = (middle >= start) & (last >= middle)
            grids = np.broadcast_arrays(middle, last)
        valid = valid & (noise <= limit * (1 + 1e-12))
        if not valid.any():
            continue
        lowest = current[valid].min()
        if lowest > best[0] * (1 + 1e-12):
            continue
        tied = valid & (current <= lowest * (1 + 1e-12))
        pick = np.unravel_index(np.argmax(tied), tied.shape)
        if current[pick] < best[0] * (1 - 1e-12):
            best = (float(current[pick]), float(noise[pick]),
                    head + tuple(int(grid[pick]) for grid in grids))
    if best[2] is None:
        raise ValueError("no schedule meets the noise cap, not even all slices on")
    return Schedule(best[2], best[0] / (full_current * (reset_cycles + m)),
                    math.sqrt(best[1] / (full_noise * total)))


def table(weights, source):
    """schedule.svh for both speeds."""
    if weights.slices != 4:
        raise ValueError(f"ctrl drives four slices, the weights give {weights.slices}")
    lines = [f"// Generated by dolmen/schedule.py (make schedule) from {source}",
             "// Slice switch-off cycles, counted in integration cycles k"]
    found = {}
    for speed, (m, reset_cycles, prefix) in SPEEDS.items():
        schedule = search(weights, m, reset_cycles)
        # A cycle of M never comes, but 512 does not fit the 9-bit count.
        if max(schedule.cycles) >= COUNT_LIMIT:
            raise ValueError(f"{speed}: a slice stays on, which the controller's count cannot hold")
        for index, cycle in enumerate(schedule.cycles, 1):
            lines.append(f"localparam int {prefix}_K{index} = {cycle};")
        found[speed] = schedule
    return "\n".join(lines) + "\n", found


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.strip())
    source = argv[1]
    weights = read_weights(source)
    text, found = table(weights, source)
    for speed, schedule in found.items():
        print(f"{speed}: k = {schedule.cycles}, current ratio {schedule.current_ratio:.4f}, "
              f"noise ratio {schedule.noise_ratio:.4f}")
    if len(argv) == 3:
        Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
