dolmen-slice conversion on transistors, controller co-simulated
* Needs the corner's models and .params (vdd, vrefp, vrefn, vcm, ibias) and the leaf cells ahead
* of it; dolmen.conversion puts them there and sets vin, speed and slicing.

.param vin=0.25 speed=0 slicing=1
.param period={1/1.05e6} release={1.25*period}
.csparam tstop={(speed*(13+512) + (1-speed)*(3+128) + 4)*period}

* xtrtol sets the truncation tolerance, which the XSPICE devices would cut to 1. At 30 instead
* of the usual 7, and with KLU instead of Sparse 1.3, a fast conversion took 21 to 26 % less CPU
* time with the same code, and x1 at the end of each phi2 moved by at most 97 uV; most time
* points are set by the clock corners (design notes, Conversions past their limit on a slower
* machine). The shunt gives every node a DC path through 100 Gohm.
.option reltol=1e-3 xtrtol=30 klu rshunt=1e11

* int1 enters as its schematic, because its extraction makes a conversion about twice as slow,
* which does not fit CI (design notes, Conversions on the schematic of int1).
.include $ROOT/cells/int1_slice.spice
.include $ROOT/cells/int1.spice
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

* Clock with 2 ns edges through 100 ohm, phi1 in the high half. The kit's MOS model has no
* Newton limiting, so a long step across a fast edge can send an iteration into overflow, which
* ends the run, or onto the other state of a latch (design notes, Stops at the clock edges, and
* BIT changed at the edge after decision 58). Each edge is therefore written as eight segments,
* with corners 1, 0.3 and 0.1 ns before its start, 0.2, 0.6 and 1.4 ns after its end and every
* 1 ns from 4 ns to 20 ns after its start, where the phases of clkgen change. After a falling
* edge the comparator regenerates, so there are corners every 0.2 ns from 1.6 ns to 3.2 ns as
* well. The waveform is that of a 2 ns trapezoid, and the corners only bound the time steps.
vclk clk_source 0 pwl(0n {0*vdd} 0.25n {0.125*vdd} 0.5n {0.25*vdd} 0.75n {0.375*vdd}
+ 1n {0.5*vdd} 1.25n {0.625*vdd} 1.5n {0.75*vdd} 1.75n {0.875*vdd} 2n {1*vdd} 2.2n {1*vdd}
+ 2.6n {1*vdd} 3.4n {1*vdd} 4n {1*vdd} 5n {1*vdd} 6n {1*vdd} 7n {1*vdd} 8n {1*vdd} 9n {1*vdd}
+ 10n {1*vdd} 11n {1*vdd} 12n {1*vdd} 13n {1*vdd} 14n {1*vdd} 15n {1*vdd} 16n {1*vdd}
+ 17n {1*vdd} 18n {1*vdd} 19n {1*vdd} 20n {1*vdd} {period/2-1e-9} {1*vdd}
+ {period/2-0.3e-9} {1*vdd} {period/2-0.1e-9} {1*vdd} {period/2} {1*vdd}
+ {period/2+0.25e-9} {0.875*vdd} {period/2+0.5e-9} {0.75*vdd} {period/2+0.75e-9} {0.625*vdd}
+ {period/2+1e-9} {0.5*vdd} {period/2+1.25e-9} {0.375*vdd} {period/2+1.5e-9} {0.25*vdd}
+ {period/2+1.6e-9} {0.2*vdd} {period/2+1.75e-9} {0.125*vdd} {period/2+1.8e-9} {0.1*vdd}
+ {period/2+2e-9} {0*vdd} {period/2+2.2e-9} {0*vdd} {period/2+2.4e-9} {0*vdd}
+ {period/2+2.6e-9} {0*vdd} {period/2+2.8e-9} {0*vdd} {period/2+3e-9} {0*vdd}
+ {period/2+3.2e-9} {0*vdd} {period/2+3.4e-9} {0*vdd} {period/2+4e-9} {0*vdd}
+ {period/2+5e-9} {0*vdd} {period/2+6e-9} {0*vdd} {period/2+7e-9} {0*vdd}
+ {period/2+8e-9} {0*vdd} {period/2+9e-9} {0*vdd} {period/2+10e-9} {0*vdd}
+ {period/2+11e-9} {0*vdd} {period/2+12e-9} {0*vdd} {period/2+13e-9} {0*vdd}
+ {period/2+14e-9} {0*vdd} {period/2+15e-9} {0*vdd} {period/2+16e-9} {0*vdd}
+ {period/2+17e-9} {0*vdd} {period/2+18e-9} {0*vdd} {period/2+19e-9} {0*vdd}
+ {period/2+20e-9} {0*vdd} {period-1e-9} {0*vdd} {period-0.3e-9} {0*vdd}
+ {period-0.1e-9} {0*vdd} {period} {0*vdd}) r=0
rclk clk_source clk 100

* controller pins
vrstn rst_n 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
vspeed speed 0 {speed*vdd}
vslicing slicing 0 {slicing*vdd}

xadc inp inn vrefp vrefn vcm ibias clk rst null_en en0 en1 en2 en3 bit vdd1 vdda vddd 0 adc

* The hold capacitors keep their null between conversions, so they start where a null with no
* offset leaves them.
.ic v(xadc.xint1.xs0.hp)={vcm} v(xadc.xint1.xs0.hn)={vcm} v(xadc.xint1.xs1.hp)={vcm} v(xadc.xint1.xs1.hn)={vcm}
.ic v(xadc.xint1.xs2.hp)={vcm} v(xadc.xint1.xs2.hn)={vcm} v(xadc.xint1.xs3.hp)={vcm} v(xadc.xint1.xs3.hn)={vcm}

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
