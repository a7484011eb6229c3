* ota2 loop gain in the integration-phase network
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ib1 ib1 0 {ibias/4}
ib2 ib2 0 {ibias/4}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* phi2 network of int2 with the loop opened at the ota2 gates
XOTA gatep gaten yn yp csp csn vcm ib1 vdd 0 ota2
vinjp gatep netp dc 0 ac 0.5
vinjn gaten netn dc 0 ac 0.5 180
vcmp csp yn dc 0 ac 0
vcmn csn yp dc 0 ac 0
XCSP topp botp cap_cmim w=7.25u l=7.25u
XCSN topn botn cap_cmim w=7.25u l=7.25u
XCIP1 netp yp cap_cmim w=7.25u l=7.25u
XCIP2 netp yp cap_cmim w=7.25u l=7.25u
XCIP3 netp yp cap_cmim w=7.25u l=7.25u
XCIP4 netp yp cap_cmim w=7.25u l=7.25u
XCIP5 netp yp cap_cmim w=7.25u l=7.25u
XCIN1 netn yn cap_cmim w=7.25u l=7.25u
XCIN2 netn yn cap_cmim w=7.25u l=7.25u
XCIN3 netn yn cap_cmim w=7.25u l=7.25u
XCIN4 netn yn cap_cmim w=7.25u l=7.25u
XCIN5 netn yn cap_cmim w=7.25u l=7.25u
XS2PN botp p2 vcm 0 sg13_lv_nmos w=0.4u l=0.26u
XS2PP botp p2b vcm vdd sg13_lv_pmos w=0.4u l=0.26u
XS2NN botn p2 vcm 0 sg13_lv_nmos w=0.4u l=0.26u
XS2NP botn p2b vcm vdd sg13_lv_pmos w=0.4u l=0.26u
XS4PN topp p2 netp 0 sg13_lv_nmos w=0.4u l=0.26u
XS4PP topp p2b netp vdd sg13_lv_pmos w=0.4u l=0.26u
XS4NN topn p2 netn 0 sg13_lv_nmos w=0.4u l=0.26u
XS4NP topn p2b netn vdd sg13_lv_pmos w=0.4u l=0.26u
XCW1 netp 0 cparasitic c=3f
XCW2 netn 0 cparasitic c=3f
XCW3 yp 0 cparasitic c=10f
XCW4 yn 0 cparasitic c=10f

* the reset short is open in phi2, and 10 Gohm sets the DC point alone.
* A larger value leaves the DC sweep below badly conditioned.
rdcp yp netp 1e10
rdcn yn netn 1e10

* open-loop copy for the gain over the output swing
XOPEN inp inn outp outn outp outn vcm ib2 vdd 0 ota2
vid vid 0 0
einp inp vcm vid 0 0.5
einn inn vcm vid 0 -0.5
XCW5 outp 0 cparasitic c=10f
XCW6 outn 0 cparasitic c=10f

.control
set num_threads=1
save gatep gaten netp netn yp yn csp csn
ac dec 40 10 1g
let t = -(v(netp) - v(netn)) / (v(gatep) - v(gaten))
let tdb = db(t)
let tph = 180 / pi * cph(t)
let beta_vec = abs((v(netp) - v(netn)) / (v(yp) - v(yn)))
meas ac t_low_db find tdb at=100
meas ac fc when tdb=0
meas ac ph find tph at=fc
meas ac beta_100k find beta_vec at=100k
let pm = 180 + ph
let tau = 1e9 / (2 * pi * fc)
echo "pm_deg = $&pm"
echo "beta = $&beta_100k"
echo "tau_ns = $&tau"
echo "loop_gain_db = $&t_low_db"

alter vinjp acmag=0
alter vinjn acmag=0
alter vcmp acmag=1
alter vcmn acmag=1
ac dec 40 10 1g
let tc = -(v(yp) + v(yn)) / (v(csp) + v(csn))
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
meas ac tc_low_db find tcdb at=100
meas ac fcc when tcdb=0
meas ac phc find tcph at=fcc
let cm_pm = 180 + phc
echo "cm_pm_deg = $&cm_pm"
echo "cm_loop_gain_db = $&tc_low_db"

save outp outn
dc vid -3m 3m 10u
let vo = v(outp) - v(outn)
let gain = abs(deriv(vo))
meas dc g_lo find gain when vo=-0.6
meas dc g_hi find gain when vo=0.6
meas dc g_mid find gain when vo=0
meas dc g_state_lo find gain when vo=-0.38
meas dc g_state_hi find gain when vo=0.38
let gain_swing = 20 * log10(min(g_lo, g_hi))
let gain_mid = 20 * log10(g_mid)
let gain_state = 20 * log10(min(g_state_lo, g_state_hi))
echo "gain_db = $&gain_swing"
echo "gain_mid_db = $&gain_mid"
echo "gain_state_db = $&gain_state"
.endc
.end
