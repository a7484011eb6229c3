int1_glitch: move of X when slices 3, 2 and 1 leave, from a held null
* The slices keep their null on the hold capacitors from one conversion to the next, so the
* bench starts from the state that many conversions leave. RST and NULL_EN are high, every slice
* is in its null window and the clock is stopped in phi2, so the operating point is the settled
* null loop. The deck stays there for 4 us and prints how far each held null moves in the last
* 3 us (held_drift_mv), to show that it is settled. The clock then runs one conversion start as the
* controller drives it at either speed: NULL_EN for two more reset cycles, then the last reset
* cycle, then integration. Slices 3, 2 and 1 leave in the first three integration cycles (EN
* falls 1 ns after the CLK rise, so each still samples in that phi1 and leaves at the next
* phi2). Both speeds null in the same two cycles before the last reset cycle, so one run covers
* both. The same deck runs again with every slice kept on, which keeps the mismatch draw, and
* each move is the difference of X at the end of the phi1 after the switch-off. The moves are
* cumulative, so a later one also carries the lasting steps of the earlier ones. The input is
* at VCM and BIT alternates, so x1 stays small.
*
* Start: .ic sets the clock generator's phase lines as CLK low sets them, every enable latch
* at EN (high), every null latch with NQ high as NULL_EN high leaves it and the comparator latch
* in one state. While the slices null, their series
* switches are open and X sits on capacitors alone, so a 100 Gohm shunt on every node
* (rshunt=1e11) gives it a DC path. The operating point then converges without the transient
* fallback.

.include $ROOT/cells/int2.spice
.include $ROOT/benches/clock_corners.inc

.param tper=952n thalf=476n tedge=2n tpre=4u
.param leave=1
.param t3={tpre+3*tper+1n} t2={tpre+4*tper+1n} t1={tpre+5*tper+1n}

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
VINP inp_src 0 {vcm}
RINP inp_src inp 1k
VINN inn_src 0 {vcm}
RINN inn_src inn 1k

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

* comparator decision, alternating
VBIT bit_src 0 pulse(0 {vdd} {tpre+thalf+5n} {tedge} {tedge} {tper-tedge} {2*tper})
RBIT bit_src bit 200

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
* reltol 1e-3, as in the conversions and the model's block runs, and the KLU solver: on samples
* 1 at tt and slow_cold and 2 at fast_hot the moves differ from reltol 1e-4 by at most 4.4 uV,
* and a sample takes about 40 % less CPU time than with Sparse 1.3 at reltol 1e-4. trtol=30, as
* in the conversions, moves sample 1 at tt and sample 8 at fast_hot by at most 6 uV and takes 19 %
* less CPU time than trtol 7 (design notes, Conversion runtime; Conversions past their limit on a
* slower machine)
.option rshunt=1e11 reltol=1e-3 klu trtol=30

.control
set num_threads=1
save v(xp) v(xn) v(xdut.xs0.hp) v(xdut.xs0.hn) v(xdut.xs1.hp) v(xdut.xs1.hn)
+ v(xdut.xs2.hp) v(xdut.xs2.hn) v(xdut.xs3.hp) v(xdut.xs3.hn)

* every slice kept on
alterparam leave=0
reset
tran 2n 10.29u 0 20n
let vx = v(xp)-v(xn)
meas tran a3 find vx at=8.281u
meas tran a2 find vx at=9.233u
meas tran a1 find vx at=10.185u
set a3 = $&a3
set a2 = $&a2
set a1 = $&a1

* how far the pre-null window had settled: drift of each held null over its last 3 us
let h0 = v(xdut.xs0.hp)-v(xdut.xs0.hn)
let h1 = v(xdut.xs1.hp)-v(xdut.xs1.hn)
let h2 = v(xdut.xs2.hp)-v(xdut.xs2.hn)
let h3 = v(xdut.xs3.hp)-v(xdut.xs3.hn)
meas tran h0a find h0 at=1u
meas tran h0b find h0 at=3.99u
meas tran h1a find h1 at=1u
meas tran h1b find h1 at=3.99u
meas tran h2a find h2 at=1u
meas tran h2b find h2 at=3.99u
meas tran h3a find h3 at=1u
meas tran h3b find h3 at=3.99u
let drift_mv = 1000*max(max(abs(h0b-h0a), abs(h1b-h1a)), max(abs(h2b-h2a), abs(h3b-h3a)))
let held_mv = 1000*max(max(abs(h0b), abs(h1b)), max(abs(h2b), abs(h3b)))
echo "held_drift_mv = $&drift_mv"
echo "held_max_mv = $&held_mv"

* slices 3, 2 and 1 leave
alterparam leave=1
reset
tran 2n 10.29u 0 20n
let vx = v(xp)-v(xn)
meas tran b3 find vx at=8.281u
meas tran b2 find vx at=9.233u
meas tran b1 find vx at=10.185u
let move3_mv = 1000*abs(b3 - $a3)
let move2_mv = 1000*abs(b2 - $a2)
let move1_mv = 1000*abs(b1 - $a1)
echo "move3_mv = $&move3_mv"
echo "move2_mv = $&move2_mv"
echo "move1_mv = $&move1_mv"
let glitch_mv = max(max(move1_mv, move2_mv), move3_mv)
echo "glitch_mv = $&glitch_mv"
.endc
.end
