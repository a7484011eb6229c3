int1_step: worst charge step, all slices on
* The load of int2 and the adder is stood in by kit capacitors and switches until those cells exist.
* The error is taken against the same step with its phi2 stretched by 3 us.

.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int1.spice

.param tper=952n thalf=476n tedge=1.5n
.param tlong=0

* supplies and references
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

* input, +0.8 V differential through 1 kohm
VINP inp_src 0 {vcm+0.4}
RINP inp_src inp 1k
VINN inn_src 0 {vcm-0.4}
RINN inn_src inn 1k

* phases: two reset cycles, then one sample and one normal or stretched integration
VP1 p1_src 0 pwl(0 0 {0*tper+10n} 0 {0*tper+10n+tedge} {vdd} {0*tper+thalf-tedge} {vdd} {0*tper+thalf-tedge+tedge} 0 {1*tper+10n} 0 {1*tper+10n+tedge} {vdd} {1*tper+thalf-tedge} {vdd} {1*tper+thalf-tedge+tedge} 0 {2*tper+10n} 0 {2*tper+10n+tedge} {vdd} {2*tper+thalf-tedge} {vdd} {2*tper+thalf-tedge+tedge} 0)
RP1 p1_src p1 200
VP1D p1d_src 0 pwl(0 0 {0*tper+10n} 0 {0*tper+10n+tedge} {vdd} {0*tper+thalf+5n-tedge} {vdd} {0*tper+thalf+5n-tedge+tedge} 0 {1*tper+10n} 0 {1*tper+10n+tedge} {vdd} {1*tper+thalf+5n-tedge} {vdd} {1*tper+thalf+5n-tedge+tedge} 0 {2*tper+10n} 0 {2*tper+10n+tedge} {vdd} {2*tper+thalf+5n-tedge} {vdd} {2*tper+thalf+5n-tedge+tedge} 0)
RP1D p1d_src p1d 200
VP2 p2_src 0 pwl(0 0 {0*tper+thalf+10n} 0 {0*tper+thalf+10n+tedge} {vdd} {0*tper+tper-tedge} {vdd} {0*tper+tper-tedge+tedge} 0 {1*tper+thalf+10n} 0 {1*tper+thalf+10n+tedge} {vdd} {1*tper+tper-tedge} {vdd} {1*tper+tper-tedge+tedge} 0 {2*tper+thalf+10n} 0 {2*tper+thalf+10n+tedge} {vdd} {2*tper+tper+tlong-tedge} {vdd} {2*tper+tper+tlong-tedge+tedge} 0)
RP2 p2_src p2 200
VP2D p2d_src 0 pwl(0 0 {0*tper+thalf+10n} 0 {0*tper+thalf+10n+tedge} {vdd} {0*tper+tper+5n-tedge} {vdd} {0*tper+tper+5n-tedge+tedge} 0 {1*tper+thalf+10n} 0 {1*tper+thalf+10n+tedge} {vdd} {1*tper+tper+5n-tedge} {vdd} {1*tper+tper+5n-tedge+tedge} 0 {2*tper+thalf+10n} 0 {2*tper+thalf+10n+tedge} {vdd} {2*tper+tper+tlong+5n-tedge} {vdd} {2*tper+tper+tlong+5n-tedge+tedge} 0)
RP2D p2d_src p2d 200
VBIT bit_src 0 0
RBIT bit_src bit 200
VRST rst_src 0 pwl(0 {vdd} {2*tper+2n} {vdd} {2*tper+2n+tedge} 0)
RRST rst_src rst 200
VNULL null_src 0 0
RNULL null_src null 200
VEN en_src 0 {vdd}
REN en_src en 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null en en en en ib0 ib1 ib2 ib3 vdd1 0 int1

* int2 sampling capacitor stand-in, 80 fF per side
XC2P c2tp c2bp cap_cmim w=7.3u l=7.3u
XC2N c2tn c2bn cap_cmim w=7.3u l=7.3u
XN2BP xp p1d c2bp 0 sg13_lv_nmos w=1u l=0.5u
XP2BP xp p1db c2bp vdd1 sg13_lv_pmos w=1u l=0.18u
XN2BN xn p1d c2bn 0 sg13_lv_nmos w=1u l=0.5u
XP2BN xn p1db c2bn vdd1 sg13_lv_pmos w=1u l=0.18u
XN2TP c2tp p1 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN2TN c2tn p1 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN2RP c2bp p2 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN2RN c2bn p2 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN2QP c2tp p2 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN2QN c2tn p2 vcm 0 sg13_lv_nmos w=1u l=0.5u

* adder C1 stand-in, 40 fF per side, top plate held at VCM
XC1P vcm c1bp cap_cmim w=5.16u l=5.16u
XC1N vcm c1bn cap_cmim w=5.16u l=5.16u
XN1BP xp p1 c1bp 0 sg13_lv_nmos w=1u l=0.5u
XP1BP xp p1b c1bp vdd1 sg13_lv_pmos w=1u l=0.18u
XN1BN xn p1 c1bn 0 sg13_lv_nmos w=1u l=0.5u
XP1BN xn p1b c1bn vdd1 sg13_lv_pmos w=1u l=0.18u
XN1RP c1bp p2 vcm 0 sg13_lv_nmos w=1u l=0.5u
XN1RN c1bn p2 vcm 0 sg13_lv_nmos w=1u l=0.5u

* complements for the stand-in switches
XIB1N p1b p1 0 0 sg13_lv_nmos w=0.3u l=0.13u
XIB1P p1b p1 vdd1 vdd1 sg13_lv_pmos w=0.6u l=0.13u
XIB2N p1db p1d 0 0 sg13_lv_nmos w=0.3u l=0.13u
XIB2P p1db p1d vdd1 vdd1 sg13_lv_pmos w=0.6u l=0.13u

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
