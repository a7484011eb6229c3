int1_step: worst charge step, all slices on, loaded by int2 and the adder
* The error is taken against the same step with its phi2 stretched by 3 us.
* The deck starts in the phi2 of a reset cycle, so every sampling plate has a DC path, and the
* enable latches, the hold capacitors and the comparator latch start from .ic.

.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

.param tper=952n thalf=476n tedge=1.5n
.param tlong=0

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

* input, +0.8 V differential through 1 kohm
VINP inp_src 0 {vcm+0.4}
RINP inp_src inp 1k
VINN inn_src 0 {vcm-0.4}
RINN inn_src inn 1k

* phases and complements: two reset cycles, then one sample and one normal or stretched integration
VP1 p1_src 0 pwl(0 0 {10n} 0 {10n+tedge} {vdd} {thalf-tedge} {vdd} {thalf} 0 {1*tper+10n} 0 {1*tper+10n+tedge} {vdd} {1*tper+thalf-tedge} {vdd} {1*tper+thalf} 0 {2*tper+10n} 0 {2*tper+10n+tedge} {vdd} {2*tper+thalf-tedge} {vdd} {2*tper+thalf} 0)
RP1 p1_src p1 200
VP1B p1b_src 0 pwl(0 {vdd} {10n} {vdd} {10n+tedge} 0 {thalf-tedge} 0 {thalf} {vdd} {1*tper+10n} {vdd} {1*tper+10n+tedge} 0 {1*tper+thalf-tedge} 0 {1*tper+thalf} {vdd} {2*tper+10n} {vdd} {2*tper+10n+tedge} 0 {2*tper+thalf-tedge} 0 {2*tper+thalf} {vdd})
RP1B p1b_src p1b 200
VP1D p1d_src 0 pwl(0 0 {10n} 0 {10n+tedge} {vdd} {thalf+5n-tedge} {vdd} {thalf+5n} 0 {1*tper+10n} 0 {1*tper+10n+tedge} {vdd} {1*tper+thalf+5n-tedge} {vdd} {1*tper+thalf+5n} 0 {2*tper+10n} 0 {2*tper+10n+tedge} {vdd} {2*tper+thalf+5n-tedge} {vdd} {2*tper+thalf+5n} 0)
RP1D p1d_src p1d 200
VP1DB p1db_src 0 pwl(0 {vdd} {10n} {vdd} {10n+tedge} 0 {thalf+5n-tedge} 0 {thalf+5n} {vdd} {1*tper+10n} {vdd} {1*tper+10n+tedge} 0 {1*tper+thalf+5n-tedge} 0 {1*tper+thalf+5n} {vdd} {2*tper+10n} {vdd} {2*tper+10n+tedge} 0 {2*tper+thalf+5n-tedge} 0 {2*tper+thalf+5n} {vdd})
RP1DB p1db_src p1db 200
VP2 p2_src 0 pwl(0 {vdd} {tedge} 0 {thalf+10n} 0 {thalf+10n+tedge} {vdd} {tper-tedge} {vdd} {tper} 0 {1*tper+thalf+10n} 0 {1*tper+thalf+10n+tedge} {vdd} {1*tper+tper-tedge} {vdd} {1*tper+tper} 0 {2*tper+thalf+10n} 0 {2*tper+thalf+10n+tedge} {vdd} {2*tper+tper-tedge+tlong} {vdd} {2*tper+tper+tlong} 0)
RP2 p2_src p2 200
VP2B p2b_src 0 pwl(0 0 {tedge} {vdd} {thalf+10n} {vdd} {thalf+10n+tedge} 0 {tper-tedge} 0 {tper} {vdd} {1*tper+thalf+10n} {vdd} {1*tper+thalf+10n+tedge} 0 {1*tper+tper-tedge} 0 {1*tper+tper} {vdd} {2*tper+thalf+10n} {vdd} {2*tper+thalf+10n+tedge} 0 {2*tper+tper-tedge+tlong} 0 {2*tper+tper+tlong} {vdd})
RP2B p2b_src p2b 200
VP2D p2d_src 0 pwl(0 {vdd} {5n-tedge} {vdd} {5n} 0 {thalf+10n} 0 {thalf+10n+tedge} {vdd} {tper+5n-tedge} {vdd} {tper+5n} 0 {1*tper+thalf+10n} 0 {1*tper+thalf+10n+tedge} {vdd} {1*tper+tper+5n-tedge} {vdd} {1*tper+tper+5n} 0 {2*tper+thalf+10n} 0 {2*tper+thalf+10n+tedge} {vdd} {2*tper+tper+5n-tedge+tlong} {vdd} {2*tper+tper+5n+tlong} 0)
RP2D p2d_src p2d 200
VP2DB p2db_src 0 pwl(0 0 {5n-tedge} 0 {5n} {vdd} {thalf+10n} {vdd} {thalf+10n+tedge} 0 {tper+5n-tedge} 0 {tper+5n} {vdd} {1*tper+thalf+10n} {vdd} {1*tper+thalf+10n+tedge} 0 {1*tper+tper+5n-tedge} 0 {1*tper+tper+5n} {vdd} {2*tper+thalf+10n} {vdd} {2*tper+thalf+10n+tedge} 0 {2*tper+tper+5n-tedge+tlong} 0 {2*tper+tper+5n+tlong} {vdd})
RP2DB p2db_src p2db 200
VLATCH latch_src 0 pwl(0 0 {thalf} 0 {thalf+tedge} {vdd} {tper-tedge} {vdd} {tper} 0 {1*tper+thalf} 0 {1*tper+thalf+tedge} {vdd} {1*tper+tper-tedge} {vdd} {1*tper+tper} 0 {2*tper+thalf} 0 {2*tper+thalf+tedge} {vdd} {2*tper+tper-tedge+tlong} {vdd} {2*tper+tper+tlong} 0)
RLATCH latch_src latch 200

