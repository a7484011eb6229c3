"""Delay of the clkgen delay element (a current-limited stage into a MIM capacitor and two
inverters) at every sweep corner, over the length of its rail-side limiter.

Usage: python3 sizing/clkgen_sweep.py [OUTDIR]   (default build/tables)
Writes OUTDIR/clkgen_delay_<corner>.npz.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dolmen import kit

LENGTHS = [4.0, 6.0, 8.0, 12.0, 16.0, 20.0]
WIDTH_N = 0.15
CAP_SIDE = 3.2
CORNERS = ["tt", "slow_cold", "fast_hot", "tt_hot", "slow_hot"]


def deck(corner, length):
    c = kit.CORNERS[corner]
    vdd = c["vdd"]
    half = vdd / 2
    return f"""* long-channel delay pair
{kit.header(corner)}.subckt inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w={{wn}} l={{l}}
xp y a vdd vdd sg13_lv_pmos w={{wp}} l={{l}}
.ends
vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 5n 0.5n 0.5n 100n 200n)
xdrive in a vdd 0 inv
xsp b a vdd vdd sg13_lv_pmos w=0.15u l=1u
xsn b a sn 0 sg13_lv_nmos w=0.15u l=0.13u
xln sn vdd 0 0 sg13_lv_nmos w={WIDTH_N}u l={length}u
xcb b 0 cap_cmim w={CAP_SIDE}u l={CAP_SIDE}u
xr1 b c vdd 0 inv wn=0.15u wp=0.3u l=0.5u
xr2 c y vdd 0 inv
xl y z vdd 0 inv
.control
set num_threads=1
save v(a) v(y) i(vsup)
tran 10p 210n
meas tran trise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
meas tran tfall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
meas tran charge integ i(vsup) from=0 to=200n
echo "result $&trise $&tfall $&charge"
.endc
.end
"""


def one(corner, length, outdir):
    work = Path(outdir) / "work" / "clkgen" / f"{corner}_{length}"
    log = kit.run(deck(corner, length), work, name="pair")
    line = [l for l in log.splitlines() if l.startswith("result")]
    if not line:
        raise RuntimeError(f"delay measure failed at {corner} L={length}")
    rise, fall, charge = (float(x) for x in line[0].split()[1:4])
    return rise, fall, -charge


def main(argv):
    outdir = Path(argv[1] if len(argv) > 1 else "build/tables")
    outdir.mkdir(parents=True, exist_ok=True)
    # two ngspice processes at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            rows = list(pool.map(lambda length: one(corner, length, outdir), LENGTHS))
            data = np.array(rows)
            np.savez(outdir / f"clkgen_delay_{corner}.npz", lengths=np.array(LENGTHS),
                     width_n=WIDTH_N, rise=data[:, 0], fall=data[:, 1],
                     charge=data[:, 2])
            print(corner, " ".join(f"L={l:g}:{r * 1e9:.2f}/{f * 1e9:.2f}ns"
                                   for l, (r, f, _) in zip(LENGTHS, rows)))


if __name__ == "__main__":
    main(sys.argv)
