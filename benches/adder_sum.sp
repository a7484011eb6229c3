* adder weighted sum at the comparator input
.param period=952n
vdd vdd 0 {vdd}
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcm 100

* clock phases, 10 ns gaps, bottom-plate phases fall 6 ns late
vp1 p1s 0 pulse(0 {vdd} 10n 1n 1n 455n {period})
vp1b p1bs 0 pulse({vdd} 0 10n 1n 1n 455n {period})
vp1d p1ds 0 pulse(0 {vdd} 10n 1n 1n 461n {period})
vp1db p1dbs 0 pulse({vdd} 0 10n 1n 1n 461n {period})
vp2 p2s 0 pulse(0 {vdd} 486n 1n 1n 455n {period})
vp2b p2bs 0 pulse({vdd} 0 486n 1n 1n 455n {period})
vp2d p2ds 0 pulse(0 {vdd} 486n 1n 1n 461n {period})
vp2db p2dbs 0 pulse({vdd} 0 486n 1n 1n 461n {period})
* LATCH falls in mid phi2. The precharge kick has to be cleared by the top-plate reset
* before P2 falls. A fall 3 ns before P2 leaves 3 uV of it and about 0.2 % on the weights.
vlatch latchs 0 pulse(0 {vdd} 466n 1n 1n 230n {period})
rp1 p1s p1 200
rp1b p1bs p1b 200
rp1d p1ds p1d 200
rp1db p1dbs p1db 200
rp2 p2s p2 200
rp2b p2bs p2b 200
rp2d p2ds p2d 200
rp2db p2dbs p2db 200
rlatch latchs latch 200

* differential inputs, one combination per cycle after a first reset cycle:
* zero, u alone, x1 alone, x2 alone, then u = 0.1, x1 = -0.05, x2 = 0.02
vu u 0 pwl(0 0 2152n 0 2154n 0.1 3104n 0.1 3106n 0 5008n 0 5010n 0.1)
vx1 x1 0 pwl(0 0 3104n 0 3106n 0.05 4056n 0.05 4058n 0 5008n 0 5010n -0.05)
vx2 x2 0 pwl(0 0 4056n 0 4058n 0.02 5008n 0.02)
eup ups vcm u 0 0.5
eun uns vcm u 0 -0.5
exp xps vcm x1 0 0.5
exn xns vcm x1 0 -0.5
eyp yps vcm x2 0 0.5
eyn yns vcm x2 0 -0.5
rup ups up 1k
run uns un 1k
rxp xps xp 1k
rxn xns xn 1k
ryp yps yp 1k
ryn yns yn 1k

XDUT up un xp xn yp yn cp cn vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 adder
XCMP cp cn latch bit bitb vdd 0 comparator

.control
set num_threads=1
save cp cn
tran 0.2n 5760n
let vin = v(cp) - v(cn)
meas tran v0 find vin at=1417n
meas tran va find vin at=2369n
meas tran vb find vin at=3321n
meas tran vc find vin at=4273n
meas tran vd find vin at=5225n
let a = va - v0
let b = vb - v0
let c = vc - v0
let d = vd - v0
let unit = 5 / 145
let ideal_d = unit * (0.1 - 8 * 0.05 + 20 * 0.02)
let weight_x1_error = 100 * ((b / 0.05) / (a / 0.1) / 8 - 1)
let weight_x2_error = 100 * ((c / 0.02) / (a / 0.1) / 20 - 1)
let sum_error = 100 * (d - (a - b + c)) / abs(d)
let attenuation = 100 * (a / (unit * 0.1) - 1)
let a_mv = 1000 * a
let b_mv = 1000 * b
let c_mv = 1000 * c
let d_mv = 1000 * d
let ideal_d_mv = 1000 * ideal_d
let offset_mv = 1000 * v0
echo "vsum_u_mv = $&a_mv"
echo "vsum_x1_mv = $&b_mv"
echo "vsum_x2_mv = $&c_mv"
echo "vsum_all_mv = $&d_mv"
echo "ideal_all_mv = $&ideal_d_mv"
echo "weight_x1_error_pct = $&weight_x1_error"
echo "weight_x2_error_pct = $&weight_x2_error"
echo "superposition_error_pct = $&sum_error"
echo "attenuation_pct = $&attenuation"
echo "offset_mv = $&offset_mv"
.endc
.end
