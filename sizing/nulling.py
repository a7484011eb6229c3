"""Nulling pair, hold capacitors and hold switches of the slice offset nulling."""

import re

import numpy as np

from dolmen import gmid, kit

T_CLOCK = 952e-9
# NQ rises at the first fall of P1 with NULL high, and NULL stays high for 12 slow cycles.
# A slice woken in the reset cycles starts a cycle later.
HOLD_TIME = {"awake": 11.5 * T_CLOCK, "woken": 10.5 * T_CLOCK}
C_HOLD = 408e-15            # cap_cmim w=l=16.4u
W_PAIR = 0.15
L_PAIR = [30, 50, 80, 120]
W_TAIL = 1.0
W_SWITCH = 0.15             # hold switch, both devices
L_SWITCH = 2.0
RESIDUAL_TARGET = 0.25e-3   # sigma of the offset left after a cold-start slow window
# A 2-to-1 switch-off leaves 0.71 sigma/beta at X. With beta 0.6 a 4-sigma glitch stays
# inside the 2 mV row up to this residual.
RESIDUAL_MAX = 0.42e-3
NOISE_ROW = 15e-6
NOISE_GAIN = 1.2            # (Cs + Cd)/Cs
SLICES = 4
SEEDS = 20
CORNERS = ("tt", "slow_cold", "fast_hot")
# int1_noise with the nulling pair of this sizing (schematic): ota_slice_uv and ktc_uv
IN_BAND = {"tt": (15.78, 7.77), "slow_cold": (15.23, 7.42), "fast_hot": (16.15, 8.31)}


def ota_text(l_pair):
    text = (kit.ROOT / "cells" / "ota1.spice").read_text()
    text = re.sub(r"(XMA[12] \S+ \S+ TAILA VSS sg13_lv_nmos) w=\S+ l=\S+",
                  rf"\1 w={W_PAIR}u l={l_pair}u", text)
    return re.sub(r"(XMTA TAILA BN VSS VSS sg13_lv_nmos) w=\S+ l=\S+", rf"\1 w={W_TAIL}u l=2u", text)


def loop_deck(corner, l_pair, body, seed=None):
    """One slice OTA in its nulling network: ties, Cint, hold switches and hold capacitors."""
    head = kit.header(corner)
    if seed is not None:
        process = kit.CORNERS[corner]["process"]
        head = head.replace(f"mos_{process}\n", f"mos_{process}_mismatch\n") + f".option seed={seed}\n"
    side = 16.4 * np.sqrt(C_HOLD / 408e-15)
    return f"""* nulling loop
{head}{ota_text(l_pair)}
vdd vdd 0 {{vdd}}
vcm vcm 0 0.6
ib ib 0 0.25u
vdp gp vgp dc 0 ac 0.5
vdn gn vgn dc 0 ac -0.5
xota gp gn op on op on vcm hp hn ib 0 vdd 0 ota1
xtpn vgp vdd vcm 0 sg13_lv_nmos w=2u l=0.5u
xtpp vgp 0 vcm vdd sg13_lv_pmos w=2u l=0.18u
xtnn vgn vdd vcm 0 sg13_lv_nmos w=2u l=0.5u
xtnp vgn 0 vcm vdd sg13_lv_pmos w=2u l=0.18u
xcip vgp on cap_cmim w=25.99u l=25.99u
xcin vgn op cap_cmim w=25.99u l=25.99u
xhpn on vdd hp 0 sg13_lv_nmos w={W_SWITCH}u l={L_SWITCH}u
xhpp on 0 hp vdd sg13_lv_pmos w={W_SWITCH}u l={L_SWITCH}u
xhnn op vdd hn 0 sg13_lv_nmos w={W_SWITCH}u l={L_SWITCH}u
xhnp op 0 hn vdd sg13_lv_pmos w={W_SWITCH}u l={L_SWITCH}u
xchp hp 0 cap_cmim w={side:.2f}u l={side:.2f}u
xchn hn 0 cap_cmim w={side:.2f}u l={side:.2f}u
{body}.end
"""


