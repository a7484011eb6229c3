"""Switch sizes of the slice from the slow_cold Ron tables."""

import numpy as np

from dolmen import gmid

VIN = np.linspace(0.2, 1.0, 41)
LENGTHS = [0.13, 0.18, 0.26, 0.5]


def tg_worst(ln, lp, wn, wp, corner="slow_cold"):
    r = [1 / (wn / gmid.ron(corner, "nmos", ln, v) + wp / gmid.ron(corner, "pmos", lp, v)) for v in VIN]
    return max(r)


def main():
    # transmission gates where the switched node swings over the range
    worst_n = {l: gmid.ron("slow_cold", "nmos", l, 0.6) for l in LENGTHS}
    worst_p = {l: gmid.ron("slow_cold", "pmos", l, 0.6) for l in LENGTHS}
    ln = min(worst_n, key=worst_n.get)
    lp = min(worst_p, key=worst_p.get)
    print(f"TG lengths: nmos l={ln}u ({worst_n[ln]/1e3:.0f} kohm um at 0.6 V, "
          f"l=0.13u gives {worst_n[0.13]/1e3:.0f}), pmos l={lp}u ({worst_p[lp]/1e3:.0f} kohm um)")
    for name, w, cap in (("S1 input", 2.0, 254e-15), ("S3 top plate", 2.0, 254e-15),
                         ("series", 2.0, 0), ("RST", 1.0, 0)):
        r = tg_worst(ln, lp, w, w)
        line = f"{name}: TG w={w:g}u each, worst Ron {r/1e3:.1f} kohm over 0.2 to 1.0 V"
        if cap:
            line += f", tau {r*cap*1e9:.1f} ns with Cs"
        print(line)

    # single PMOS where both ends sit at VCM once settled
    for name, w, cap in (("S2 top plate to VCM", 2.0, 305e-15), ("Cd to VCM", 1.0, 51e-15),
                         ("hold capacitor to VCM", 0.3, 204e-15)):
        r = gmid.ron("slow_cold", "pmos", lp, 0.6) / w
        print(f"{name}: pmos w={w:g}u l={lp}u, Ron {r/1e3:.0f} kohm at 0.6 V, tau {r*cap*1e9:.1f} ns")

    # single devices at the references
    rp = gmid.ron("slow_cold", "pmos", 0.13, 1.0)
    rn = gmid.ron("slow_cold", "nmos", 0.13, 0.2)
    print(f"VREFP switch pmos w=1u l=0.13u: {rp/1e3:.1f} kohm, VREFN switch nmos w=1u l=0.13u: {rn/1e3:.1f} kohm")
    print(f"  Cs through both ends: tau {(rp + 2 * tg_worst(ln, lp, 2.0, 2.0)) * 254e-15 * 1e9:.1f} ns at worst")


if __name__ == "__main__":
    main()
