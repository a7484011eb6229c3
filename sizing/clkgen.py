"""Sizes of clkgen and ctrlbuf from the delay tables.

Needs build/tables/delay_*.npz (make tables) and build/tables/clkgen_delay_*.npz
(python3 sizing/clkgen_sweep.py).
"""

import numpy as np

from dolmen import gmid

CORNERS = ["tt", "slow_cold", "fast_hot", "tt_hot", "slow_hot"]
LAG_RANGE = (3.0, 10.0)
GAP_RANGE = (5.0, 20.0)

# Loads in fF: phase lines reach four slices, int2 and the adder
PHASE_LOAD = 150 + 40
COMPLEMENT_LOAD = 30 + 20
LATCH_LOAD = 10 + 10
CTRL_LOAD = 60 + 40

# Gate delays around the delay pair and from P1D to P2, from the bench at tt (ns)
LAG_EXTRA = 0.3
GAP_EXTRA = 0.5


def pair_delay(corner):
    t = np.load(gmid.TABLES / f"clkgen_delay_{corner}.npz")
    lengths, fall = t["lengths"], t["fall"] * 1e9
    # long lengths outlast the sweep window and come out negative or falling
    keep = 1
    while keep < len(fall) and fall[keep] > fall[keep - 1] > 0:
        keep += 1
    return lengths[:keep], fall[:keep]


def delay_at(corner, length):
    lengths, fall = pair_delay(corner)
    return float(np.exp(np.interp(np.log(length), np.log(lengths), np.log(fall))))


def margin(length):
    """Smallest ratio by which lag and gap stay inside their ranges over the corners."""
    lags = [delay_at(c, length) + LAG_EXTRA for c in CORNERS]
    gaps = [lag + GAP_EXTRA for lag in lags]
    return min(min(lags) / LAG_RANGE[0], LAG_RANGE[1] / max(lags),
               min(gaps) / GAP_RANGE[0], GAP_RANGE[1] / max(gaps))


def drive(corner):
    """Inverter delay t0 + k * C / wn from the FO1 and FO4 entries (wn in um, C in fF)."""
    t = np.load(gmid.TABLES / f"delay_{corner}.npz")
    vdd = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32, "tt_hot": 1.2, "slow_hot": 1.08}[corner]
    cn = gmid.curves(corner, "nmos", 0.13)
    cp = gmid.curves(corner, "pmos", 0.13)
    cgg = [np.interp(vdd / 2, c["vgs"], c["cgg_w"]) * 1e15 for c in (cn, cp)]
    cin_per_wn = cgg[0] + 2 * cgg[1]
    delay = t["delay"].mean(axis=2) * 1e9
    k = np.mean((delay[:, 1] - delay[:, 0]) / (3 * cin_per_wn))
    t0 = np.mean(delay[:, 0] - k * cin_per_wn)
    return t0, k


def driver_width(load, target):
    t0, k = drive("slow_cold")
    return k * load / (target - t0)


def main():
    grid = np.arange(4.0, 20.01, 0.1)
    lag_length = float(grid[int(np.argmax([margin(length) for length in grid]))])
    lags = {c: delay_at(c, lag_length) + LAG_EXTRA for c in CORNERS}
    print(f"lag stage limiter L = {lag_length:.2f} um (W 0.15), margin {margin(lag_length):.2f}x: lag "
          + ", ".join(f"{c} {v:.1f}" for c, v in lags.items()) + " ns, gap "
          + ", ".join(f"{c} {v + GAP_EXTRA:.1f}" for c, v in lags.items()) + " ns")

    t0, k = drive("slow_cold")
    print(f"slow_cold inverter: t0 = {t0 * 1e3:.0f} ps, k = {k * 1e3:.2f} ps um/fF")
    for name, load, target in [("phase driver", PHASE_LOAD, 1.4),
                               ("complement driver", COMPLEMENT_LOAD, 1.4),
                               ("latch driver", LATCH_LOAD, 0.5),
                               ("ctrlbuf output", CTRL_LOAD, 1.5)]:
        wn = round(driver_width(load, target), 1)
        print(f"{name}: wn = {wn:.1f} um, wp = {2 * wn:.1f} um for {load} fF in {target} ns at slow_cold")


if __name__ == "__main__":
    main()
