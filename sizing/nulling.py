"""Nulling pair and hold capacitors of the slice offset nulling, with the null held between windows."""

import re

import numpy as np

from dolmen import kit, null_noise
from dolmen.conversion import PERIOD, cycles

WINDOW = null_noise.WINDOW
CONVERSION = {speed: cycles(speed) * PERIOD for speed in ("slow", "fast")}
HOLD_SIDE = 32.5            # cap_cmim w = l, um: 1.60 pF
CMIM = 1.517e-15            # F/um2, from the 204 fF and 408 fF squares
PAIR = (0.15, 80)           # nulling pair w, l in um
SEEDS = 20
CORNERS = ("tt", "slow_cold", "fast_hot")
VH_RANGE = 0.6              # differential swing of the outputs at 1.08 V while nulling


def ota_text():
    text = (kit.ROOT / "cells" / "ota1.spice").read_text()
    w, l = PAIR
    return re.sub(r"(XMA[12] \S+ \S+ TAILA VSS sg13_lv_nmos) w=\S+ l=\S+", rf"\1 w={w}u l={l}u", text)


def loop_deck(corner, body, side=HOLD_SIDE, seed=None):
    """One slice OTA in its null configuration: ties, no Cint, hold switches and capacitors."""
    head = kit.header(corner)
    if seed is not None:
        process = kit.CORNERS[corner]["process"]
        head = head.replace(f"mos_{process}\n", f"mos_{process}_mismatch\n") + f".option seed={seed}\n"
    return f"""* null loop
{head}{ota_text()}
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
xcwp on 0 cparasitic c=15f
xcwn op 0 cparasitic c=15f
xhpn on vdd hp 0 sg13_lv_nmos w=0.3u l=1u
xhpp on 0 hp vdd sg13_lv_pmos w=0.3u l=1u
xhnn op vdd hn 0 sg13_lv_nmos w=0.3u l=1u
xhnp op 0 hn vdd sg13_lv_pmos w=0.3u l=1u
xchp hp 0 cap_cmim w={side}u l={side}u
xchn hn 0 cap_cmim w={side}u l={side}u
{body}.end
"""


def run_loop(corner, side=HOLD_SIDE):
    """DC gain to the hold capacitors, loop time constant, continuous held noise and the spectra.

    The spectra are the gate noise and the held noise referred to the gates, both in V^2/Hz.
    """
    work = kit.ROOT / "build" / "sizing" / "nulling" / f"{corner}_{side}"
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
noise v(hp,hn) vdp dec 50 1 1g
setplot noise3
wrdata gate_psd.txt inoise_spectrum onoise_spectrum
.endc
"""
    log = kit.run(loop_deck(corner, body, side), work, name="loop")
    ac = kit.read_wrdata(work / "loop_ac.txt", 1)
    freq, gain = ac[:, 0], ac[:, 1]
    f3 = float(np.interp(-gain[0] / np.sqrt(2), -gain, freq))
    held = float(re.search(r"held_noise (\S+)", log).group(1))
    psd = kit.read_wrdata(work / "gate_psd.txt", 2)
    return gain[0], 1 / (2 * np.pi * f3), held / gain[0], (psd[:, 0], psd[:, 1] ** 2, (psd[:, 2] / gain[0]) ** 2)


def offset_sigma(corner):
    """Input offset of the slice OTA over mismatch seeds, read from the nulled hold voltage."""
    gain, _, _, _ = run_loop(corner)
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
        log = kit.run(loop_deck(corner, body, seed=seed), work, name="seed")
        held.append(float(re.search(r"held (\S+)", log).group(1)))
    offsets = np.array(held) / gain
    return float(np.std(offsets)), float(np.max(np.abs(offsets)))


def held_noise(spectrum, tau, window, period):
    """rms of the held null at the gates from 1 kHz up, in its windows."""
    freq, _, held = spectrum
    return float(np.sqrt(null_noise.held_variance(freq, held, tau, window, period)))


def main():
    sigma, largest = offset_sigma("tt")
    print(f"slice OTA offset: sigma {sigma*1e3:.2f} mV over {SEEDS} seeds at tt, largest {largest*1e3:.2f} mV")

    for corner in CORNERS:
        gain, tau, continuous, spectrum = run_loop(corner)
        freq, density, _ = spectrum
        at = lambda f: np.sqrt(np.interp(f, freq, density)) * 1e9
        print(f"{corner:9s} gm/gm_aux {gain:5.1f}, range {VH_RANGE/gain*1e3:.1f} mV, tau {tau*1e6:.2f} us, "
              f"gate noise {at(1e3):.0f} nV/rtHz at 1 kHz and {at(1e6):.0f} at 1 MHz")
        print(f"          held noise per slice from 1 kHz: continuous loop {continuous*1e6:.2f} uV, "
              f"held windows slow {held_noise(spectrum, tau, WINDOW, CONVERSION['slow'])*1e6:.2f} uV, "
              f"fast {held_noise(spectrum, tau, WINDOW, CONVERSION['fast'])*1e6:.2f} uV")

    # A larger hold capacitor buys little in the continuous figure, which is mostly 1/f noise
    for side in (36.3, 42.0):
        gain, tau, continuous, _ = run_loop("fast_hot", side)
        print(f"fast_hot with {CMIM*side*side*1e12:.2f} pF: tau {tau*1e6:.2f} us, continuous held noise {continuous*1e6:.2f} uV")


if __name__ == "__main__":
    main()
