"""Sizes of the slice OTA from the gm/ID tables."""

import math

import numpy as np

from dolmen import gmid

K = 3                      # recycling mirror ratio
I_TAIL = 1.4e-6            # quiescent tail
CS, CD, CINT = 250e-15, 50e-15, 1e-12
CX = 150e-15               # X load per side: int2, adder and wiring
C_OUT = 30e-15             # own drain and wire capacitance at each output
Q_MAX = 250e-15 * 0.8 + 50e-15 * 0.4
T_PHASE = 446e-9


def pick_width(corner, device, length, current, gm_id_min):
    """Smallest width (0.5 um steps) that keeps gm/ID at or above gm_id_min."""
    for width in np.arange(0.5, 60.0, 0.5):
        c = gmid.curves(corner, device, length, vds=0.3)
        k = int(np.argmin(np.abs(c["id_w"] - current / width)))
        if c["gm_id"][k] >= gm_id_min:
            return float(width), float(c["gm_id"][k]), float(c["vgs"][k]), float(c["cgg_w"][k])
    raise ValueError("no width found")


def at_current(corner, device, length, width, current, vds=0.3):
    c = gmid.curves(corner, device, length, vds=vds)
    k = int(np.argmin(np.abs(c["id_w"] - current / width)))
    return {key: float(c[key][k]) for key in ("gm_id", "vgs", "cgg_w", "gds_id", "vth")}


def main():
    # each quarter of the split input pair, plus the two nulling devices at 1/6 of a quarter
    i_quarter = I_TAIL / (4 + 2 / 6)
    w_in, g_in, v_in, c_in = pick_width("tt_hot", "nmos", 1.0, i_quarter, 25.0)
    w_in = max(w_in, 12.0)
    op_in = at_current("tt_hot", "nmos", 1.0, w_in, i_quarter)
    gm_eff = (K + 1) * op_in["gm_id"] * i_quarter
    cp = 2 * op_in["cgg_w"] * w_in + 2 / 6 * op_in["cgg_w"] * w_in / 2
    beta = CINT / (CINT + CS + CD + cp)
    print(f"XM1A..XM2B  w={w_in:g}u l=1u ng=2   gm/ID {op_in['gm_id']:.1f} at 70 C, {i_quarter*1e6:.2f} uA each")
    print(f"XMA1 XMA2   w={w_in/6:g}u l=1u        gm_aux = K*gm/6 of a quarter, about gm/8 of the slice")
    print(f"  Cp {cp*1e15:.0f} fF per side, beta {beta:.3f}, gm_eff {gm_eff*1e6:.1f} uS at 70 C")

    # settling, alone and joined
    c_series = CINT * (CS + CD + cp) / (CINT + CS + CD + cp)
    for name, cx in (("alone", CX), ("joined", CX / 4)):
        c_eff = cx + C_OUT + c_series
        tau = c_eff / (beta * gm_eff)
        i_slew = K * I_TAIL / 4
        t_slew = (Q_MAX + (cx + C_OUT) * Q_MAX / CINT) / i_slew
        print(f"  {name}: CL,eff {c_eff*1e15:.0f} fF, tau {tau*1e9:.1f} ns, "
              f"class-A slew bound {t_slew*1e9:.0f} ns, slew + 7 tau {(t_slew + 7*tau)*1e9:.0f} ns of {T_PHASE*1e9:.0f}")

    # tail headroom at 1.08 V, slow_cold
    op_sc = at_current("slow_cold", "nmos", 1.0, w_in, i_quarter)
    v_tail = 0.6 - op_sc["vgs"]
    w_tail = 8.0
    op_t = at_current("slow_cold", "nmos", 2.0, w_tail, I_TAIL, vds=0.3)
    print(f"XMT         w={w_tail:g}u l=2u ng=2    tail node {v_tail:.2f} V at slow_cold, "
          f"VGS {op_t['vgs']:.2f} V, Vth {op_t['vth']:.2f} V, stays in saturation")

    # recycling mirrors and cascodes
    op_d = at_current("tt", "pmos", 0.5, 4.0, i_quarter)
    print(f"XM3B XM4B   w=4u l=0.5u            gm/ID {op_d['gm_id']:.1f}, short so the mirror pole stays above the crossover")
    print(f"XM3A XM4A   w={4*K:g}u l=0.5u ng=3    mirror ratio K = {K}")
    i_branch = K * i_quarter - i_quarter
    op_c = at_current("tt", "pmos", 0.5, 4.0, i_branch)
    print(f"XM5 XM6     w=4u l=0.5u            VSG {op_c['vgs']:.2f} V at {i_branch*1e6:.2f} uA")
    op_b = at_current("slow_cold", "pmos", 8.0, 1.25, 0.25e-6, vds=0.6)
    print(f"XMP0        w=1.25u l=8u           VSG {op_b['vgs']:.2f} V at 0.25 uA (slow_cold), "
          f"folding node about {op_b['vgs'] - op_c['vgs']:.2f} V below VDD")
    op_s = at_current("tt", "nmos", 2.0, 6.0, i_branch, vds=0.3)
    print(f"XM9 XM10    w=6u l=2u              gds/ID {op_s['gds_id']:.2f}/V, so the NMOS side is cascoded")
    print(f"XM3C XM4C   w=1.5u l=0.5u          class-AB share of the sinks")
    print(f"XMC1..XMC4  w=0.15u l=8u           moderate inversion for a wide common-mode range")


if __name__ == "__main__":
    main()
