dolmen-slice conversion on transistors, controller co-simulated
* Needs the corner's models and .params (vdd, vrefp, vrefn, vcm, ibias) and the leaf cells ahead
* of it; dolmen.conversion puts them there and sets vin, speed and slicing.

.param vin=0.25 speed=0 slicing=1
.param period={1/1.05e6} release={1.25*period}
.csparam tstop={(speed*(13+512) + (1-speed)*(3+128) + 4)*period}

* xtrtol=7 keeps the usual truncation tolerance, which the XSPICE devices would cut to 1. The
* shunt gives every node a DC path through 100 Gohm.
.option reltol=1e-3 xtrtol=7 rshunt=1e11

.include $ROOT/cells/int2.spice
.include $ROOT/cells/adc.spice
.include $ROOT/benches/ctrl_cosim.inc

* supplies
vvdd1 vdd1 0 {vdd}
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* references and bias through their source impedances
vvrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 100
vvcm vcm_source 0 {vcm}
rcm vcm_source vcm 100
ibias 0 ibias {ibias}

* input through 1 kohm per side
vinp inp_source 0 {vcm + vin/2}
rinp inp_source inp 1k
vinn inn_source 0 {vcm - vin/2}
rinn inn_source inn 1k

* clock with 2 ns edges through 100 ohm, phi1 in the high half
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clk_source clk 100

* controller pins
vrstn rst_n 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
vspeed speed 0 {speed*vdd}
vslicing slicing 0 {slicing*vdd}

xadc inp inn vrefp vrefn vcm ibias clk rst null en0 en1 en2 en3 bit vdd1 vdda vddd 0 adc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(rst) v(drdy) v(xadc.xp) v(xadc.xn) v(xadc.yp) v(xadc.yn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15) v(d16) v(d17) v(d18) v(en0) v(en1) v(en2) v(en3)
+ i(vvdd1) i(vvdda) i(vvddd) v(vrefp) v(vrefn) v(vcm) i(vvrefp) i(vvrefn) i(vvcm) v(ibias)
tran 20n $&tstop uic
wrdata conversion.txt v(clk) v(bit) v(rst) v(drdy) v(xadc.xp) v(xadc.xn) v(xadc.yp) v(xadc.yn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15) v(d16) v(d17) v(d18) v(en0) v(en1) v(en2) v(en3)
+ i(vvdd1) i(vvdda) i(vvddd) v(vrefp) v(vrefn) v(vcm) i(vvrefp) i(vvrefn) i(vvcm) v(ibias)
rusage all
.endc
.end
