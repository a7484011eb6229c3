"""Transmission-gate sizes for int2 and the adder from the slow_cold Ron tables."""

import numpy as np

from dolmen import gmid

CORNER = "slow_cold"
LENGTHS = [0.13, 0.18, 0.26, 0.5]


def tg_ron(length, vin):
    # nmos and pmos of equal width in parallel, per um
    rn = np.array([gmid.ron(CORNER, "nmos", length, v) for v in vin])
    rp = np.array([gmid.ron(CORNER, "pmos", length, v) for v in vin])
    return 1 / (1 / rn + 1 / rp)


def pick_width(ron_um, resistance):
    # widths on a 0.05 um grid, never below the kit minimum
    return max(0.15, np.ceil(ron_um / resistance / 0.05) * 0.05)


def main():
    swing = np.linspace(0.3, 0.9, 31)
    worst = {length: tg_ron(length, swing).max() for length in LENGTHS}
    length = min(worst, key=worst.get)
    ron_um = worst[length]
    print(f"L = {length} um: worst TG Ron {ron_um / 1e3:.1f} kohm*um over 0.3 to 0.9 V at {CORNER}")
    for other in LENGTHS:
        print(f"  L = {other}: {worst[other] / 1e3:.1f} kohm*um")

    # int2: two switches in series with Cs2, tau 10 ns or less
    w_int2 = pick_width(ron_um, 10e-9 / 80e-15 / 2)
    print(f"int2 switches w = {w_int2:.2f} um: Ron {ron_um / w_int2 / 1e3:.0f} kohm, "
          f"tau {2 * ron_um / w_int2 * 80e-15 * 1e9:.1f} ns with Cs2 = 80 fF")

    # adder: one switch per capacitor, tau 5 ns or less; u spans the whole input range
    ron_u = tg_ron(length, np.linspace(0.2, 1.0, 41)).max()
    loads = {"Cu (u)": (5e-15, ron_u), "C1 (x1)": (40e-15, ron_um),
             "C2 (x2)": (100e-15, ron_um), "top plates": (145e-15, ron_um)}
    for name, (cap, ron) in loads.items():
        width = pick_width(ron, 5e-9 / cap)
        print(f"adder {name} switches w = {width:.2f} um: Ron {ron / width / 1e3:.0f} kohm, "
              f"tau {ron / width * cap * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
