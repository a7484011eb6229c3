"""ota2 sizes from the gm/ID tables, plus three small bias sweeps of our own."""

import numpy as np

from dolmen import gmid, kit

IB = 0.25e-6
UNIT = IB / 2
WORK = kit.ROOT / "build" / "work" / "int2" / "sizing_ota2"


def width(device, length, current, gm_id, corner="tt", vds=0.3):
    point = gmid.at_gm_id(corner, device, length, gm_id, vds=vds)
    return max(0.5, np.round(current / point["id_w"] / 0.5) * 0.5), point


def node_voltage(corner, body, node):
    deck = (f"* ota2 bias sweep\n{kit.header(corner)}vsup vdd 0 {kit.CORNERS[corner]['vdd']}\n"
            f"vcm vcm 0 0.6\n{body}.control\nset num_threads=1\nop\n"
            f"echo \"node = $&v({node})\"\n.endc\n.end\n")
    log = kit.run(deck, WORK, name="bias")
    line = [l for l in log.splitlines() if l.startswith("node = ")]
    if not line:
        raise RuntimeError(f"no operating point for {node} at {corner}")
    return float(line[0].split("=")[1])


def main():
    print(f"unit current {UNIT * 1e9:.0f} nA (IB = {IB * 1e6:.2f} uA into a two-unit diode)")

    # input pair: long enough for a low threshold at 0.6 V common mode
    for length in (0.13, 1.0):
        vth = gmid.curves("slow_cold", "nmos", length, vds=0.3)["vth"][60]
        print(f"  nmos vth at L = {length} um, slow_cold: {vth:.2f} V")
    w_in, p_in = width("nmos", 1.0, UNIT, 30.6)
    print(f"input pair w = {w_in} l = 1 um: gm/ID 30.6 at tt, gm {30.6 * UNIT * 1e6:.2f} uS, "
          f"VGS {p_in['vgs']:.2f} V")

    # pmos unit for the mirror, the folding sources and the cascodes
    w_p, p_p = width("pmos", 1.0, UNIT, 28.2)
    print(f"pmos unit w = {w_p} l = 1 um: gm/ID 28.2, gds/ID {p_p['gds_id']:.3f} /V at 0.3 V")

    # nmos sink and cascode: the longest channels give the lowest gds/ID at 0.15 V
    for length in (1.0, 2.0, 4.0, 8.0):
        g = gmid.at_gm_id("slow_cold", "nmos", length, 25.0, vds=0.15)["gds_id"]
        print(f"  nmos gds/ID at L = {length} um, 0.15 V, slow_cold: {g:.2f} /V")
    w_sink, p_sink = width("nmos", 8.0, UNIT, 22.0)
    w_cas, p_cas = width("nmos", 4.0, UNIT, 25.0)
    print(f"sink w = {w_sink} l = 8 um: gm/ID 22, gds/ID {p_sink['gds_id']:.2f} /V")
    print(f"nmos cascode w = {w_cas} l = 4 um: gm/ID 25, gds/ID {p_cas['gds_id']:.2f} /V")

    # triode sense: about 30 mV across each device at 0.6 V on its gate
    for length in (2, 5, 10):
        body = (f"isense s 0 {-UNIT}\nxm1 s vcm 0 0 sg13_lv_nmos w=0.15u l={length}u\n")
        print(f"  triode sense w = 0.15 l = {length} um: {node_voltage('tt', body, 's') * 1e3:.0f} mV")
    print("triode sense w = 0.15 l = 5 um, replica the same, tail two fingers")

    # nmos cascode bias: SELFN should sit near 0.15 V at every corner
    best = None
    for length in (8, 12, 16, 20):
        body = (f"ib vdd vbnc {UNIT / 2}\nxm1 vbnc vbnc selfn 0 sg13_lv_nmos w=1u l=4u\n"
                f"xm2 selfn vbnc 0 0 sg13_lv_nmos w=0.15u l={length}u\n")
        values = [node_voltage(c, body, "selfn") for c in ("slow_cold", "fast_hot")]
        print(f"  self-cascode nmos l = {length} um: {values[0]:.3f} V slow_cold, {values[1]:.3f} V fast_hot")
        score = max(abs(v - 0.15) for v in values)
        if best is None or score < best[0]:
            best = (score, length)
    print(f"nmos cascode bias w = 0.15 l = {best[1]} um below w = 1 l = 4 um")

    # pmos cascode bias: half of the 0.18 V above a 0.9 V output at slow_cold across the sources
    best = None
    for w in (0.15, 0.2, 0.3):
        body = (f"ib vbpc 0 {UNIT / 2}\nxm1 selfp vbpc vdd vdd sg13_lv_pmos w={w}u l=2u\n"
                f"xm2 vbpc vbpc selfp vdd sg13_lv_pmos w=2u l=1u\n")
        drop = kit.CORNERS["slow_cold"]["vdd"] - node_voltage("slow_cold", body, "selfp")
        print(f"  self-cascode pmos w = {w} um: {drop * 1e3:.0f} mV at slow_cold")
        if best is None or abs(drop - 0.09) < best[0]:
            best = (abs(drop - 0.09), w)
    print(f"pmos cascode bias w = {best[1]} l = 2 um above w = 2 l = 1 um")

    supply = IB + 2 * 2 * UNIT + UNIT + 2 * UNIT / 2
    print(f"supply current {supply * 1e6:.2f} uA (diode, two folding sources, replica, two bias branches)")


if __name__ == "__main__":
    main()
