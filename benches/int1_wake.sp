int1_wake: one slice woken from either rail
* The slice is woken in a reset cycle (RST and NULL high). It counts as awake once its tail
* bias is within 1% of its final value and the output common mode within 2 mV of its final
* value; wake_us is the later of the two, from EN rising, worst of the two starting rails.
* Both are read at the end of every phi1, so clock ripple does not count, and the figure
* includes up to one cycle of latency, because EN is taken at the next fall of P1.

.include $ROOT/cells/int1_slice.spice

.param tper=952n thalf=476n tedge=1.5n ton=1.003u
.param vstart=0

VDD1 vdd1 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src refp 100
VREFN refn_src 0 {vrefn}
RREFN refn_src refn 100
VCM vcm_src 0 {vcm}
RVCM vcm_src vcm 100
IB ib 0 {ibias/4}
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
VRST rst_src 0 {vdd}
RRST rst_src rst 200
VNULL null_src 0 {vdd}
RNULL null_src null 200
VEN en_src 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
REN en_src en 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null en ib vdd1 0 int1_slice

* X as int2 and the adder load it
XCXP xp 0 cap_cmim w=10u l=10u
XCXN xn 0 cap_cmim w=10u l=10u

.ic v(xdut.op)={vstart*vdd} v(xdut.on)={vstart*vdd} v(xdut.vgp)={vstart*vdd} v(xdut.vgn)={vstart*vdd}

.control
set num_threads=1
save v(xdut.xota.bn) v(xdut.op) v(xdut.on)
set wake_val = 0
foreach rail 0 1
  alterparam vstart=$rail
  reset
  tran 1n 8.1u
  let cm = (v(xdut.op)+v(xdut.on))/2
  meas tran bn_end find v(xdut.xota.bn) at=8.089u
  meas tran cm_end find cm at=8.089u
  set settled = 8.089e-6
  foreach k 7 6 5 4 3 2 1
    let tk = $k*952e-9+473e-9
    set tkv = $&tk
    meas tran bn_k find v(xdut.xota.bn) at=$tkv
    meas tran cm_k find cm at=$tkv
    if abs(bn_k-bn_end) > 0.01*bn_end
      break
    end
    if abs(cm_k-cm_end) > 2m
      break
    end
    set settled = $tkv
  end
  let tw = $settled - 1.003e-6
  echo "rail $rail: settled at $settled, final bias $&bn_end, final cm $&cm_end"
  let worst = max(tw, $wake_val)
  set wake_val = $&worst
end
let wake_us = $wake_val*1e6
echo "wake_us = $&wake_us"
.endc
.end
