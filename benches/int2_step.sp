* int2 step response and supply current
.include $ROOT/cells/int2.spice
.param period=952n
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
ib ib 0 {ibias/4}

* clock phases, 10 ns gaps, bottom-plate phases fall 6 ns late
vp1 p1s 0 pulse(0 {vdd} 10n 1n 1n 455n {period})
vp1b p1bs 0 pulse({vdd} 0 10n 1n 1n 455n {period})
vp1d p1ds 0 pulse(0 {vdd} 10n 1n 1n 461n {period})
vp1db p1dbs 0 pulse({vdd} 0 10n 1n 1n 461n {period})
vp2 p2s 0 pulse(0 {vdd} 486n 1n 1n 455n {period})
vp2b p2bs 0 pulse({vdd} 0 486n 1n 1n 455n {period})
vp2d p2ds 0 pulse(0 {vdd} 486n 1n 1n 461n {period})
vp2db p2dbs 0 pulse({vdd} 0 486n 1n 1n 461n {period})
rp1 p1s p1 200
rp1b p1bs p1b 200
rp1d p1ds p1d 200
rp1db p1dbs p1db 200
rp2 p2s p2 200
rp2b p2bs p2b 200
rp2d p2ds p2d 200
rp2db p2dbs p2db 200
XCW1 p1 0 cparasitic c=150f
XCW2 p1d 0 cparasitic c=150f
XCW3 p2 0 cparasitic c=150f
XCW4 p2d 0 cparasitic c=150f

* reset for the first cycle, released early in the phi1 of cycle 1
vrst rsts 0 pwl(0 {vdd} 956n {vdd} 958n 0)
rrst rsts rst 200

* x1: zero for cycles 0 to 2, +0.22 V per side in cycle 3, -0.22 V in cycle 4
vx1 x1 0 pwl(0 0 2700n 0 2702n 0.22 3652n 0.22 3654n -0.22)
exp xps vcm x1 0 1
exn xns vcm x1 0 -1
rxp xps xp 1k
rxn xns xn 1k
XCW5 xp 0 cparasitic c=30f
XCW6 xn 0 cparasitic c=30f

XDUT xp xn yp yn vcm p1 p1b p1d p1db p2 p2b p2d p2db rst ib vdd 0 int2

* the adder loads Y with C2 in phi1
XADD vcm vcm xp xn yp yn cp cn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 adder
XCW7 yp 0 cparasitic c=10f
XCW8 yn 0 cparasitic c=10f

.control
set num_threads=1
save yp yn vdd#branch
tran 0.5n 4800n
let y = v(yp) - v(yn)
meas tran y1 find y at=1890n
meas tran y2 find y at=2842n
meas tran y3 find y at=3794n
meas tran y4 find y at=4746n
meas tran iavg avg vdd#branch from=2856n to=3808n
let offset = y2 - y1
let ideal = 0.2 * 0.44
let e_up = 100 * (y3 - y2 - offset - ideal) / ideal
let e_down = 100 * (y4 - y3 - offset + ideal) / ideal
let settle = max(abs(e_up), abs(e_down))
let i_ua = -1e6 * iavg
let offset_mv = 1000 * offset
echo "settle_error_pct = $&settle"
echo "step_up_error_pct = $&e_up"
echo "step_down_error_pct = $&e_down"
echo "offset_step_mv = $&offset_mv"
echo "i_ua = $&i_ua"
.endc
.end