def run_loop(corner, l_pair):
    """DC gain from the gates to the hold capacitors, loop time constant, held noise, range."""
    work = kit.ROOT / "build" / "sizing" / "nulling" / f"{corner}_{l_pair}"
    body = """.control
set num_threads=1
op
ac dec 40 10 100meg
let h = mag(v(hp)-v(hn))
set wr_singlescale
wrdata loop_ac.txt h
noise v(hp,hn) vdp dec 20 1k 10g
setplot noise2
echo "held_noise $&onoise_total"
dc vdp -10m 10m 0.5m
let held = v(hp)-v(hn)
set wr_singlescale
wrdata loop_dc.txt held
.endc
"""
    log = kit.run(loop_deck(corner, l_pair, body), work, name="loop")
    ac = kit.read_wrdata(work / "loop_ac.txt", 1)
    freq, gain = ac[:, 0], ac[:, 1]
    f3 = float(np.interp(-gain[0] / np.sqrt(2), -gain, freq))
    held = float(re.search(r"held_noise (\S+)", log).group(1))

    # The loop nulls as long as the held voltage still rises with the offset. It stops
    # where the outputs clip, and the range is the offset at half the small-signal slope.
    dc = kit.read_wrdata(work / "loop_dc.txt", 1)
    offset, volts = dc[:, 0], dc[:, 1]
    slope = np.gradient(volts, offset)
    inside = np.abs(slope) >= 0.5 * np.abs(slope[len(slope) // 2])
    reach = float(np.min(np.abs(offset[~inside]))) if np.any(~inside) else float(offset.max())
    return gain[0], 1 / (2 * np.pi * f3), held / gain[0], reach


def offset_sigma(corner, l_pair):
    """Input offset of the slice OTA over mismatch seeds, read from the nulled hold voltage."""
    gain, _, _, _ = run_loop(corner, l_pair)
    held = []
    for seed in range(1, SEEDS + 1):
        body = """.control
set num_threads=1
op
let held = v(hp) - v(hn)
echo "held $&held"
.endc
"""
        work = kit.ROOT / "build" / "sizing" / "nulling" / "seeds"
        log = kit.run(loop_deck(corner, l_pair, body, seed=seed), work, name="seed")
        held.append(float(re.search(r"held (\S+)", log).group(1)))
    offsets = np.array(held) / gain
    return float(np.std(offsets)), float(np.max(np.abs(offsets)))


def hold_pole(corner):
    """Pole (Hz) of the hold switch with its capacitor, at the worst hold voltage of 0.45 to 0.75 V.

    The Ron tables stop at 0.5 um, and a triode channel scales with its length.
    """
    scale = L_SWITCH / 0.5
    worst = 0.0
    for vin in (0.45, 0.6, 0.75):
        g = W_SWITCH / gmid.ron(corner, "nmos", 0.5, vin) + W_SWITCH / gmid.ron(corner, "pmos", 0.5, vin)
        worst = max(worst, scale / g)
    return 1 / (2 * np.pi * worst * C_HOLD)


def main():
    sigma, largest = offset_sigma("tt", L_PAIR[-1])
    print(f"slice OTA offset: sigma {sigma*1e3:.2f} mV over {SEEDS} seeds at tt, largest {largest*1e3:.2f} mV")

    # hold switches: their pole must sit well above the loop
    for corner in CORNERS:
        print(f"hold switch w={W_SWITCH}u l={L_SWITCH:g}u at {corner}: pole {hold_pole(corner)/1e3:.0f} kHz")

    # nulling pair: residual of a cold-start window against the noise row
    picked, best = None, None
    for l_pair in L_PAIR:
        print(f"nulling pair w={W_PAIR}u l={l_pair}u, tail w={W_TAIL}u")
        worst_residual, worst_noise = 0.0, 0.0
        for corner in CORNERS:
            gain, tau, v_null, reach = run_loop(corner, l_pair)
            residual = sigma * np.exp(-HOLD_TIME["woken"] / tau)
            ota, ktc = IN_BAND[corner]
            v_in = np.sqrt((NOISE_GAIN * ota * 1e-6 / 2) ** 2 + (ktc * 1e-6) ** 2
                           + (NOISE_GAIN * v_null / np.sqrt(SLICES)) ** 2)
            print(f"  {corner:9s} gain {gain:5.1f}, tau {tau*1e6:.2f} us, range {reach*1e3:.1f} mV, "
                  f"residual {residual*1e3:.3f} mV, held noise {v_null*1e6:.1f} uV per slice, "
                  f"conversion noise {v_in*1e6:.2f} uV")
            worst_residual = max(worst_residual, residual)
            worst_noise = max(worst_noise, v_in)
        if worst_residual <= RESIDUAL_MAX and (best is None or worst_noise < best):
            picked, best = l_pair, worst_noise

    # Within one window the held noise is mostly 1/f between 1 kHz and the loop bandwidth, so
    # a longer pair buys little noise for a large loss in residual.
    if picked is None:
        print("no nulling pair keeps the residual within the glitch budget")
        return
    print(f"picked l={picked}u: worst conversion noise {best*1e6:.2f} uV against {NOISE_ROW*1e6:.0f} uV, "
          f"residual target {RESIDUAL_TARGET*1e3:.2f} mV")

if __name__ == "__main__":
    main()
