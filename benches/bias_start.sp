* bias start-up from a supply ramp, and the kick when one slice cuts its sink
vdd vdd 0 pwl(0 0 10u {vdd})
vdda vdda 0 pwl(0 0 10u {vdd})
ibias vdda ibias pwl(0 0 10u {ibias})

XDUT ibias ib0 ib1 ib2 ib3 ib4 vdda 0 bias

* every sink drives a receiver's pmos diode, through an ammeter
vm0 d0 ib0 0
vm1 d1 ib1 0
vm2 d2 ib2 0
vm3 s3 ib3 0
vm4 d4 ib4 0
XL0 d0 d0 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XL1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XL2 d2 d2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XL4 d4 d4 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XL3 d3 d3 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* slice 3 cuts its branch at 22 us
ven en 0 pwl(0 0 10u {vdd} 22u {vdd} 22.002u 0)
ren en en3 200
XS3 d3 en3 s3 0 sg13_lv_nmos w=1u l=0.13u
XCW0 ib0 0 cparasitic c=20f
XCW1 ib1 0 cparasitic c=20f
XCW2 ib2 0 cparasitic c=20f
XCW3 ib3 0 cparasitic c=20f
XCW4 ib4 0 cparasitic c=20f

.control
set num_threads=1
save vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vdda#branch
tran 5n 26u
meas tran i0 avg vm0#branch from=20u to=21u
meas tran i1 avg vm1#branch from=20u to=21u
meas tran i2 avg vm2#branch from=20u to=21u
meas tran i3 avg vm3#branch from=20u to=21u
meas tran i4 avg vm4#branch from=20u to=21u
meas tran ia avg vdda#branch from=20u to=21u
meas tran i0_max max vm0#branch from=22u to=26u
meas tran i0_min min vm0#branch from=22u to=26u
meas tran t_start when vm4#branch=0.98*i4 rise=1
let i1_0_ua = 1e6 * i0
let i1_1_ua = 1e6 * i1
let i1_2_ua = 1e6 * i2
let i1_3_ua = 1e6 * i3
let i2_ua = 1e6 * i4
let i_total = 1e6 * (i0 + i1 + i2 + i3 + i4 - ia)
let kick = 100 * max(i0_max - i0, i0 - i0_min) / i0
let start_us = 1e6 * t_start
echo "i1_0_ua = $&i1_0_ua"
echo "i1_1_ua = $&i1_1_ua"
echo "i1_2_ua = $&i1_2_ua"
echo "i1_3_ua = $&i1_3_ua"
echo "i2_ua = $&i2_ua"
echo "i_total_ua = $&i_total"
echo "start_us = $&start_us"
echo "kick_pct = $&kick"
.endc
.end
