* refdac: one slice's single-bit reference DAC with its Cd pair
.subckt refdac CSP CSN CTP CTN VREFP VREFN VCM P1D P1DB P2D BIT VDD VSS

* decode
XMINVN BITB BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMINVP BITB BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMABN1 AB P2D ABX VSS sg13_lv_nmos w=0.3u l=0.13u
XMABN2 ABX BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMABP1 AB P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMABP2 AB BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBBN1 BB P2D BBX VSS sg13_lv_nmos w=0.3u l=0.13u
XMBBN2 BBX BITB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBBP1 BB P2D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBBP2 BB BITB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAN A AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAP A AB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBN B BB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBP B BB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Cd, one unit per side, top plates switched with those of Cs
XCDP CTP CDP cap_cmim w=5.77u l=5.77u
XCDN CTN CDN cap_cmim w=5.77u l=5.77u

* Cd bottom plates to VCM in phi1d
XMDPN CDP P1D VCM VSS sg13_lv_nmos w=1u l=0.5u  $ Ron < 30 kohm at 0.6 V, slow_cold
XMDPP CDP P1DB VCM VDD sg13_lv_pmos w=1u l=0.18u
XMDNN CDN P1D VCM VSS sg13_lv_nmos w=1u l=0.5u
XMDNP CDN P1DB VCM VDD sg13_lv_pmos w=1u l=0.18u

* reference switches, positive side
XMRP1 CSP AB VREFP VDD sg13_lv_pmos w=1u l=0.13u  $ Ron 3 kohm at 1.0 V, slow_cold
XMRN1 CSP B VREFN VSS sg13_lv_nmos w=1u l=0.13u  $ Ron 1.7 kohm at 0.2 V, slow_cold
XMRP2 CDP AB VREFP VDD sg13_lv_pmos w=0.5u l=0.13u
XMRN2 CDP B VREFN VSS sg13_lv_nmos w=0.5u l=0.13u

* reference switches, negative side
XMRP3 CSN BB VREFP VDD sg13_lv_pmos w=1u l=0.13u
XMRN3 CSN A VREFN VSS sg13_lv_nmos w=1u l=0.13u
XMRP4 CDN BB VREFP VDD sg13_lv_pmos w=0.5u l=0.13u
XMRN4 CDN A VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
.ends refdac
