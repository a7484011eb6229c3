* refdac: one slice's single-bit reference DAC with its Cd pair
.subckt refdac CSP CSN CTP CTN VREFP VREFN VCM G1B P2D BIT ENQ VDD VSS

* decode
XMBN BITB BIT VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMBP BITB BIT VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMAN1 AB P2D AX1 VSS sg13_lv_nmos w=0.45u l=0.5u
XMAN2 AX1 BIT AX2 VSS sg13_lv_nmos w=0.45u l=0.5u
XMAN3 AX2 ENQ VSS VSS sg13_lv_nmos w=0.45u l=0.5u
XMAP1 AB P2D VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMAP2 AB BIT VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMAP3 AB ENQ VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMBN1 BB P2D BX1 VSS sg13_lv_nmos w=0.45u l=0.5u
XMBN2 BX1 BITB BX2 VSS sg13_lv_nmos w=0.45u l=0.5u
XMBN3 BX2 ENQ VSS VSS sg13_lv_nmos w=0.45u l=0.5u
XMBP1 BB P2D VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMBP2 BB BITB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMBP3 BB ENQ VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMIAN A AB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMIAP A AB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMIBN B BB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMIBP B BB VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* Cd, top plates switched with those of Cs
XCDP CTP CDP cap_cmim w=5.77u l=5.77u  $ 50 fF
XCDN CTN CDN cap_cmim w=5.77u l=5.77u

* Cd bottom plates to VCM in phi1d
XMDP CDP G1B VCM VDD sg13_lv_pmos w=1u l=0.18u  $ Ron 38 kohm at 0.6 V, slow_cold
XMDN CDN G1B VCM VDD sg13_lv_pmos w=1u l=0.18u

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
