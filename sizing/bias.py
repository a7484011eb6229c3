"""Bias mirror unit from the gm/ID tables."""

import numpy as np

from dolmen import gmid, kit

WORK = kit.ROOT / "build" / "work" / "int2" / "sizing_bias"

IBIAS = 1e-6
SINKS = 5
UNIT = 0.25e-6


def main():
    units = round(IBIAS / UNIT)
    print(f"reference diode {units} units, {SINKS} sinks of one unit, {UNIT * 1e6:.2f} uA each")

    # lower device: gds/ID levels off near 0.7 /V beyond 4 um, so 8 um buys area for matching
    for length in (2.0, 4.0, 8.0):
        c = gmid.curves("tt", "nmos", length, vds=0.15)
        k = int(np.argmin(np.abs(c["id_w"] - UNIT / 1.0)))
        print(f"  L = {length} um, w = 1 um: gm/ID {c['gm_id'][k]:.1f}, gds/ID {c['gds_id'][k]:.2f} /V")
    c = gmid.curves("tt", "nmos", 8.0, vds=0.15)
    k = int(np.argmin(np.abs(c["id_w"] - UNIT)))
    print(f"lower device w = 1 l = 8 um: gm/ID {c['gm_id'][k]:.1f}, VGS {c['vgs'][k]:.2f} V at tt")

    # upper device: 64 times the aspect ratio; check the mirror ratio over the drain range
    for corner in ("tt", "slow_cold", "fast_hot"):
        deck = (f"* bias unit check\n{kit.header(corner)}"
                ".subckt unit d g s\nxa x g s s sg13_lv_nmos w=1u l=8u\nxb d g x s sg13_lv_nmos w=8u l=1u\n.ends\n"
                f"iref 0 g {IBIAS}\nx1 g g 0 unit\nx2 g g 0 unit\nx3 g g 0 unit\nx4 g g 0 unit\n"
                "vout d 0 0.3\nxo d g 0 unit\n.control\nset num_threads=1\ndc vout 0.3 0.9 0.6\n"
                "let low = i(vout)[0]\nlet high = i(vout)[1]\necho \"ratio = $&low $&high\"\n.endc\n.end\n")
        log = kit.run(deck, WORK, name="unit")
        low, high = (-float(v) / UNIT for v in [l for l in log.splitlines() if l.startswith("ratio")][0].split()[2:4])
        print(f"  {corner}: sink/unit {low:.3f} at 0.3 V, {high:.3f} at 0.9 V on the drain")
    print("upper device w = 8 l = 1 um, aspect ratio 64 times the lower one")

    total = IBIAS + SINKS * UNIT
    print(f"total {total * 1e6:.2f} uA with IBIAS, nothing from VDD")


if __name__ == "__main__":
    main()
