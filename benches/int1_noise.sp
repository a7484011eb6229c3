int1_noise: input-referred noise of one slow conversion with all slices on
* This is an estimate. ngspice has no periodic noise analysis, so the slice OTA noise comes
* from .noise of one slice in its integration network (1 Hz to 1 kHz, referred to the OTA
* gates), the four slices are averaged, and the result is referred to the input with the
* noise gain (Cs+Cd)/Cs = 1.2. Sampled kT/C is added as (14/3)kT(Cs+Cd)/Cs^2 per cycle with
* Cs = 1 pF per side in all, times the CoI2 penalty 4/(3M) at M = 512. The slice contains no
* rppd resistor, so no resistor noise is missing from the figure.
*
* The offset nulling adds its own term, also an estimate. The noise on the hold capacitors at
* the moment NULL_EN falls stays as a fixed offset for the whole conversion, so CoI2 does not
* average it. A second slice OTA sits in its nulling network (virtual grounds tied to VCM, Cint
* off, outputs crossed onto the hold capacitors). The deck writes the loop's gain to the hold
* capacitors and its noise there, and dolmen.null_noise, run after the deck, turns them into
* the held noise referred to the gates. The null runs only in a 1.5-cycle window once per
* conversion and is held in between, so the noise of the loop is weighted by the windows of
* all past conversions (each a first-order pull with the tau of the gain table). That
* weighting has teeth at multiples of the conversion rate, and it counts from 1 kHz up, between
* the tooth at DC and the first one at 2 kHz. Near DC the held value follows the same 1/f noise
* that the in-band term already counts. The in-band term is left as it is, although nulling
* takes out part of its 1/f noise, so the sum errs high. The four slices are averaged and the
* noise gain applied as for the in-band term. null_loop_slice_uv is the held noise of a loop
* that never stops, for comparison only.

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

* integrating capacitors
XCIP1 vgp cip cap_cmim w=5.77u l=5.77u
XCIP2 vgp cip cap_cmim w=5.77u l=5.77u
XCIP3 vgp cip cap_cmim w=5.77u l=5.77u
XCIP4 vgp cip cap_cmim w=5.77u l=5.77u
XCIP5 vgp cip cap_cmim w=5.77u l=5.77u
XCIP6 vgp cip cap_cmim w=5.77u l=5.77u
XCIP7 vgp cip cap_cmim w=5.77u l=5.77u
XCIP8 vgp cip cap_cmim w=5.77u l=5.77u
XCIP9 vgp cip cap_cmim w=5.77u l=5.77u
XCIP10 vgp cip cap_cmim w=5.77u l=5.77u
XCIP11 vgp cip cap_cmim w=5.77u l=5.77u
XCIP12 vgp cip cap_cmim w=5.77u l=5.77u
XCIP13 vgp cip cap_cmim w=5.77u l=5.77u
XCIP14 vgp cip cap_cmim w=5.77u l=5.77u
XCIP15 vgp cip cap_cmim w=5.77u l=5.77u
XCIP16 vgp cip cap_cmim w=5.77u l=5.77u
XCIP17 vgp cip cap_cmim w=5.77u l=5.77u
XCIP18 vgp cip cap_cmim w=5.77u l=5.77u
XCIP19 vgp cip cap_cmim w=5.77u l=5.77u
XCIP20 vgp cip cap_cmim w=5.77u l=5.77u
XCIN1 vgn cin cap_cmim w=5.77u l=5.77u
XCIN2 vgn cin cap_cmim w=5.77u l=5.77u
XCIN3 vgn cin cap_cmim w=5.77u l=5.77u
XCIN4 vgn cin cap_cmim w=5.77u l=5.77u
XCIN5 vgn cin cap_cmim w=5.77u l=5.77u
XCIN6 vgn cin cap_cmim w=5.77u l=5.77u
XCIN7 vgn cin cap_cmim w=5.77u l=5.77u
XCIN8 vgn cin cap_cmim w=5.77u l=5.77u
XCIN9 vgn cin cap_cmim w=5.77u l=5.77u
XCIN10 vgn cin cap_cmim w=5.77u l=5.77u
XCIN11 vgn cin cap_cmim w=5.77u l=5.77u
XCIN12 vgn cin cap_cmim w=5.77u l=5.77u
XCIN13 vgn cin cap_cmim w=5.77u l=5.77u
XCIN14 vgn cin cap_cmim w=5.77u l=5.77u
XCIN15 vgn cin cap_cmim w=5.77u l=5.77u
XCIN16 vgn cin cap_cmim w=5.77u l=5.77u
XCIN17 vgn cin cap_cmim w=5.77u l=5.77u
XCIN18 vgn cin cap_cmim w=5.77u l=5.77u
XCIN19 vgn cin cap_cmim w=5.77u l=5.77u
XCIN20 vgn cin cap_cmim w=5.77u l=5.77u
XCSPN cip vdd1 on 0 sg13_lv_nmos w=2u l=0.5u
XCSPP cip 0 on vdd1 sg13_lv_pmos w=2u l=0.18u
XCSNN cin vdd1 op 0 sg13_lv_nmos w=2u l=0.5u
XCSNP cin 0 op vdd1 sg13_lv_pmos w=2u l=0.18u
* The virtual grounds are closed through the reset switches. In operation they are refreshed
* every cycle, and left floating in .noise they would integrate gate-leakage current noise
* down to 1 Hz, which the sampled circuit never does.
XRSPN on vdd1 vgp 0 sg13_lv_nmos w=1u l=0.5u
XRSPP on 0 vgp vdd1 sg13_lv_pmos w=1u l=0.18u
XRSNN op vdd1 vgn 0 sg13_lv_nmos w=1u l=0.5u
XRSNP op 0 vgn vdd1 sg13_lv_pmos w=1u l=0.18u
XCWOP on 0 cparasitic c=5f
XCWON op 0 cparasitic c=5f

