int1_glitch: move of X when slices 3, 2 and 1 leave, after offset nulling, slow and fast speed
* Each speed starts with its reset cycles as the controller drives them: RST high for 13 cycles
* and NULL for 12 at slow speed, 3 and 2 at fast speed. Slice 0 is on throughout. Slices 1 to 3
* start disabled, as the schedule leaves them at the end of a conversion, and EN rises with the
* first reset cycle, so they wake and null within the same reset cycles. Every hold capacitor
* starts at VCM, where a disabled slice keeps it and where a reset leaves the outputs, so each
* null starts cold as in operation. Slices 3, 2 and 1 then leave in the three cycles after the
* reset (EN falls just after the CLK rise, so each still samples in that phi1 and leaves at the
* next phi2). The same deck runs again with every slice kept on, which keeps the mismatch draw,
* and each move is the difference of X at the end of the phi1 after the switch-off. The moves
* are cumulative, so a later one also carries the lasting steps of the earlier ones. glitch_mv
* is the worst of both speeds. The input is at VCM and BIT alternates, so x1 stays small. X is
* loaded by int2 and the adder, the adder by the comparator, whose decision is not fed back,
* and the slices take their bias from the bias block.
*
* Start: .ic holds the master enable latch of slice 0 at EN (high) and those of slices 1 to 3
* at the disabled state, every null latch at zero and the comparator's set-reset latch in one
* state while the operating point is found. At t = 0 every phase is low, which leaves the
* sampling plates, X and the adder's top plates on capacitors alone, so a 100 Gohm shunt on
* every node (rshunt=1e11) gives them a DC path. The 20 ns maximum step moved no figure by
* more than 4 uV against a 2 ns one (seed 1 at tt) and saves about 40% of the run time.

.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

.param tper=952n thalf=476n tedge=1.5n
.param leave=1 resets=13
.param t3={resets*tper+3n} t2={(resets+1)*tper+3n} t1={(resets+2)*tper+3n}

* supplies, references and bias
VDD1 vdd1 0 {vdd}
VDDA vdda 0 {vdd}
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

* phases and their complements
VP1 p1_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {thalf-10n-tedge} {tper})
RP1 p1_src p1 200
VP1B p1b_src 0 pulse({vdd} 0 10n {tedge} {tedge} {thalf-10n-tedge} {tper})
RP1B p1b_src p1b 200
VP1D p1d_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {thalf-5n-tedge} {tper})
RP1D p1d_src p1d 200
VP1DB p1db_src 0 pulse({vdd} 0 10n {tedge} {tedge} {thalf-5n-tedge} {tper})
RP1DB p1db_src p1db 200
VP2 p2_src 0 pulse(0 {vdd} {thalf+10n} {tedge} {tedge} {thalf-10n-tedge} {tper})
RP2 p2_src p2 200
VP2B p2b_src 0 pulse({vdd} 0 {thalf+10n} {tedge} {tedge} {thalf-10n-tedge} {tper})
RP2B p2b_src p2b 200
VP2D p2d_src 0 pulse(0 {vdd} {thalf+10n} {tedge} {tedge} {thalf-5n-tedge} {tper})
RP2D p2d_src p2d 200
VP2DB p2db_src 0 pulse({vdd} 0 {thalf+10n} {tedge} {tedge} {thalf-5n-tedge} {tper})
RP2DB p2db_src p2db 200
VLATCH latch_src 0 pulse(0 {vdd} {thalf-10n} {tedge} {tedge} 230n {tper})
RLATCH latch_src latch 200

* controller outputs
VBIT bit_src 0 pulse(0 {vdd} {thalf} {tedge} {tedge} {tper-tedge} {2*tper})
RBIT bit_src bit 200
VRST rst_src 0 pwl(0 {vdd} {resets*tper+3n} {vdd} {resets*tper+3n+tedge} 0)
RRST rst_src rst 200
VNULL null_src 0 pwl(0 {vdd} {(resets-1)*tper+3n} {vdd} {(resets-1)*tper+3n+tedge} 0)
RNULL null_src null 200
VEN0 en0_src 0 {vdd}
REN0 en0_src en0 200
VEN1 en1_src 0 pwl(0 0 3n 0 {3n+tedge} {vdd} {t1} {vdd} {t1+tedge} {vdd*(1-leave)})
REN1 en1_src en1 200
VEN2 en2_src 0 pwl(0 0 3n 0 {3n+tedge} {vdd} {t2} {vdd} {t2+tedge} {vdd*(1-leave)})
REN2 en2_src en2 200
VEN3 en3_src 0 pwl(0 0 3n 0 {3n+tedge} {vdd} {t3} {vdd} {t3+tedge} {vdd*(1-leave)})
REN3 en3_src en3 200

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

