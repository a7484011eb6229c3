clkgen phases, gaps, lags and supply current

.param period=952n
.param half=476n
.param edge=2n
.csparam supply={vdd}

VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 100n {edge} {edge} {half - edge} {period})
RCLK clksrc clk 100

XDUT clk p1 p1b p1d p1db p2 p2b p2d p2db latch vdd 0 clkgen

* Switch gates of four slices, int2 and the adder on each phase
XL1 p1 0 cap_cmim w=9.95u l=9.95u
XL2 p1d 0 cap_cmim w=9.95u l=9.95u
XL3 p2 0 cap_cmim w=9.95u l=9.95u
XL4 p2d 0 cap_cmim w=9.95u l=9.95u

* int2 and the adder on the complements, the comparator on the strobe
XL5 p1b 0 cap_cmim w=4.4u l=4.4u
XL6 p1db 0 cap_cmim w=4.4u l=4.4u
XL7 p2b 0 cap_cmim w=4.4u l=4.4u
XL8 p2db 0 cap_cmim w=4.4u l=4.4u
XL9 latch 0 cap_cmim w=2.5u l=2.5u

.control
set num_threads=1
save v(xdut.ckb) v(xdut.ck) v(xdut.ph1) v(xdut.ph1n) v(xdut.din1) v(xdut.late1) v(xdut.pd1n) v(xdut.pd1) v(xdut.ph2) v(xdut.ph2n) v(xdut.din2) v(xdut.late2) v(xdut.pd2n) v(xdut.pd2) v(xdut.latchn) v(xdut.xdel1.b) v(xdut.xdel1.c) v(xdut.xdel1.sn) v(xdut.xdel2.b) v(xdut.xdel2.c) v(xdut.xdel2.sn)
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(latch) i(vdd)
tran 0.5n 4.1u

let mid = supply / 2
let period = 952n
let half = 476n
let gap12 = 1
let gap21 = 1
let lag1 = 1
let lag2 = 1
let latch_worst = 1
let bad = 0

* Cycles 1 to 3, each measure from the rise of CLK (phi1 edges) or its fall (phi2 edges)
let n = 1
while n <= 3
  let rise_at = 100n + n * period
  let fall_at = rise_at + half
  let g12 = -1
  let g21 = -1
  let l1 = -1
  let l2 = -1
  let tl = -1
  meas tran g12 trig v(p1) val=$&mid fall=1 td=$&rise_at targ v(p2) val=$&mid rise=1 td=$&rise_at
  meas tran g21 trig v(p2) val=$&mid fall=1 td=$&fall_at targ v(p1) val=$&mid rise=1 td=$&fall_at
  meas tran l1 trig v(p1) val=$&mid fall=1 td=$&rise_at targ v(p1d) val=$&mid fall=1 td=$&rise_at
  meas tran l2 trig v(p2) val=$&mid fall=1 td=$&fall_at targ v(p2d) val=$&mid fall=1 td=$&fall_at
  meas tran tl trig v(p1) val=$&mid fall=1 td=$&rise_at targ v(latch) val=$&mid rise=1 td=$&rise_at
  if g12 < 0 or g21 < 0 or l1 < 0 or l2 < 0 or tl < 0
    let bad = bad + 1
  end
  if g12 < gap12
    let gap12 = g12
  end
  if g21 < gap21
    let gap21 = g21
  end
  if l1 < lag1
    let lag1 = l1
  end
  if l2 < lag2
    let lag2 = l2
  end
  if tl < latch_worst
    let latch_worst = tl
  end
  let n = n + 1
end

let from = 100n + period
let to = 100n + 4 * period
meas tran iavg avg i(vdd) from=$&from to=$&to

let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let lag1_ns = lag1 * 1e9
let lag2_ns = lag2 * 1e9
let latch_ns = latch_worst * 1e9
let i_ua = -iavg * 1e6
echo "failed_measures = $&bad"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lag1_ns = $&lag1_ns"
echo "lag2_ns = $&lag2_ns"
echo "latch_ns = $&latch_ns"
echo "i_ua = $&i_ua"
* worst excursion of an inner clock node beyond either rail
let excursion = 0
foreach node xdut.ckb xdut.ck xdut.ph1 xdut.ph1n xdut.din1 xdut.late1 xdut.pd1n xdut.pd1 xdut.ph2 xdut.ph2n xdut.din2 xdut.late2 xdut.pd2n xdut.pd2 xdut.latchn xdut.xdel1.b xdut.xdel1.c xdut.xdel1.sn xdut.xdel2.b xdut.xdel2.c xdut.xdel2.sn
  let above = vecmax(v($node)) - supply
  let below = -vecmin(v($node))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end
let excursion_mv = excursion * 1e3
echo "excursion_mv = $&excursion_mv"
.endc

.end
