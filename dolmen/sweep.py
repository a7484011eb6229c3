"""gm/ID, switch resistance and gate delay tables from ngspice sweeps.

Usage: python3 -m dolmen.sweep OUTDIR
Writes OUTDIR/mos_<corner>.npz, OUTDIR/ron_<corner>.npz and OUTDIR/delay_<corner>.npz.
"""

import sys
from pathlib import Path

import numpy as np

from dolmen import kit

LENGTHS = [0.13, 0.18, 0.26, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 10.0
VDS = [0.15, 0.3, 0.6]
SWEEP_CORNERS = ["tt", "slow_cold", "fast_hot", "tt_hot", "slow_hot"]
OPS = ["ids", "gm", "gds", "cgg", "vth", "cgs", "cdd"]


def mos_deck(corner, device, length, vds):
    # pmos is swept as magnitudes with source at the rail
    c = kit.CORNERS[corner]
    vdd = c["vdd"]
    dev = f"n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"@{dev}[{op}]" for op in OPS)
    if device == "nmos":
        body = (f"vd d 0 {vds}\nvg g 0 0.5\nxm1 d g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u\n")
        sweep = "dc vg 0 1.2 0.01"
    else:
        body = (f"vs s 0 {vdd}\nvd d 0 {vdd - vds}\nvg g 0 0.5\n"
                f"xm1 d g s s sg13_lv_pmos w={WIDTH}u l={length}u\n")
        sweep = f"dc vg {vdd} {vdd - 1.2} -0.01"
    return (f"* {device} sweep\n{kit.header(corner)}{body}"
            f".control\nset num_threads=1\nset wr_singlescale\nsave {saves}\n{sweep}\n"
            f"wrdata out.txt {saves}\n.endc\n.end\n")


def sweep_mos(corner, outdir):
    work = Path(outdir) / "work" / corner
    tables = {}
    for device in ("nmos", "pmos"):
        data = np.zeros((len(LENGTHS), len(VDS), 121, len(OPS)))
        vgs = None
        for i, length in enumerate(LENGTHS):
            for j, vds in enumerate(VDS):
                kit.run(mos_deck(corner, device, length, vds), work, name="mos")
                raw = kit.read_wrdata(work / "out.txt", len(OPS))
                v = raw[:, 0]
                if device == "pmos":
                    v = kit.CORNERS[corner]["vdd"] - v
                vgs = v
                data[i, j] = np.abs(raw[:, 1:]) if device == "pmos" else raw[:, 1:]
                if device == "pmos":
                    data[i, j, :, OPS.index("vth")] = np.abs(raw[:, 1 + OPS.index("vth")])
        tables[device] = data
        tables["vgs"] = vgs
    np.savez(Path(outdir) / f"mos_{corner}.npz", nmos=tables["nmos"], pmos=tables["pmos"],
             vgs=tables["vgs"], lengths=np.array(LENGTHS), vds=np.array(VDS),
             width=WIDTH, ops=np.array(OPS))


def ron_deck(corner, device, length):
    # on-resistance per um of width against the switched voltage
    c = kit.CORNERS[corner]
    vdd = c["vdd"]
    if device == "nmos":
        dev = f"xm1 a g b 0 sg13_lv_nmos w=1u l={length}u\nvg g 0 {vdd}\n"
    else:
        dev = f"xm1 a g b vdd sg13_lv_pmos w=1u l={length}u\nvg g 0 0\nvsup vdd 0 {vdd}\n"
    return (f"* {device} ron\n{kit.header(corner)}va a 0 0.6\nvb b a 1m\n{dev}"
            f".control\nset num_threads=1\nset wr_singlescale\n"
            f"dc va 0 {vdd - 0.001} 0.02\nlet ron = 1m / abs(i(vb))\nwrdata out.txt ron\n.endc\n.end\n")


def sweep_ron(corner, outdir):
    work = Path(outdir) / "work" / corner
    lengths = [0.13, 0.18, 0.26, 0.5]
    out = {}
    for device in ("nmos", "pmos"):
        rows = []
        for length in lengths:
            kit.run(ron_deck(corner, device, length), work, name="ron")
            raw = kit.read_wrdata(work / "out.txt", 1)
            rows.append(raw[:, 1])
            out["vin"] = raw[:, 0]
        out[device] = np.array(rows)
    np.savez(Path(outdir) / f"ron_{corner}.npz", lengths=np.array(lengths), **out)


def delay_deck(corner, wn, fanout):
    # inverter with pmos at twice the width, driving fanout copies of itself
    c = kit.CORNERS[corner]
    wp = 2 * wn
    loads = "\n".join(f"xl{k} y z{k} vdd 0 inv" for k in range(fanout))
    return (f"* inverter delay\n{kit.header(corner)}"
            f".subckt inv a y vdd vss\nxn y a vss vss sg13_lv_nmos w={wn}u l=0.13u\n"
            f"xp y a vdd vdd sg13_lv_pmos w={wp}u l=0.13u\n.ends\n"
            f"vsup vdd 0 {c['vdd']}\nvin in 0 pulse(0 {c['vdd']} 1n 50p 50p 4n 10n)\n"
            f"xd in a vdd 0 inv\nxu a y vdd 0 inv\n{loads}\n"
            f".control\nset num_threads=1\ntran 5p 12n\n"
            f"meas tran tf trig v(a) val={c['vdd'] / 2} rise=1 targ v(y) val={c['vdd'] / 2} fall=1\n"
            f"meas tran tr trig v(a) val={c['vdd'] / 2} fall=1 targ v(y) val={c['vdd'] / 2} rise=1\n"
            f"echo \"result $&tf $&tr\"\n.endc\n.end\n")


def sweep_delay(corner, outdir):
    work = Path(outdir) / "work" / corner
    widths = [0.3, 0.6, 1.2]
    fanouts = [1, 4]
    table = np.zeros((len(widths), len(fanouts), 2))
    for i, wn in enumerate(widths):
        for j, fo in enumerate(fanouts):
            log = kit.run(delay_deck(corner, wn, fo), work, name="delay")
            line = [l for l in log.splitlines() if l.startswith("result")]
            if not line:
                raise RuntimeError(f"delay measure failed at {corner} wn={wn} fo={fo}")
            table[i, j] = [float(x) for x in line[0].split()[1:3]]
    np.savez(Path(outdir) / f"delay_{corner}.npz", widths=np.array(widths),
             fanouts=np.array(fanouts), delay=table)


def main(argv):
    outdir = Path(argv[1] if len(argv) > 1 else "build/tables")
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in SWEEP_CORNERS:
        sweep_mos(corner, outdir)
        sweep_ron(corner, outdir)
        sweep_delay(corner, outdir)
        print(f"tables for {corner} written")


if __name__ == "__main__":
    main(sys.argv)
