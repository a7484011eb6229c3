* comparator decision time, kickback and supply current
.param period=952n
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100

* clock phases, 10 ns gaps, bottom-plate phases fall 6 ns late
vp1d p1ds 0 pulse(0 {vdd} 10n 1n 1n 461n {period})
vp1db p1dbs 0 pulse({vdd} 0 10n 1n 1n 461n {period})
vp2 p2s 0 pulse(0 {vdd} 486n 1n 1n 455n {period})
vp2b p2bs 0 pulse({vdd} 0 486n 1n 1n 455n {period})
vp2d p2ds 0 pulse(0 {vdd} 486n 1n 1n 461n {period})
vp2db p2dbs 0 pulse({vdd} 0 486n 1n 1n 461n {period})
vlatch latchs 0 pulse(0 {vdd} 466n 1n 1n 472n {period})
rp1d p1ds p1d 200
rp1db p1dbs p1db 200
rp2 p2s p2 200
rp2b p2bs p2b 200
rp2d p2ds p2d 200
rp2db p2dbs p2db 200
rlatch latchs latch 200

* x2 alternates so that the top plates see about -1, +1, -1, +1 mV
vd d 0 pwl(0 -1.53m 700n -1.53m 702n 1.53m 1652n 1.53m 1654n -1.53m 2604n -1.53m 2606n 1.53m)
eyp yps vcm d 0 0.5
eyn yns vcm d 0 -0.5
ryp yps yp 1k
ryn yns yn 1k

XADD vcm vcm vcm vcm yp yn cp cn vcm 0 0 p1d p1db p2 p2b p2d p2db vdd 0 adder
XDUT cp cn latch bit bitb vdda 0 comparator

* BIT fans out to the four slices
XL0 bit l0 vdd 0 ctrl_load
XL1 bit l1 vdd 0 ctrl_load
XL2 bit l2 vdd 0 ctrl_load
XL3 bit l3 vdd 0 ctrl_load
XCW1 bit 0 cparasitic c=15f
.subckt ctrl_load a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends ctrl_load

.control
set num_threads=1
save cp cn latch bit vdd vdda#branch
tran 0.05n 3808n
let vh = 0.5 * v(vdd)[0]
let vin = v(cp) - v(cn)
meas tran vin_up find vin at=1417n
meas tran vin_down find vin at=2369n
meas tran t_up trig v(latch) val=$&vh td=1400n rise=1 targ v(bit) val=$&vh td=1400n rise=1
meas tran t_down trig v(latch) val=$&vh td=2350n rise=1 targ v(bit) val=$&vh td=2350n fall=1
meas tran bit1 find v(bit) at=1700n
meas tran bit2 find v(bit) at=2650n
meas tran bit3 find v(bit) at=3600n
meas tran vin_max max vin from=1418n to=1440n
meas tran vin_min min vin from=1418n to=1440n
meas tran iavg avg vdda#branch from=952n to=3808n
let t_decide = 1e9 * max(t_up, t_down)
let sign_ok = (bit1 gt vh) * (bit2 lt vh) * (bit3 gt vh)
let kick = 1000 * max(abs(vin_max - vin_up), abs(vin_min - vin_up))
let i_ua = -1e6 * iavg
let vin_up_mv = 1000 * vin_up
let vin_down_mv = 1000 * vin_down
echo "t_decide_ns = $&t_decide"
echo "sign_ok = $&sign_ok"
echo "vin_up_mv = $&vin_up_mv"
echo "vin_down_mv = $&vin_down_mv"
echo "kick_mv = $&kick"
echo "i_ua = $&i_ua"
.endc
.end