* series switches and the X load, 150 fF per side alone or a quarter of it joined
XSEPN on vdd1 xp 0 sg13_lv_nmos w=2u l=0.5u
XSEPP on 0 xp vdd1 sg13_lv_pmos w=2u l=0.18u
XSENN op vdd1 xn 0 sg13_lv_nmos w=2u l=0.5u
XSENP op 0 xn vdd1 sg13_lv_pmos w=2u l=0.18u
XCXP xp 0 cap_cmim w=10u l=10u
XCXN xn 0 cap_cmim w=10u l=10u

* noise input in series with the OTA gates
VDP gp vgp dc 0 ac 0.5
VDN gn vgn dc 0 ac -0.5
EIN vin 0 gp gn 1
XDUT gp gn op on op on vcm vcm vcm ib 0 vdd1 0 ota1

* one slice in its nulling network
IBN ibn 0 {ibias/4}
VDQ gq vgq dc 0 ac 0.5
VDR gr vgr dc 0 ac -0.5
XNUL gq gr nop non nop non vcm hp hn ibn 0 vdd1 0 ota1
XTPN vgq vdd1 vcm 0 sg13_lv_nmos w=2u l=0.5u
XTPP vgq 0 vcm vdd1 sg13_lv_pmos w=2u l=0.18u
XTNN vgr vdd1 vcm 0 sg13_lv_nmos w=2u l=0.5u
XTNP vgr 0 vcm vdd1 sg13_lv_pmos w=2u l=0.18u
XCWVQ vgq 0 cparasitic c=5f
XCWVR vgr 0 cparasitic c=5f
XCWNP non 0 cparasitic c=5f
XCWNN nop 0 cparasitic c=5f
XHPN non vdd1 hp 0 sg13_lv_nmos w=0.3u l=1u
XHPP non 0 hp vdd1 sg13_lv_pmos w=0.3u l=1u
XHNN nop vdd1 hn 0 sg13_lv_nmos w=0.3u l=1u
XHNP nop 0 hn vdd1 sg13_lv_pmos w=0.3u l=1u
XCHP hp 0 cap_cmim w=32.5u l=32.5u
XCHN hn 0 cap_cmim w=32.5u l=32.5u

* temperature for kT/C
BTK tk 0 v=temper+273.15
RTK tk 0 1meg

.control
set num_threads=1
op
let tkel = v(tk)
set tkel = $&tkel
noise v(on,op) VDP dec 20 1 1k
setplot noise2
let v_ota = inoise_total
set v_ota = $&v_ota

* nulling
ac lin 1 1 1
let held_gain = mag(v(hp)-v(hn))
set held_gain = $&held_gain
ac dec 40 10 100meg
let null_gain = mag(v(hp)-v(hn))
set wr_singlescale
wrdata null_gain.txt null_gain
noise v(hp,hn) VDQ dec 50 100 1g
setplot noise3
wrdata null_noise.txt onoise_spectrum

let v_ktc = sqrt(14/3*1.380649e-23*$tkel*1.2e-12/1e-24*4/(3*512))
let ota_uv = $v_ota*1e6
let ktc_uv = v_ktc*1e6
echo "ota_slice_uv = $&ota_uv"
echo "ktc_uv = $&ktc_uv"
echo "held_gain = $held_gain"
.endc
.end
