"""Sizes of the slice OTA from the gm/ID tables and a 1/f sweep."""

import numpy as np

from dolmen import gmid, kit

I_BIAS = 0.25e-6
I_TAIL = 1.75e-6
I_AUX = I_TAIL / 8
I_BRANCH = 0.3e-6
CS, CD, CINT = 254e-15, 51e-15, 1018e-15
CX = 150e-15                # X load per side: int2, adder and wiring
C_OUT = 30e-15              # own drain and wire capacitance at each output
C_SWITCH = 10e-15           # S3, wiring and the nulling pair at each virtual ground
NOISE_BUDGET = 15e-6        # per slice at its virtual ground, 1 Hz to 1 kHz; int1_noise_drawn decides
T_PHASE = 446e-9
X_STEP = 0.445              # X after the largest step (int1_step)
VCM = 0.6


def point(corner, device, length, width, current, vds=0.3):
    c = gmid.curves(corner, device, length, vds=vds)
    k = int(np.argmin(np.abs(np.log(np.maximum(c["id_w"], 1e-30)) - np.log(current / width))))
    return {key: float(c[key][k]) for key in ("gm_id", "vgs", "cgg_w", "gds_id", "vth")}


def current_at(corner, device, length, width, vgs, vds):
    # weak-inversion drain current with the VDS dependence of the tables (DIBL)
    table = [gmid.curves(corner, device, length, vds=v) for v in (0.15, 0.3, 0.6)]
    ids = [np.interp(vgs, c["vgs"], np.log(np.maximum(c["id_w"], 1e-30))) for c in table]
    return width * float(np.exp(np.interp(vds, (0.15, 0.3, 0.6), ids)))


def gate_noise(corner, device, length, width, current):
    """Gate-referred noise of one device, integrated from 1 Hz to 1 kHz (V rms)."""
    vdd = kit.CORNERS[corner]["vdd"]
    vgs = point(corner, device, length, width, current)["vgs"]
    if device == "nmos":
        body = (f"vd d 0 0.3\nvg g 0 {vgs} ac 1\n"
                f"xm1 dd g 0 0 sg13_lv_nmos w={width}u l={length}u\n")
    else:
        body = (f"vsup s 0 {vdd}\nvd d 0 {vdd - 0.3}\nvg g 0 {vdd - vgs} ac 1\n"
                f"xm1 dd g s s sg13_lv_pmos w={width}u l={length}u\n")
    deck = (f"* gate noise\n{kit.header(corner)}{body}vs d dd 0\nh1 out 0 vs 1\nrl out 0 1\n"
            ".control\nset num_threads=1\nnoise v(out) vg dec 10 1 1k\nsetplot noise2\n"
            "echo \"noise $&inoise_total\"\n.endc\n.end\n")
    log = kit.run(deck, kit.ROOT / "build" / "sizing" / "ota1_noise", name="noise")
    line = [l for l in log.splitlines() if l.startswith("noise ")]
    if not line:
        raise RuntimeError("noise sweep printed no figure")
    return float(line[0].split()[1])


def mirror_current(corner, w_diode, w_source, length, vsd):
    """Drain current of one folding source fed from the IB diode, by a DC run."""
    vdd = kit.CORNERS[corner]["vdd"]
    deck = (f"* mirror\n{kit.header(corner)}vsup vdd 0 {vdd}\nib ib 0 {I_BIAS}\n"
            f"xd ib ib vdd vdd sg13_lv_pmos w={w_diode:.2f}u l={length}u\n"
            f"xs d ib vdd vdd sg13_lv_pmos w={w_source}u l={length}u\nvd d 0 {vdd - vsd}\n"
            ".control\nset num_threads=1\nop\nlet i = -i(vd)\necho \"current $&i\"\n.endc\n.end\n")
    log = kit.run(deck, kit.ROOT / "build" / "sizing" / "ota1_mirror", name="mirror")
    line = [l for l in log.splitlines() if l.startswith("current ")]
    if not line:
        raise RuntimeError("mirror run printed no current")
    return abs(float(line[0].split()[1]))