* controller outputs
VBIT bit_src 0 0
RBIT bit_src bit 200
VRST rst_src 0 pwl(0 {vdd} {2*tper+2n} {vdd} {2*tper+2n+tedge} 0)
RRST rst_src rst 200
VNULL null_src 0 0
RNULL null_src null 200
VEN en_src 0 {vdd}
REN en_src en 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null en en en en ib0 ib1 ib2 ib3 vdd1 0 int1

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
.ic v(xdut.xs0.mq)={vdd} v(xdut.xs0.mqb)=0 v(xdut.xs0.sq)=0 v(xdut.xs0.enq)={vdd}
.ic v(xdut.xs1.mq)={vdd} v(xdut.xs1.mqb)=0 v(xdut.xs1.sq)=0 v(xdut.xs1.enq)={vdd}
.ic v(xdut.xs2.mq)={vdd} v(xdut.xs2.mqb)=0 v(xdut.xs2.sq)=0 v(xdut.xs2.enq)={vdd}
.ic v(xdut.xs3.mq)={vdd} v(xdut.xs3.mqb)=0 v(xdut.xs3.sq)=0 v(xdut.xs3.enq)={vdd}
.ic v(xdut.xs0.hp)={vcm} v(xdut.xs0.hn)={vcm} v(xdut.xs1.hp)={vcm} v(xdut.xs1.hn)={vcm}
.ic v(xdut.xs2.hp)={vcm} v(xdut.xs2.hn)={vcm} v(xdut.xs3.hp)={vcm} v(xdut.xs3.hn)={vcm}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save v(xp) v(xn) i(vdd1)

* normal phi2
tran 1n 2.9u
let vx = v(xp)-v(xn)
meas tran xs find vx at=2.853u
meas tran ia avg i(vdd1) from=1.0u to=1.9u
let i_ua = -ia*1e6
set x_short = $&xs
set i_ua = $&i_ua

* phi2 stretched by 3 us
alterparam tlong=3u
reset
tran 1n 5.9u
let vx = v(xp)-v(xn)
meas tran xl find vx at=5.853u
let err = 100*abs(xl - $x_short)/abs(xl)
echo "x_short = $x_short"
echo "x_long = $&xl"
echo "i_ua = $i_ua"
echo "settle_error_pct = $&err"
.endc
.end
