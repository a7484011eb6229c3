int1_wake: one slice woken from either rail, X loaded by int2, the adder and the comparator
* The slice is woken in a reset cycle (RST and NULL_EN high). It counts as awake once its tail
* bias is within 1% of its final value and the output common mode within 2 mV of its final
* value; wake_us is the later of the two, from EN rising, worst of the two starting rails.
* Both are read at the end of every phi1, so clock ripple does not count, and the figure
* includes up to one cycle of latency, because EN is taken at the next fall of P1.
* A disabled slice keeps its held null, so a first run wakes the slice, nulls it for 11 us, ends
* the null and then disables the slice, as the controller does. The hold capacitors start the two
* measured runs at the voltages this leaves (hold_p, hold_n). They must be read after the disable,
* because the nulling pair's channel charge returns to its gates when the tail is cut and the
* hold capacitors rise by about 17 mV (tt). Read while the slice still nulls, they drop by that
* much at the wake, and the CMFB takes about 2 us to restore them through the null loop.
* The start is set by .ic: the enable latch in the disabled state that EN holds at t = 0, the
* outputs and virtual grounds at the starting rail, the hold capacitors as above, the clock
* generator's phase lines as CLK low sets them and the comparator latch in one state. The
* operating point then converges by gmin stepping, without the transient fallback.

.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int2.spice
.include $ROOT/benches/clock_corners.inc

* The kit's models stop with 'timestep too small' 3.6 ns after the first CLK fall at slow_cold,
* in the held-null run from the low rail. A tighter truncation-error check runs through and
* moves no reading at the three corners.
.option trtol=1
.param tper=952n thalf=476n tedge=2n tclk=5n ton=1.003u
.param vstart=0 hold_p=0.6 hold_n=0.6 tnull=100u toff=100u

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
XBIAS ibias ib ib1 ib2 ib3 ibi2 vdda 0 bias
VINP inp_src 0 {vcm}
RINP inp_src inp 1k
VINN inn_src 0 {vcm}
RINN inn_src inn 1k

* the other slices' bias lines, each on the diode that its slice presents
XMB1 ib1 ib1 vdd1 vdd1 sg13_lv_pmos w=0.76u l=4.9u
XMB2 ib2 ib2 vdd1 vdd1 sg13_lv_pmos w=0.76u l=4.9u
XMB3 ib3 ib3 vdd1 vdd1 sg13_lv_pmos w=0.76u l=4.9u

* clock
XCLKSRC clk_src 0 clock_corners period={tper} delay={tclk}
RCLK clk_src clk 100
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clkgen

* controller outputs through their buffers
VRST rst_src 0 {vdd}
RRST rst_src rst_raw 200
XBRST rst_raw rst vddd 0 ctrlbuf
VNULL null_src 0 pwl(0 {vdd} {tnull} {vdd} {tnull+tedge} 0)
RNULL null_src null_raw 200
XBNULL null_raw null_en vddd 0 ctrlbuf
VEN en_src 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
REN en_src en_raw 200
XBEN en_raw en vddd 0 ctrlbuf

* comparator decision, alternating
VBIT bit_src 0 pulse(0 {vdd} {thalf+tclk} {tedge} {tedge} {tper-tedge} {2*tper})
RBIT bit_src bit 200

XDUT inp inn refp refn vcm xp xn p1 p1d p2 p2d bit rst null_en en ib vdd1 0 int1_slice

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
.ic v(xdut.op)={vstart*vdd} v(xdut.on)={vstart*vdd} v(xdut.vgp)={vstart*vdd} v(xdut.vgn)={vstart*vdd}
.ic v(xdut.mq)=0 v(xdut.mqb)={vdd} v(xdut.sq)={vdd} v(xdut.enq)=0
.ic v(xdut.hp)={hold_p} v(xdut.hn)={hold_n}
.ic v(xclk.ph1)=0 v(xclk.ph2)={vdd}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
set num_threads=1
save v(xdut.xota.bn) v(xdut.op) v(xdut.on) v(xdut.hp) v(xdut.hn)

* held null, left by a disable. The step is at most 5 ns: against 1 ns, wake_us, the final bias and
* the final common mode were the same to the printed digits at tt, and wake_us at every corner,
* for 29 % less CPU time (design notes, Steps of 1 ns in the first-integrator benches).
alterparam vstart=0
alterparam tnull=13.333u
alterparam toff=14.285u
reset
tran 1n 16.2u 0 5n
meas tran hp_end find v(xdut.hp) at=16.1u
meas tran hn_end find v(xdut.hn) at=16.1u
set hold_p_value = $&hp_end
set hold_n_value = $&hn_end
alterparam hold_p = $hold_p_value
alterparam hold_n = $hold_n_value
alterparam tnull=100u
alterparam toff=100u

set wake_val = 0
foreach rail 0 1
  alterparam vstart=$rail
  reset
  tran 1n 8.1u 0 5n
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
