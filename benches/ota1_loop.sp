ota1_loop: differential and common-mode loop gain of one slice OTA in its integration network
* Both loops are broken by Middlebrook's double injection, at the OTA gates for the
* differential loop and at the common-mode sense gates for the CMFB loop. An inductor
* across each Cint gives the DC point of the integration phase and is open at AC.
* The joined case loads each slice with a quarter of X, which is exact when all four
* slices move together and is the lightest load, so the fastest loop, that they see.

.param wl=10u
.param dv=0 di=0 cv=0 ci=0

VDD1 vdd1 0 {vdd}
VREFP refp 0 {vrefp}
VREFN refn 0 {vrefn}
VCM vcm 0 {vcm}
IB ib 0 {ibias/4}

* sampling and DAC capacitors, bottom plates on the references in phi2
XCSP1 ctp cbp cap_cmim w=5.77u l=5.77u
XCSP2 ctp cbp cap_cmim w=5.77u l=5.77u
XCSP3 ctp cbp cap_cmim w=5.77u l=5.77u
XCSP4 ctp cbp cap_cmim w=5.77u l=5.77u
XCSP5 ctp cbp cap_cmim w=5.77u l=5.77u
XCDP ctp cdp cap_cmim w=5.77u l=5.77u
XCSN1 ctn cbn cap_cmim w=5.77u l=5.77u
XCSN2 ctn cbn cap_cmim w=5.77u l=5.77u
XCSN3 ctn cbn cap_cmim w=5.77u l=5.77u
XCSN4 ctn cbn cap_cmim w=5.77u l=5.77u
XCSN5 ctn cbn cap_cmim w=5.77u l=5.77u
XCDN ctn cdn cap_cmim w=5.77u l=5.77u
XRP1 cbp vdd1 refn 0 sg13_lv_nmos w=1u l=0.13u
XRP2 cdp vdd1 refn 0 sg13_lv_nmos w=0.5u l=0.13u
XRN1 cbn 0 refp vdd1 sg13_lv_pmos w=1u l=0.13u
XRN2 cdn 0 refp vdd1 sg13_lv_pmos w=0.5u l=0.13u
XS3PN ctp vdd1 vgp 0 sg13_lv_nmos w=2u l=0.5u
XS3PP ctp 0 vgp vdd1 sg13_lv_pmos w=2u l=0.18u
XS3NN ctn vdd1 vgn 0 sg13_lv_nmos w=2u l=0.5u
XS3NP ctn 0 vgn vdd1 sg13_lv_pmos w=2u l=0.18u
XCWVP vgp 0 cparasitic c=5f
XCWVN vgn 0 cparasitic c=5f

* integrating capacitors with the DC path
XCIP1 vgp on cap_cmim w=5.77u l=5.77u
XCIP2 vgp on cap_cmim w=5.77u l=5.77u
XCIP3 vgp on cap_cmim w=5.77u l=5.77u
XCIP4 vgp on cap_cmim w=5.77u l=5.77u
XCIP5 vgp on cap_cmim w=5.77u l=5.77u
XCIP6 vgp on cap_cmim w=5.77u l=5.77u
XCIP7 vgp on cap_cmim w=5.77u l=5.77u
XCIP8 vgp on cap_cmim w=5.77u l=5.77u
XCIP9 vgp on cap_cmim w=5.77u l=5.77u
XCIP10 vgp on cap_cmim w=5.77u l=5.77u
XCIP11 vgp on cap_cmim w=5.77u l=5.77u
XCIP12 vgp on cap_cmim w=5.77u l=5.77u
XCIP13 vgp on cap_cmim w=5.77u l=5.77u
XCIP14 vgp on cap_cmim w=5.77u l=5.77u
XCIP15 vgp on cap_cmim w=5.77u l=5.77u
XCIP16 vgp on cap_cmim w=5.77u l=5.77u
XCIP17 vgp on cap_cmim w=5.77u l=5.77u
XCIP18 vgp on cap_cmim w=5.77u l=5.77u
XCIP19 vgp on cap_cmim w=5.77u l=5.77u
XCIP20 vgp on cap_cmim w=5.77u l=5.77u
XCIN1 vgn op cap_cmim w=5.77u l=5.77u
XCIN2 vgn op cap_cmim w=5.77u l=5.77u
XCIN3 vgn op cap_cmim w=5.77u l=5.77u
XCIN4 vgn op cap_cmim w=5.77u l=5.77u
XCIN5 vgn op cap_cmim w=5.77u l=5.77u
XCIN6 vgn op cap_cmim w=5.77u l=5.77u
XCIN7 vgn op cap_cmim w=5.77u l=5.77u
XCIN8 vgn op cap_cmim w=5.77u l=5.77u
XCIN9 vgn op cap_cmim w=5.77u l=5.77u
XCIN10 vgn op cap_cmim w=5.77u l=5.77u
XCIN11 vgn op cap_cmim w=5.77u l=5.77u
XCIN12 vgn op cap_cmim w=5.77u l=5.77u
XCIN13 vgn op cap_cmim w=5.77u l=5.77u
XCIN14 vgn op cap_cmim w=5.77u l=5.77u
XCIN15 vgn op cap_cmim w=5.77u l=5.77u
XCIN16 vgn op cap_cmim w=5.77u l=5.77u
XCIN17 vgn op cap_cmim w=5.77u l=5.77u
XCIN18 vgn op cap_cmim w=5.77u l=5.77u
XCIN19 vgn op cap_cmim w=5.77u l=5.77u
XCIN20 vgn op cap_cmim w=5.77u l=5.77u
LDCP on vgp 1e15
LDCN op vgn 1e15
XCWOP on 0 cparasitic c=5f
XCWON op 0 cparasitic c=5f

