model block run: int1, int2, adder and comparator with the loop opened at the bit
* The model's loop parameters at one corner come from this run (dolmen.blockruns). The input
* steps through the four DC inputs of adc_dc, four integration cycles each, and BIT follows the
* decisions of the ideal loop on that input, so x1 and x2 move as in a conversion. The slices
* start from a held null and the conversion start of int1_glitch: the clock stops low for 4 us
* with RST and NULL_EN high, then NULL_EN for two reset cycles and RST until the third. The case
* leave=1 runs the same cycles with slices 3, 2 and 1 leaving in integration cycles 5, 9 and 13
* (EN falls 1 ns after the CLK rise, as the controller drives it); leave=0 keeps them on.
* x1 (XP - XN), x2 (YP - YN) and the adder's output (CP - CN) are written for the script to
* read at the end of each phi1, where int2, the adder and the comparator take them.
*
* Start: as in int1_glitch, .ic sets the clock generator's phase lines as CLK low sets them,
* every enable and null latch as EN and NULL_EN high leave them, and the comparator latch in one
* state; a 100 Gohm shunt on every node (rshunt=1e11) gives the isolated X a DC path while the
* slices null, so the operating point converges without the transient fallback.

.include $ROOT/cells/int2.spice
.include $ROOT/benches/clock_corners.inc

.param tper=952n thalf=476n tedge=2n tpre=4u
.param leave=0
.param t3={tpre+8*tper+1n} t2={tpre+12*tper+1n} t1={tpre+16*tper+1n}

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
XBIAS ibias ib0 ib1 ib2 ib3 ibi2 vdda 0 bias

* input through 1 kohm a side and BIT through 200 ohm; the script writes the two sources
* STIMULUS
RINP inp_src inp 1k
RINN inn_src inn 1k
RBIT bit_src bit 200

* clock, stopped low until tpre
XCLKSRC clk_src 0 clock_corners period={tper} delay={tpre}
RCLK clk_src clk 100
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clkgen

* controller outputs through their buffers
VRST rst_src 0 pwl(0 {vdd} {tpre+3*tper+1n} {vdd} {tpre+3*tper+1n+tedge} 0)
RRST rst_src rst_raw 200
XBRST rst_raw rst vddd 0 ctrlbuf
VNULL null_src 0 pwl(0 {vdd} {tpre+2*tper+1n} {vdd} {tpre+2*tper+1n+tedge} 0)
RNULL null_src null_raw 200
XBNULL null_raw null_en vddd 0 ctrlbuf
VEN0 en0_src 0 {vdd}
REN0 en0_src en0_raw 200
XBEN0 en0_raw en0 vddd 0 ctrlbuf
VEN1 en1_src 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {vdd*(1-leave)})
REN1 en1_src en1_raw 200
XBEN1 en1_raw en1 vddd 0 ctrlbuf
VEN2 en2_src 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} {vdd*(1-leave)})
REN2 en2_src en2_raw 200
XBEN2 en2_raw en2 vddd 0 ctrlbuf
VEN3 en3_src 0 pwl(0 {vdd} {t3} {vdd} {t3+tedge} {vdd*(1-leave)})
REN3 en3_src en3_raw 200
XBEN3 en3_raw en3 vddd 0 ctrlbuf

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null_en en0 en1 en2 en3 ib0 ib1 ib2 ib3 vdd1 0 int1

* next stages, wired as in adc
XINT2 xp xn yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db rst ibi2 vdda 0 int2
XADD inp inn xp xn yp yn cp cn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 adder
XCMP cp cn latch cbit cbitb vdda 0 comparator
XCWXP xp 0 cparasitic c=20f
XCWXN xn 0 cparasitic c=20f
XCWYP yp 0 cparasitic c=10f
XCWYN yn 0 cparasitic c=10f
XCWBIT cbit 0 cparasitic c=15f

* start states
.ic v(xclk.ph1)=0 v(xclk.ph2)={vdd}
.ic v(xdut.xs0.mq)={vdd} v(xdut.xs0.mqb)=0 v(xdut.xs0.sq)=0 v(xdut.xs0.enq)={vdd}
.ic v(xdut.xs1.mq)={vdd} v(xdut.xs1.mqb)=0 v(xdut.xs1.sq)=0 v(xdut.xs1.enq)={vdd}
.ic v(xdut.xs2.mq)={vdd} v(xdut.xs2.mqb)=0 v(xdut.xs2.sq)=0 v(xdut.xs2.enq)={vdd}
.ic v(xdut.xs3.mq)={vdd} v(xdut.xs3.mqb)=0 v(xdut.xs3.sq)=0 v(xdut.xs3.enq)={vdd}
.ic v(xdut.xs0.nm)={vdd} v(xdut.xs0.nmb)=0 v(xdut.xs0.ns)=0 v(xdut.xs0.nq)={vdd}
.ic v(xdut.xs1.nm)={vdd} v(xdut.xs1.nmb)=0 v(xdut.xs1.ns)=0 v(xdut.xs1.nq)={vdd}
.ic v(xdut.xs2.nm)={vdd} v(xdut.xs2.nmb)=0 v(xdut.xs2.ns)=0 v(xdut.xs2.nq)={vdd}
.ic v(xdut.xs3.nm)={vdd} v(xdut.xs3.nmb)=0 v(xdut.xs3.ns)=0 v(xdut.xs3.nq)={vdd}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* reltol 1e-3, as in the whole-circuit conversions (benches/adc_conversion.sp), which the model
* is compared with. Against signoff's reltol 1e-4 it took 31 % fewer time points on the extracted
* int1 at tt and moved the fitted gains by 1e-5, the offset by 22 uV, the feed-through by
* 0.002 mV/V and each glitch by at most 2 uV (design notes, Block runs at the conversions' solver
* options). On the extracted int1 dolmen.blockruns adds the conversions' truncation tolerance
* (trtol=30, their xtrtol, as this deck has no XSPICE device) and KLU, which take 46 % less CPU
* time and move x1, x2 and the sum by at most 23 uV. The schematic keeps trtol 7 and Sparse 1.3:
* at trtol=30 its run with a slice leaving stopped at slow_cold, and KLU ran it far slower
* (design notes, Conversions past their limit on a slower machine).
.option reltol=1e-3 rshunt=1e11

.control
set num_threads=1
save v(xp) v(xn) v(yp) v(yn) v(cp) v(cn)
* STOP
let x1 = v(xp)-v(xn)
let x2 = v(yp)-v(yn)
let sum = v(cp)-v(cn)
set wr_vecnames
set wr_singlescale
wrdata blocks.txt x1 x2 sum
.endc
.end
