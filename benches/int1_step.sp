int1_step: worst charge step, all slices on, loaded by int2, the adder and the comparator
* The error is taken against the same step with its phi2 stretched by 3 us.
* The deck starts from the state that many conversions leave. RST and NULL_EN are high, every
* slice is in its null window and the clock is stopped in phi2, so the operating point is the
* settled null loop and the hold capacitors start where the null leaves them. The clock runs
* the last null cycle, the last reset cycle, one sample and one integration, as the controller
* drives them. The phase lines of the clock generator and the enable, null and comparator
* latches start from .ic. While the slices null, their series switches are open and X sits on
* capacitors alone, so a 100 Gohm shunt on every node (rshunt=1e11) gives it a DC path, and
* the operating point converges without the transient fallback.

.include $ROOT/cells/int2.spice

.param tper=952n thalf=476n tedge=2n tclk=5n
.param tlong=0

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

* input, +0.8 V differential through 1 kohm
VINP inp_src 0 {vcm+0.4}
RINP inp_src inp 1k
VINN inn_src 0 {vcm-0.4}
RINN inn_src inn 1k

* clock: the last null cycle, the last reset cycle, then one sample and one normal or
* stretched integration
VCLK clk_src 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {tclk+thalf} {vdd} {tclk+thalf+tedge} 0
+ {tper+tclk} 0 {tper+tclk+tedge} {vdd} {tper+tclk+thalf} {vdd} {tper+tclk+thalf+tedge} 0
+ {2*tper+tclk} 0 {2*tper+tclk+tedge} {vdd} {2*tper+tclk+thalf} {vdd} {2*tper+tclk+thalf+tedge} 0
+ {3*tper+tclk+tlong} 0 {3*tper+tclk+tlong+tedge} {vdd})
RCLK clk_src clk 100
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db latch vddd 0 clkgen

* controller outputs through their buffers
* NULL_EN falls 1 ns after the second CLK rise and RST 1 ns after the third, as the controller's
* registers follow the clock.
VRST rst_src 0 pwl(0 {vdd} {2*tper+tclk+1n} {vdd} {2*tper+tclk+1n+tedge} 0)
RRST rst_src rst_raw 200
XBRST rst_raw rst vddd 0 ctrlbuf
VNULL null_src 0 pwl(0 {vdd} {tper+tclk+1n} {vdd} {tper+tclk+1n+tedge} 0)
RNULL null_src null_raw 200
XBNULL null_raw null_en vddd 0 ctrlbuf
VEN en_src 0 {vdd}
REN en_src en_raw 200
XBEN0 en_raw en0 vddd 0 ctrlbuf
XBEN1 en_raw en1 vddd 0 ctrlbuf
XBEN2 en_raw en2 vddd 0 ctrlbuf
XBEN3 en_raw en3 vddd 0 ctrlbuf

* DAC held at the reference opposite the input
VBIT bit_src 0 0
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
* The two phase lines of the clock generator interlock through P1D and P2D, and at tt the
* operating point does not find the state that CLK low sets without help. Each null latch
* starts with NQ high, as NULL_EN high leaves it.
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
.option rshunt=1e11

.control
set num_threads=1
save v(xp) v(xn) i(vdd1)

* normal phi2, read as CLK starts to rise, before P2 falls. The step is at most 5 ns: against
* 1 ns the error moved by under 1.1 % of itself at tt and slow_cold, for 40 % less CPU time
* (design notes, Steps of 1 ns in the first-integrator benches).
tran 1n 2.9u 0 5n
let vx = v(xp)-v(xn)
meas tran xs find vx at=2.861u
meas tran ia avg i(vdd1) from=1.0u to=1.9u
let i_ua = -ia*1e6
set x_short = $&xs
set i_ua = $&i_ua

* phi2 stretched by 3 us
alterparam tlong=3u
reset
tran 1n 5.9u 0 5n
let vx = v(xp)-v(xn)
meas tran xl find vx at=5.861u
let err = 100*abs(xl - $x_short)/abs(xl)
echo "x_short = $x_short"
echo "x_long = $&xl"
echo "i_ua = $i_ua"
echo "settle_error_pct = $&err"
.endc
.end