* series switches and the X load, 150 fF per side alone or a quarter of it joined
XSEPN on vdd1 xp 0 sg13_lv_nmos w=2u l=0.5u
XSEPP on 0 xp vdd1 sg13_lv_pmos w=2u l=0.18u
XSENN op vdd1 xn 0 sg13_lv_nmos w=2u l=0.5u
XSENP op 0 xn vdd1 sg13_lv_pmos w=2u l=0.18u
XCXP xp 0 cap_cmim w={wl} l={wl}
XCXN xn 0 cap_cmim w={wl} l={wl}

* injection at the OTA gates
VDP gp vgp dc 0 ac {dv}
VDN gn vgn dc 0 ac {-dv}
IDP 0 gp dc 0 ac {di}
IDN 0 gn dc 0 ac {-di}

* injection at the common-mode sense gates
VCP sp op dc 0 ac {cv}
VCN sn on dc 0 ac {cv}
ICP 0 sp dc 0 ac {ci}
ICN 0 sn dc 0 ac {ci}

XDUT gp gn op on sp sn vcm vcm vcm ib 0 vdd1 0 ota1

.control
set num_threads=1

* alone
alterparam wl=10u
alterparam dv=1
alterparam di=0
alterparam cv=0
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=1
alterparam cv=0
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=0
alterparam cv=1
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=0
alterparam cv=0
alterparam ci=1
reset
ac dec 40 1k 1g
let tv = -(ac1.v(vgp)-ac1.v(vgn))/(ac1.v(gp)-ac1.v(gn))
let iy = ac2.i(vdp)-ac2.i(vdn)
let ti = iy/(2-iy)
let t = (tv*ti-1)/(tv+ti+2)
let cp = imag(2-iy)/(2*pi*frequency*real(ac2.v(gp)-ac2.v(gn)))
let gdb = db(t)
let ph = 180/pi*cph(t)
meas ac fc when gdb=0 fall=1
meas ac phc find ph at=fc
meas ac cpm find cp at=1meg
meas ac a1k find gdb at=1k
let pm_alone = 180+phc
let tau_alone = 1e9/(2*pi*fc)
let beta_alone = 1000/(1300+cpm*1e15)
let tvc = -(ac3.v(op)+ac3.v(on))/(ac3.v(sp)+ac3.v(sn))
let jy = ac4.i(vcp)+ac4.i(vcn)
let tic = jy/(2-jy)
let tc = (tvc*tic-1)/(tvc+tic+2)
let cdb = db(tc)
let cph_c = 180/pi*cph(tc)
meas ac fcc when cdb=0 fall=1
meas ac phcc find cph_c at=fcc
let cm_alone = 180+phcc
set pm_alone = $&pm_alone
set tau_alone = $&tau_alone
set beta_alone = $&beta_alone
set cm_alone = $&cm_alone
echo "alone: pm $&pm_alone fc $&fc tau $&tau_alone cp $&cpm a1k $&a1k cm_pm $&cm_alone fcc $&fcc"

* joined
alterparam wl=5u
alterparam dv=1
alterparam di=0
alterparam cv=0
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=1
alterparam cv=0
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=0
alterparam cv=1
alterparam ci=0
reset
ac dec 40 1k 1g
alterparam dv=0
alterparam di=0
alterparam cv=0
alterparam ci=1
reset
ac dec 40 1k 1g
let tv = -(ac5.v(vgp)-ac5.v(vgn))/(ac5.v(gp)-ac5.v(gn))
let iy = ac6.i(vdp)-ac6.i(vdn)
let ti = iy/(2-iy)
let t = (tv*ti-1)/(tv+ti+2)
let cp = imag(2-iy)/(2*pi*frequency*real(ac6.v(gp)-ac6.v(gn)))
let gdb = db(t)
let ph = 180/pi*cph(t)
meas ac fc when gdb=0 fall=1
meas ac phc find ph at=fc
meas ac cpm find cp at=1meg
meas ac a1k find gdb at=1k
let pm_joined = 180+phc
let tau_joined = 1e9/(2*pi*fc)
let beta_joined = 1000/(1300+cpm*1e15)
let tvc = -(ac7.v(op)+ac7.v(on))/(ac7.v(sp)+ac7.v(sn))
let jy = ac8.i(vcp)+ac8.i(vcn)
let tic = jy/(2-jy)
let tc = (tvc*tic-1)/(tvc+tic+2)
let cdb = db(tc)
let cph_c = 180/pi*cph(tc)
meas ac fcc when cdb=0 fall=1
meas ac phcc find cph_c at=fcc
let cm_joined = 180+phcc
set pm_joined = $&pm_joined
set tau_joined = $&tau_joined
set beta_joined = $&beta_joined
set cm_joined = $&cm_joined
echo "joined: pm $&pm_joined fc $&fc tau $&tau_joined cp $&cpm a1k $&a1k cm_pm $&cm_joined fcc $&fcc"

let pm_deg = min($pm_alone, $pm_joined)
let cm_pm_deg = min($cm_alone, $cm_joined)
let tau_ns = max($tau_alone, $tau_joined)
let beta = min($beta_alone, $beta_joined)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "beta = $&beta"
echo "tau_ns = $&tau_ns"
.endc
.end