def main():
    hot = "tt_hot"

    # input pair: area for 1/f first, then gm at 70 C
    # A longer pair adds gate charge at the virtual ground, so settling sets the length.
    i_in = (I_TAIL) / 2
    w_in, l_in = 40.0, 2.0
    op_in = point(hot, "nmos", l_in, w_in, i_in)
    gm = op_in["gm_id"] * i_in
    v_in = gate_noise(hot, "nmos", l_in, w_in, i_in)
    print(f"XM1 XM2     w={w_in:g}u l={l_in:g}u ng=4    {w_in*l_in:.0f} um2, {v_in*1e6:.1f} uV each (1 Hz to 1 kHz), "
          f"gm/ID {op_in['gm_id']:.1f} at 70 C, {i_in*1e6:.2f} uA")

    # nulling pair on its own tail, an eighth of the main pair
    print(f"XMA1 XMA2   w={w_in/8:g}u l={l_in:g}u      gm_aux = gm/8, tail {I_AUX*1e6:.2f} uA")

    # settling, alone and joined
    cp = op_in["cgg_w"] * w_in + C_SWITCH
    beta = CINT / (CINT + CS + CD + cp)
    c_series = CINT * (CS + CD + cp) / (CINT + CS + CD + cp)
    for name, cx in (("alone", CX), ("joined", CX / 4)):
        tau = (cx + C_OUT + c_series) / (beta * gm)
        print(f"  {name}: Cp {cp*1e15:.0f} fF, beta {beta:.3f}, tau {tau*1e9:.1f} ns at 70 C, "
              f"7 tau {7*tau*1e9:.0f} ns of {T_PHASE*1e9:.0f}")

    # tail, sized at the largest DIBL against its diode so it never outgrows the folding sources
    dibl = {}
    for corner in ("tt", "slow_cold", "fast_hot"):
        v_bn = point(corner, "nmos", 2.0, 1.25, I_BIAS)["vgs"]
        v_tail = 0.6 - point(corner, "nmos", l_in, w_in, i_in)["vgs"]
        dibl[corner] = (current_at(corner, "nmos", 2.0, 1.0, v_bn, v_tail)
                        / current_at(corner, "nmos", 2.0, 1.0, v_bn, v_bn))
        print(f"            {corner}: tail node {v_tail:.2f} V, diode {v_bn:.2f} V, DIBL x{dibl[corner]:.2f}")
    w_tail = np.floor(I_TAIL / I_BIAS * 1.25 / max(dibl.values()) * 5) / 5
    print(f"XMT         w={w_tail:g}u l=2u ng=2      {w_tail/1.25:.1f} times the diode width for {I_TAIL*1e6:.2f} uA")

    # folding sources: area for 1/f, as much as the IB line's wake allows (int1_wake)
    # The diode and the sources keep their W/L of 0.62u/4u and 4u/4u, so IB sits where the bias
    # block expects it and the folding current stays. The wider tail takes more of it, which
    # raises gm and leaves the cascode branches about 0.3 uA.
    i_p = i_in + I_AUX / 2 + I_BRANCH
    l_p = 4.9
    w_diode = round(0.62 * l_p / 4, 2)
    w_p = l_p
    op_p = point(hot, "pmos", l_p, w_p, i_p)
    w_c, l_c = 8.0, 1.5
    op_c = point(hot, "pmos", l_c, w_c, I_BRANCH)
    v_p = gate_noise(hot, "pmos", l_p, w_p, i_p)
    share_p = v_p * op_p["gm_id"] * i_p / gm
    print(f"XM3 XM4     w={w_p:g}u l={l_p:g}u      {i_p*1e6:.2f} uA, gm/ID {op_p['gm_id']:.1f}, "
          f"{share_p*1e6:.1f} uV each at the input")
    # The high output of the largest step leaves the cascode what the source does not take of
    # the room above it, and that room is smallest at 1.08 V and 70 C.
    vsd = {}
    for corner in ("tt", "slow_cold", "fast_hot", "slow_hot"):
        vsd[corner] = (point(corner, "pmos", l_p, w_p, i_p)["vgs"]
                       - point(corner, "pmos", l_c, w_c, I_BRANCH)["vgs"])
        room = kit.CORNERS[corner]["vdd"] - VCM - X_STEP / 2 - vsd[corner]
        print(f"            {corner}: sources at VSD {vsd[corner]:.2f} V (cascodes share their gate), "
              f"{room:.2f} V left on a cascode at the largest step")
    # The sources sit far below their diode's 0.55 V, which the tables' VDS grid resolves
    # poorly, so their current comes from a DC run of the mirror itself.
    print(f"XMP0 XMPN   w={w_diode:.2f}u l={l_p:g}u      {I_BIAS*1e6:.2f} uA each, "
          f"{mirror_current('tt', w_diode, w_p, l_p, vsd['tt'])*1e6:.2f} uA in a source at VSD {vsd['tt']:.2f} V")
    print(f"XM5 XM6     w={w_c:g}u l={l_c:g}u              VSG {op_c['vgs']:.2f} V at {I_BRANCH*1e6:.1f} uA, "
          f"{w_c*l_c:g} um2 against 1/f")

    # sinks and their diodes
    # Area for 1/f at the W/L of 1u/4u. More gate on CMN slows the output common mode of a
    # waking slice (int1_wake).
    w_s, l_s = 1.22, 4.9
    op_s = point(hot, "nmos", l_s, w_s, I_BRANCH)
    v_s = gate_noise(hot, "nmos", l_s, w_s, I_BRANCH)
    share_s = v_s * op_s["gm_id"] * I_BRANCH / gm
    # The sinks carry what the tail leaves against the 0.2 uA of XMDC, so a sink is 1.4 times
    # XMDC. The CMFB pairs then sit balanced with the output common mode where it was with
    # 0.4 uA sinks, and a waking slice's common mode settles in time (int1_wake).
    print(f"XM9 XM10    w={w_s:g}u l={l_s:g}u       {I_BRANCH*1e6:.1f} uA, 1.4 times XMDC (w={w_s / 1.42:.2f}u), "
          f"{share_s*1e6:.1f} uV each at the input")
    op_n = point("tt", "nmos", 1.0, 4.0, I_BRANCH)
    print(f"XM7 XM8     w=4u l=1u              gm/ID {op_n['gm_id']:.1f}, VGS {op_n['vgs']:.2f} V")

    # noise of one slice at its virtual ground
    total = np.sqrt(2 * v_in**2 + 2 * share_p**2 + 2 * share_s**2)
    print(f"  slice 1/f estimate {total*1e6:.1f} uV against {NOISE_BUDGET*1e6:.1f} uV")

    # folding-node clamps and slew sensors
    # The clamp diode takes the pair's excess current once a folding node collapses, and the
    # sensors mirror it, so the boost ends when the excess does. Short channels keep the
    # folding nodes light, because the sensors' gate charge on bare nodes held the boost on
    # after the error had reversed.
    i_excess = I_TAIL + I_AUX - i_p
    for corner in ("slow_cold", "tt", "fast_hot"):
        c = gmid.curves(corner, "pmos", 0.5, vds=0.6)
        rest = np.interp(0.15, c["vgs"], c["id_w"]) * 0.5
        vsg = np.interp(np.log(i_excess / 0.5), np.log(np.maximum(c["id_w"], 1e-30)), c["vgs"])
        print(f"XMKN XMKP   w=0.5u l=0.5u          {corner}: {rest*1e9:.1f} nA at rest, "
              f"VSG {vsg:.2f} V at the {i_excess*1e6:.2f} uA excess")
    boost, push = 0.5 * 6, 2.0
    print("XMS1 XMS2   w=0.25u l=0.5u         half the clamp current into the boost diode")
    print(f"XMB1 XMB2   w=1.5u l=1u            six times XMDN (w=0.25u l=1u), {boost:g} times the clamp current")
    print(f"XMS3 XMS4   w=1u l=0.5u            {push:g} times the clamp current into the opposite folding node")
    # Common mode while slewing: the collapsed side sinks I_BRANCH plus the boost, the other
    # side passes its folding current less its share of the nulling tail plus the push.
    down = I_BRANCH + boost * i_excess
    up = i_p - I_AUX / 2 - I_BRANCH + push * i_excess
    print(f"  slewing: {down*1e6:.2f} uA down on one output, {up*1e6:.2f} uA up on the other")
    leak = current_at("tt", "nmos", 4.0, 0.3, point("tt", "nmos", 2.0, 1.25, I_BIAS)["vgs"], 0.3)
    print(f"XMLN XMLP   w=0.3u l=4u            {leak*1e9:.0f} nA from each boost diode")

    # common-mode feedback
    print("XMC1..XMC4  w=0.6u l=4u            0.1 uA each, so closing the null ties moves the output CM by about 1 mV")
    print("XMCT1 XMCT2 w=1u l=2u              0.2 uA each, 0.8 times the BN diode")

    # quiescent current of one OTA
    i_total = 2 * i_p + 2 * 0.2e-6 + 2 * I_BIAS
    print(f"  OTA current {i_total*1e6:.2f} uA (folding {2*i_p*1e6:.2f}, CMFB 0.40, bias {2*I_BIAS*1e6:.2f})")


if __name__ == "__main__":
    main()
