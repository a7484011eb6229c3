"""Switch lengths and widths of the slice from the slow_cold Ron tables."""

import numpy as np

from dolmen import gmid

VIN = np.linspace(0.2, 1.0, 41)
LENGTHS = [0.13, 0.18, 0.26, 0.5]


def tg_worst(ln, lp, wn, wp, corner="slow_cold"):
    r = [1 / (wn / gmid.ron(corner, "nmos", ln, v) + wp / gmid.ron(corner, "pmos", lp, v)) for v in VIN]
    return max(r)


def main():
    worst_n = {l: gmid.ron("slow_cold", "nmos", l, 0.6) for l in LENGTHS}
    worst_p = {l: gmid.ron("slow_cold", "pmos", l, 0.6) for l in LENGTHS}
    ln = min(worst_n, key=worst_n.get)
    lp = min(worst_p, key=worst_p.get)
    print(f"TG lengths: nmos l={ln}u ({worst_n[ln]/1e3:.0f} kohm um at 0.6 V, "
          f"l=0.13u gives {worst_n[0.13]/1e3:.0f}), pmos l={lp}u ({worst_p[lp]/1e3:.0f} kohm um)")
    for name, w, cap in (("S1 S2 S3 series", 2.0, 250e-15), ("RST", 1.0, 0), ("Cd to VCM", 1.0, 50e-15)):
        r = tg_worst(ln, lp, w, w)
        tau = r * cap
        print(f"{name}: w={w:g}u each, worst Ron {r/1e3:.1f} kohm over 0.2 to 1.0 V"
              + (f", tau {tau*1e9:.1f} ns with its capacitor" if cap else ""))
    rp = gmid.ron("slow_cold", "pmos", 0.13, 1.0)
    rn = gmid.ron("slow_cold", "nmos", 0.13, 0.2)
    print(f"VREFP switch pmos w=1u l=0.13u: {rp/1e3:.1f} kohm, VREFN switch nmos w=1u l=0.13u: {rn/1e3:.1f} kohm")


if __name__ == "__main__":
    main()
