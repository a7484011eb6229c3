"""Nulling pair and hold capacitors of the slice offset nulling, with the null held between windows."""

import re

import numpy as np

from dolmen import kit

T_CLOCK = 952e-9
# NQ rises at the first fall of P1 with NULL high, and NULL stays high for two cycles.
WINDOW = 1.5 * T_CLOCK
CONVERSION = {"slow": 525 * T_CLOCK, "fast": 131 * T_CLOCK}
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
    """DC gain to the hold capacitors, loop time constant, continuous held noise and the gate spectrum."""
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
wrdata gate_psd.txt inoise_spectrum
.endc
"""
    log = kit.run(loop_deck(corner, body, side), work, name="loop")
    ac = kit.read_wrdata(work / "loop_ac.txt", 1)
    freq, gain = ac[:, 0], ac[:, 1]
    f3 = float(np.interp(-gain[0] / np.sqrt(2), -gain, freq))
    held = float(re.search(r"held_noise (\S+)", log).group(1))
    psd = kit.read_wrdata(work / "gate_psd.txt", 1)
    return gain[0], 1 / (2 * np.pi * f3), held / gain[0], (psd[:, 0], psd[:, 1] ** 2)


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


def held_weight_squared(freq, tau, window, period):
    """|G(f)|^2 of the held null: each window pulls the held value toward the gate noise with tau.

    The held value at the end of the last window weights gate noise in window j before it by
    exp(-(j window + time to the window's end)/tau)/tau, so windows far back still count.
    """
    omega = 2 * np.pi * freq
    beta = 1 / tau - 1j * omega
    weight = np.zeros_like(freq, dtype=complex)
    for j in range(int(np.ceil(12 * tau / window))):
        end = -j * period
        weight += (np.exp(-j * window / tau) / tau
                   * (np.exp(-1j * omega * end) - np.exp(-window / tau) * np.exp(-1j * omega * (end - window))) / beta)
    return np.abs(weight) ** 2


def held_noise(spectrum, tau, window, period, low=1e3):
    """rms of the held null at the gates from 'low' up, with the gate noise spectrum (f, V^2/Hz)."""
    freq_table, density = spectrum
    grid = np.concatenate([np.arange(low, 2e6, 5.0), np.geomspace(2e6, 1e9, 4000)[1:]])
    density_grid = np.exp(np.interp(np.log(grid), np.log(freq_table), np.log(density)))
    total = 0.0
    step = 50000
    for start in range(0, len(grid) - 1, step):
        part = grid[start:start + step + 1]
        total += np.trapezoid(density_grid[start:start + step + 1] * held_weight_squared(part, tau, window, period), part)
    return float(np.sqrt(total))


def main():
    sigma, largest = offset_sigma("tt")
    print(f"slice OTA offset: sigma {sigma*1e3:.2f} mV over {SEEDS} seeds at tt, largest {largest*1e3:.2f} mV")

    for corner in CORNERS:
        gain, tau, continuous, spectrum = run_loop(corner)
        freq, density = spectrum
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