* defined start
.ic v(xdut.xs0.mq)={vdd} v(xdut.xs0.mqb)=0
.ic v(xdut.xs1.mq)=0 v(xdut.xs2.mq)=0 v(xdut.xs3.mq)=0
.ic v(xdut.xs1.mqb)={vdd} v(xdut.xs2.mqb)={vdd} v(xdut.xs3.mqb)={vdd}
.ic v(xdut.xs1.sq)={vdd} v(xdut.xs2.sq)={vdd} v(xdut.xs3.sq)={vdd}
.ic v(xdut.xs1.enq)=0 v(xdut.xs2.enq)=0 v(xdut.xs3.enq)=0
.ic v(xdut.xs0.nm)=0 v(xdut.xs1.nm)=0 v(xdut.xs2.nm)=0 v(xdut.xs3.nm)=0
.ic v(xdut.xs0.nmb)={vdd} v(xdut.xs1.nmb)={vdd} v(xdut.xs2.nmb)={vdd} v(xdut.xs3.nmb)={vdd}
.ic v(xdut.xs0.hp)={vcm} v(xdut.xs1.hp)={vcm} v(xdut.xs2.hp)={vcm} v(xdut.xs3.hp)={vcm}
.ic v(xdut.xs0.hn)={vcm} v(xdut.xs1.hn)={vcm} v(xdut.xs2.hn)={vcm} v(xdut.xs3.hn)={vcm}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.option rshunt=1e11

.control
set num_threads=1
save v(xp) v(xn)

* slow speed, every slice kept on
alterparam resets=13
alterparam leave=0
reset
tran 2n 15.71u 0 20n
let vx = v(xp)-v(xn)
meas tran a3 find vx at=13.800u
meas tran a2 find vx at=14.752u
meas tran a1 find vx at=15.704u
set a3 = $&a3
set a2 = $&a2
set a1 = $&a1

* slow speed, slices 3, 2 and 1 leave
alterparam resets=13
alterparam leave=1
reset
tran 2n 15.71u 0 20n
let vx = v(xp)-v(xn)
meas tran b3 find vx at=13.800u
meas tran b2 find vx at=14.752u
meas tran b1 find vx at=15.704u
let slow3_mv = 1000*abs(b3 - $a3)
let slow2_mv = 1000*abs(b2 - $a2)
let slow1_mv = 1000*abs(b1 - $a1)
let glitch_slow_mv = max(max(slow1_mv, slow2_mv), slow3_mv)
echo "slow3_mv = $&slow3_mv"
echo "slow2_mv = $&slow2_mv"
echo "slow1_mv = $&slow1_mv"
echo "glitch_slow_mv = $&glitch_slow_mv"
set slow_val = $&glitch_slow_mv

* fast speed, every slice kept on
alterparam resets=3
alterparam leave=0
reset
tran 2n 6.19u 0 20n
let vx = v(xp)-v(xn)
meas tran c3 find vx at=4.280u
meas tran c2 find vx at=5.232u
meas tran c1 find vx at=6.184u
set c3 = $&c3
set c2 = $&c2
set c1 = $&c1

* fast speed, slices 3, 2 and 1 leave
alterparam resets=3
alterparam leave=1
reset
tran 2n 6.19u 0 20n
let vx = v(xp)-v(xn)
meas tran d3 find vx at=4.280u
meas tran d2 find vx at=5.232u
meas tran d1 find vx at=6.184u
let fast3_mv = 1000*abs(d3 - $c3)
let fast2_mv = 1000*abs(d2 - $c2)
let fast1_mv = 1000*abs(d1 - $c1)
let glitch_fast_mv = max(max(fast1_mv, fast2_mv), fast3_mv)
echo "fast3_mv = $&fast3_mv"
echo "fast2_mv = $&fast2_mv"
echo "fast1_mv = $&fast1_mv"
echo "glitch_fast_mv = $&glitch_fast_mv"

let glitch_mv = max(glitch_fast_mv, $slow_val)
echo "glitch_mv = $&glitch_mv"
.endc
.end
