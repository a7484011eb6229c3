"""Per-slice current and per-cycle noise of int1 with 4, 3, 2 and 1 slices enabled, for the schedule.

Usage: python3 -m sizing.slice_weights [OUTPUT]
"""

import math
import re
import sys

from dolmen import kit

CORNER = "tt"
WORK = kit.ROOT / "build" / "work" / "schedule_weights"
OUTPUT = kit.ROOT / "sizing" / "slice_weights.txt"
CELLS = ["int1", "int1_slice", "ota1", "refdac", "int2", "ota2", "adder", "comparator", "clkgen", "bias", "ctrlbuf"]
SLICES = 4
CS = 250e-15
CD = 50e-15
BOLTZMANN = 1.380649e-23
PERIOD = 952e-9
SETTLE_CYCLES = 3
MEASURED_CYCLES = 6


def netlist():
    cells = "\n".join((kit.ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    return (kit.header(CORNER) + ".param vrefp=1.0 vrefn=0.2 vcm=0.6 ibias=1e-6\n"
            + ".option reltol=1e-4 method=gear\n" + cells + "\n")


def current_deck(enabled):
    """int1 wired as in int1_step, clocked with alternating decisions, the last slices held off."""
    enables = []
    starts = []
    for index in range(SLICES):
        level = "{vdd}" if index < enabled else "0"
        enables.append(f"VEN{index} en{index}_src 0 {level}\nREN{index} en{index}_src en{index}_raw 200\n"
                       f"XBEN{index} en{index}_raw en{index} vddd 0 ctrlbuf")
        # enable latch in the state its EN level holds
        if index < enabled:
            state = "v(xdut.xs{0}.mq)={{vdd}} v(xdut.xs{0}.mqb)=0 v(xdut.xs{0}.sq)=0 v(xdut.xs{0}.enq)={{vdd}}"
        else:
            state = "v(xdut.xs{0}.mq)=0 v(xdut.xs{0}.mqb)={{vdd}} v(xdut.xs{0}.sq)={{vdd}} v(xdut.xs{0}.enq)=0"
        starts.append(".ic " + state.format(index))
        starts.append(f".ic v(xdut.xs{index}.hp)={{vcm}} v(xdut.xs{index}.hn)={{vcm}}")
    start = SETTLE_CYCLES * PERIOD
    stop = (SETTLE_CYCLES + MEASURED_CYCLES) * PERIOD
    return f"""slice_weights: int1 supply current with {enabled} slices enabled
{netlist()}
.param tper=952n thalf=476n tedge=2n tclk=5n

* supplies, references and bias
VDD1 vdd1 0 {{vdd}}
VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vdd}}
VREFP refp_src 0 {{vrefp}}
RREFP refp_src refp 100
VREFN refn_src 0 {{vrefn}}
RREFN refn_src refn 100
VCM vcm_src 0 {{vcm}}
RVCM vcm_src vcm 100
IBIAS 0 ibias {{ibias}}
XBIAS ibias ib0 ib1 ib2 ib3 ibi2 vdda 0 bias

* input, +0.1 V differential through 1 kohm
VINP inp_src 0 {{vcm+0.05}}
RINP inp_src inp 1k
VINN inn_src 0 {{vcm-0.05}}
RINN inn_src inn 1k

* clock, one reset cycle, decisions alternating from the first integration
VCLK clk_src 0 pulse(0 {{vdd}} {{tclk}} {{tedge}} {{tedge}} {{thalf-tedge}} {{tper}})
RCLK clk_src clk 100
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clkgen
VRST rst_src 0 pwl(0 {{vdd}} {{tper+tclk+1n}} {{vdd}} {{tper+tclk+1n+tedge}} 0)
RRST rst_src rst_raw 200
XBRST rst_raw rst vddd 0 ctrlbuf
VNULL null_src 0 0
RNULL null_src null_raw 200
XBNULL null_raw null vddd 0 ctrlbuf
{chr(10).join(enables)}
VBIT bit_src 0 pulse(0 {{vdd}} {{thalf+tclk}} {{tedge}} {{tedge}} {{tper-tedge}} {{2*tper}})
RBIT bit_src bit 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null en0 en1 en2 en3 ib0 ib1 ib2 ib3 vdd1 0 int1

* next stages, wired as in adc
XINT2 xp xn yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db rst ibi2 vdda 0 int2
XADD inp inn xp xn yp yn cp cn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 adder
XCMP cp cn latch cbit cbitb vdda 0 comparator
XCWXP xp 0 cparasitic c=20f
XCWXN xn 0 cparasitic c=20f
XCWYP yp 0 cparasitic c=10f
XCWYN yn 0 cparasitic c=10f
XCWBIT cbit 0 cparasitic c=15f

.ic v(xclk.ph1)=0 v(xclk.ph2)={{vdd}}
{chr(10).join(starts)}
.ic v(xcmp.q)=0 v(xcmp.qb)={{vdd}}

.control
set num_threads=1
save i(vdd1)
tran 2n {stop:.6e}
meas tran supply avg i(vdd1) from={start:.6e} to={stop:.6e}
let current_ua = -supply*1e6
echo "current_ua = $&current_ua"
.endc
.end
"""


def noise_deck(enabled):
    """The slice network of int1_noise, repeated for each enabled slice and joined at X."""
    lines = []
    for index in range(enabled):
        def node(name):
            return f"{name}{index}"
        for side, top, bottom, dac, virtual, integrate, out, cross, x, gate in (
                ("P", "ctp", "cbp", "cdp", "vgp", "cip", "on", "op", "xp", "gp"),
                ("N", "ctn", "cbn", "cdn", "vgn", "cin", "op", "on", "xn", "gn")):
            for unit in range(1, 6):
                lines.append(f"XCS{side}{unit}_{index} {node(top)} {node(bottom)} cap_cmim w=5.77u l=5.77u")
            lines.append(f"XCD{side}{index} {node(top)} {node(dac)} cap_cmim w=5.77u l=5.77u")
            for unit in range(1, 21):
                lines.append(f"XCI{side}{unit}_{index} {node(virtual)} {node(integrate)} cap_cmim w=5.77u l=5.77u")
            # sampling bottom plates on the references, as int1_noise puts them in phi2
            if side == "P":
                lines.append(f"XR{side}1_{index} {node(bottom)} vdd1 refn 0 sg13_lv_nmos w=1u l=0.13u")
                lines.append(f"XR{side}2_{index} {node(dac)} vdd1 refn 0 sg13_lv_nmos w=0.5u l=0.13u")
            else:
                lines.append(f"XR{side}1_{index} {node(bottom)} 0 refp vdd1 sg13_lv_pmos w=1u l=0.13u")
                lines.append(f"XR{side}2_{index} {node(dac)} 0 refp vdd1 sg13_lv_pmos w=0.5u l=0.13u")
            switches = ((node(top), node(virtual), "S3"), (node(integrate), node(out), "CS"),
                        (node(out), node(virtual), "RS"), (node(out), x, "SE"))
            for a, b, name in switches:
                width = "1u" if name == "RS" else "2u"
                lines.append(f"X{name}{side}N{index} {a} vdd1 {b} 0 sg13_lv_nmos w={width} l=0.5u")
                lines.append(f"X{name}{side}P{index} {a} 0 {b} vdd1 sg13_lv_pmos w={width} l=0.18u")
            lines.append(f"XCWV{side}{index} {node(virtual)} 0 cparasitic c=5f")
            lines.append(f"XCWO{side}{index} {node(out)} 0 cparasitic c=5f")
        lines.append(f"IB{index} ib{index} 0 {{ibias/4}}")
        if index == 0:
            lines.append("VDP gp0 vgp0 dc 0 ac 0.5\nVDN gn0 vgn0 dc 0 ac -0.5")
            gates = "gp0 gn0"
        else:
            gates = f"vgp{index} vgn{index}"
        lines.append(f"XDUT{index} {gates} op{index} on{index} op{index} on{index} vcm vcm vcm "
                     f"ib{index} 0 vdd1 0 ota1")
    body = "\n".join(lines)
    return f"""slice_weights: int1 output noise at X with {enabled} slices enabled
{netlist()}
VDD1 vdd1 0 {{vdd}}
VREFP refp 0 {{vrefp}}
VREFN refn 0 {{vrefn}}
VCM vcm 0 {{vcm}}

{body}

* X load, int2 and the adder
XCXP xp 0 cap_cmim w=10u l=10u
XCXN xn 0 cap_cmim w=10u l=10u

BTK tk 0 v=temper+273.15
RTK tk 0 1meg

.control
set num_threads=1
op
let tkel = v(tk)
echo "kelvin = $&tkel"
noise v(xp,xn) VDP dec 20 1 1g
setplot noise2
let x_uv = onoise_total*1e6
echo "x_uv = $&x_uv"
.endc
.end
"""


def cycle_noise(enabled, kelvin, x_uv):
    """Sampled kT/C of the enabled slices and the input-referred noise per cycle, in uV."""
    if enabled < 1 or not kelvin > 0 or not x_uv > 0:
        raise ValueError(f"{enabled} slices, {kelvin} K, {x_uv} uV at X")
    ktc = math.sqrt(14 / 3 * BOLTZMANN * kelvin * (CS + CD) * enabled / (CS * enabled) ** 2) * 1e6
    return ktc, math.hypot(ktc, x_uv * (CS + CD) / CS)


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{name} not printed exactly once")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"{name} = {value}")
    return value


def main(argv):
    output = argv[1] if len(argv) > 1 else OUTPUT
    rows = []
    for enabled in range(SLICES, 0, -1):
        current = figure(kit.run(current_deck(enabled), WORK / f"current_{enabled}", timeout=1800), "current_ua")
        log = kit.run(noise_deck(enabled), WORK / f"noise_{enabled}", timeout=1800)
        kelvin = figure(log, "kelvin")
        x_uv = figure(log, "x_uv")

        ktc, noise = cycle_noise(enabled, kelvin, x_uv)
        print(f"{enabled} slices: {current:.3f} uA, X {x_uv:.2f} uV, kT/C {ktc:.2f} uV, "
              f"{noise:.2f} uV per cycle")
        rows.append((enabled, current, noise))

    text = ["# Generated by sizing/slice_weights.py (make schedule-weights) from int1 block runs at "
            f"{CORNER}, schematic",
            "# current is VDD1 over six integration cycles, noise is input-referred per cycle",
            "# slices  current_ua  noise_uv"]
    text += [f"{s}  {c:.4f}  {n:.3f}" for s, c, n in sorted(rows)]
    kit.Path(output).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv)
