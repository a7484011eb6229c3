"""Comparator sizes from the gm/ID and delay tables."""

import numpy as np

from dolmen import gmid

CORNER = "slow_cold"
VDD = 1.08
VCM = 0.6
C_TOP = 150e-15
F_CLK = 1.05e6


def main():
    # input pair: the threshold has to sit well below the 0.6 V common mode at slow_cold
    pick = None
    for length in (0.13, 0.26, 0.5):
        c = gmid.curves(CORNER, "nmos", length, vds=0.6)
        k = int(np.argmin(np.abs(c["vgs"] - VCM)))
        print(f"  L = {length} um: vth {c['vth'][k]:.2f} V, {c['id_w'][k] * 1e6:.1f} uA/um at VGS = 0.6 V")
        if c["vth"][k] < 0.35 and pick is None:
            pick = (length, c["cgg_w"][k])
    length, cgg_w = pick
    w_in = 1.0
    cgg = w_in * cgg_w
    print(f"input pair w = {w_in} l = {length} um: Cgg {cgg * 1e15:.2f} fF, "
          f"{100 * cgg / C_TOP:.1f} % of the adder's top plate")

    # regeneration: cross-coupled pairs at minimum length, half a micron wide
    n = gmid.curves(CORNER, "nmos", 0.13, vds=0.6)
    p = gmid.curves(CORNER, "pmos", 0.13, vds=0.6)
    k = int(np.argmin(np.abs(n["vgs"] - VDD / 2)))
    w_latch = 0.5
    gm = w_latch * (n["gm"][k] + p["gm"][k]) / 10.0
    c_node = w_latch * (n["cgg_w"][k] + p["cgg_w"][k]) + 2e-15
    tau = c_node / gm
    t_regen = tau * np.log(0.5 * VDD / 1e-3)
    print(f"latch w = {w_latch} l = 0.13 um: gm {gm * 1e6:.0f} uS, node {c_node * 1e15:.1f} fF, "
          f"tau {tau * 1e12:.0f} ps, 1 mV to VDD/2 in {t_regen * 1e9:.2f} ns")

    # downstream logic, one inverter with fanout 4 per stage, three stages
    table = np.load(gmid.TABLES / f"delay_{CORNER}.npz")
    stage = float(table["delay"][0, 1].max())
    print(f"buffer, latch and driver: 3 stages of {stage * 1e12:.0f} ps, min widths 0.3 um")
    print(f"decision estimate {(t_regen + 3 * stage) * 1e9:.2f} ns against 10 ns")

    # tail and precharge
    print("tail w = 1 l = 0.13 um, precharge w = 0.3 l = 0.13 um")
    print("output drivers nmos w = 0.5, pmos w = 1 l = 0.13 um for the fanout of four slices")
    charge = 4 * c_node * VDD + 30e-15 * VDD
    print(f"supply estimate {charge * F_CLK * 1e6:.3f} uA: four precharged nodes and BIT's wiring")


if __name__ == "__main__":
    main()
