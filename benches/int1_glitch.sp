int1_glitch: move of X when slices 3, 2 and 1 leave
* Two reset cycles, then the slices leave in cycles 2, 3 and 4 (EN falls just after the CLK
* rise, so each still samples in that phi1 and leaves at the next phi2). The same deck runs
* again with every slice kept on, which keeps the mismatch draw, and each move is the
* difference of X at the end of the phi1 after the switch-off. The moves are cumulative, so
* a later one also carries the lasting steps of the earlier ones. The input is at VCM and
* BIT alternates, so x1 stays small.


.param tper=952n thalf=476n tedge=1.5n
.param leave=1
.param t3={2*tper+3n} t2={3*tper+3n} t1={4*tper+3n}

VDD1 vdd1 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src refp 100
VREFN refn_src 0 {vrefn}
RREFN refn_src refn 100
VCM vcm_src 0 {vcm}
RVCM vcm_src vcm 100
IB0 ib0 0 {ibias/4}
IB1 ib1 0 {ibias/4}
IB2 ib2 0 {ibias/4}
IB3 ib3 0 {ibias/4}
VINP inp_src 0 {vcm}
RINP inp_src inp 1k
VINN inn_src 0 {vcm}
RINN inn_src inn 1k

* phases
VP1 p1_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {thalf-10n-tedge} {tper})
RP1 p1_src p1 200
VP1D p1d_src 0 pulse(0 {vdd} 10n {tedge} {tedge} {thalf-5n-tedge} {tper})
RP1D p1d_src p1d 200
VP2 p2_src 0 pulse(0 {vdd} {thalf+10n} {tedge} {tedge} {thalf-10n-tedge} {tper})
RP2 p2_src p2 200
VP2D p2d_src 0 pulse(0 {vdd} {thalf+10n} {tedge} {tedge} {thalf-5n-tedge} {tper})
RP2D p2d_src p2d 200
VBIT bit_src 0 pulse(0 {vdd} {thalf} {tedge} {tedge} {tper-tedge} {2*tper})
RBIT bit_src bit 200
VRST rst_src 0 pwl(0 {vdd} {2*tper+3n} {vdd} {2*tper+3n+tedge} 0)
RRST rst_src rst 200
VNULL null_src 0 pwl(0 {vdd} {tper+3n} {vdd} {tper+3n+tedge} 0)
RNULL null_src null 200
VEN0 en0_src 0 {vdd}
REN0 en0_src en0 200
VEN1 en1_src 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {vdd*(1-leave)})
REN1 en1_src en1 200
VEN2 en2_src 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} {vdd*(1-leave)})
REN2 en2_src en2 200
VEN3 en3_src 0 pwl(0 {vdd} {t3} {vdd} {t3+tedge} {vdd*(1-leave)})
REN3 en3_src en3 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null en0 en1 en2 en3 ib0 ib1 ib2 ib3 vdd1 0 int1

* X as int2 and the adder load it in phi1
XCXP xp 0 cap_cmim w=10u l=10u
XCXN xn 0 cap_cmim w=10u l=10u

.control
set num_threads=1
save v(xp) v(xn)

* every slice kept on
alterparam leave=0
reset
tran 2n 5.24u
let vx = v(xp)-v(xn)
meas tran a3 find vx at=3.328u
meas tran a2 find vx at=4.280u
meas tran a1 find vx at=5.232u
set a3 = $&a3
set a2 = $&a2
set a1 = $&a1

* slices 3, 2 and 1 leave
alterparam leave=1
reset
tran 2n 5.24u
let vx = v(xp)-v(xn)
meas tran b3 find vx at=3.328u
meas tran b2 find vx at=4.280u
meas tran b1 find vx at=5.232u
let glitch3_mv = 1000*abs(b3 - $a3)
let glitch2_mv = 1000*abs(b2 - $a2)
let glitch1_mv = 1000*abs(b1 - $a1)
let glitch_mv = max(max(glitch1_mv, glitch2_mv), glitch3_mv)
echo "glitch3_mv = $&glitch3_mv"
echo "glitch2_mv = $&glitch2_mv"
echo "glitch1_mv = $&glitch1_mv"
echo "glitch_mv = $&glitch_mv"
.endc
.end
