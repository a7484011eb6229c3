null_port: every slice's null input follows the NULL_EN port of int1
* ngspice takes a node named null as one global node, so a port of that name joins nothing
* inside its subcircuit. NULL_EN is driven here from nets of other names, once low and once
* high, and each slice's NULLB (the inverter on its null input) must sit at the opposite rail.
* int1 comes as signoff supplies it (the extraction, or the schematic with --schematic), and a
* lone schematic slice beside it keeps the schematic in every run. The adc passes its NULL_EN
* pin straight to this port. The phases are held in phi2, so the operating point needs no
* switching.

.include $ROOT/cells/int1_slice.spice

.param nullon=0
.option rshunt=1e11

* supplies, references and bias
VDD1 vdd1 0 {vdd}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src refp 100
VREFN refn_src 0 {vrefn}
RREFN refn_src refn 100
VCM vcm_src 0 {vcm}
RVCM vcm_src vcm 100
IBIAS 0 ibias {ibias}
XBIAS ibias ib0 ib1 ib2 ib3 ib4 vdda 0 bias
VINP inp_src 0 {vcm}
RINP inp_src inp 1k
VINN inn_src 0 {vcm}
RINN inn_src inn 1k
RX4 ib4 vdda 1meg

* controller outputs through their buffers
VRST rst_src 0 {vdd}
RRST rst_src rst_raw 200
XBRST rst_raw core_reset vddd 0 ctrlbuf
VNULL nulling_src 0 {nullon*vdd}
RNULL nulling_src nulling_raw 200
XBNULL nulling_raw core_nulling vddd 0 ctrlbuf
XBNULL1 nulling_raw slice_nulling vddd 0 ctrlbuf
VEN en_src 0 {vdd}
REN en_src en_raw 200
XBEN en_raw core_enable vddd 0 ctrlbuf

XDUT inp inn refp refn vcm xp xn 0 0 vddd vddd 0 core_reset core_nulling core_enable core_enable
+ core_enable core_enable ib0 ib1 ib2 ib3 vdd1 0 int1
RXP xp vcm 1meg
RXN xn vcm 1meg

* lone schematic slice, with its own bias and nulling net
XBIASL ibias_lone ibl nl1 nl2 nl3 nl4 vdda 0 bias
IBIASL 0 ibias_lone {ibias}
RL1 nl1 vdda 1meg
RL2 nl2 vdda 1meg
RL3 nl3 vdda 1meg
RL4 nl4 vdda 1meg
XSLICE inp inn refp refn vcm sxp sxn 0 0 vddd vddd 0 core_reset slice_nulling core_enable ibl
+ vdd1 0 int1_slice
RSXP sxp vcm 1meg
RSXN sxn vcm 1meg

.control
set num_threads=1

* NULL_EN low, then high
op
print v(xdut.xs0.nullb) v(xdut.xs1.nullb) v(xdut.xs2.nullb) v(xdut.xs3.nullb) v(xslice.nullb)
let lowerr0 = abs(v(xdut.xs0.nullb) - v(vddd))
let lowerr1 = abs(v(xdut.xs1.nullb) - v(vddd))
let lowerr2 = abs(v(xdut.xs2.nullb) - v(vddd))
let lowerr3 = abs(v(xdut.xs3.nullb) - v(vddd))
let lowerrl = abs(v(xslice.nullb) - v(vddd))
let lowerr = max(max(max(lowerr0, lowerr1), max(lowerr2, lowerr3)), lowerrl)
set lowerr = $&lowerr

alterparam nullon=1
reset
op
print v(xdut.xs0.nullb) v(xdut.xs1.nullb) v(xdut.xs2.nullb) v(xdut.xs3.nullb) v(xslice.nullb)
let higherr0 = abs(v(xdut.xs0.nullb))
let higherr1 = abs(v(xdut.xs1.nullb))
let higherr2 = abs(v(xdut.xs2.nullb))
let higherr3 = abs(v(xdut.xs3.nullb))
let higherrl = abs(v(xslice.nullb))
let higherr = max(max(max(higherr0, higherr1), max(higherr2, higherr3)), higherrl)

let nullb_error_mv = 1000*max($lowerr, higherr)
echo "nullb_error_mv = $&nullb_error_mv"
.endc
.end
