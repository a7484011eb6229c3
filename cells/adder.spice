* adder: passive feedforward sum of u, x1 and x2 with weights 1 : 8 : 20
.subckt adder UP UN XP XN YP YN CP CN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* 5 fF units, 1.77 um square, close to the 1.14 um cap_cmim minimum
XCUP CP BUP cap_cmim w=1.77u l=1.77u
XC1P1 CP B1P cap_cmim w=1.77u l=1.77u
XC1P2 CP B1P cap_cmim w=1.77u l=1.77u
XC1P3 CP B1P cap_cmim w=1.77u l=1.77u
XC1P4 CP B1P cap_cmim w=1.77u l=1.77u
XC1P5 CP B1P cap_cmim w=1.77u l=1.77u
XC1P6 CP B1P cap_cmim w=1.77u l=1.77u
XC1P7 CP B1P cap_cmim w=1.77u l=1.77u
XC1P8 CP B1P cap_cmim w=1.77u l=1.77u
XC2P1 CP B2P cap_cmim w=1.77u l=1.77u
XC2P2 CP B2P cap_cmim w=1.77u l=1.77u
XC2P3 CP B2P cap_cmim w=1.77u l=1.77u
XC2P4 CP B2P cap_cmim w=1.77u l=1.77u
XC2P5 CP B2P cap_cmim w=1.77u l=1.77u
XC2P6 CP B2P cap_cmim w=1.77u l=1.77u
XC2P7 CP B2P cap_cmim w=1.77u l=1.77u
XC2P8 CP B2P cap_cmim w=1.77u l=1.77u
XC2P9 CP B2P cap_cmim w=1.77u l=1.77u
XC2P10 CP B2P cap_cmim w=1.77u l=1.77u
XC2P11 CP B2P cap_cmim w=1.77u l=1.77u
XC2P12 CP B2P cap_cmim w=1.77u l=1.77u
XC2P13 CP B2P cap_cmim w=1.77u l=1.77u
XC2P14 CP B2P cap_cmim w=1.77u l=1.77u
XC2P15 CP B2P cap_cmim w=1.77u l=1.77u
XC2P16 CP B2P cap_cmim w=1.77u l=1.77u
XC2P17 CP B2P cap_cmim w=1.77u l=1.77u
XC2P18 CP B2P cap_cmim w=1.77u l=1.77u
XC2P19 CP B2P cap_cmim w=1.77u l=1.77u
XC2P20 CP B2P cap_cmim w=1.77u l=1.77u

XCUN CN BUN cap_cmim w=1.77u l=1.77u
XC1N1 CN B1N cap_cmim w=1.77u l=1.77u
XC1N2 CN B1N cap_cmim w=1.77u l=1.77u
XC1N3 CN B1N cap_cmim w=1.77u l=1.77u
XC1N4 CN B1N cap_cmim w=1.77u l=1.77u
XC1N5 CN B1N cap_cmim w=1.77u l=1.77u
XC1N6 CN B1N cap_cmim w=1.77u l=1.77u
XC1N7 CN B1N cap_cmim w=1.77u l=1.77u
XC1N8 CN B1N cap_cmim w=1.77u l=1.77u
XC2N1 CN B2N cap_cmim w=1.77u l=1.77u
XC2N2 CN B2N cap_cmim w=1.77u l=1.77u
XC2N3 CN B2N cap_cmim w=1.77u l=1.77u
XC2N4 CN B2N cap_cmim w=1.77u l=1.77u
XC2N5 CN B2N cap_cmim w=1.77u l=1.77u
XC2N6 CN B2N cap_cmim w=1.77u l=1.77u
XC2N7 CN B2N cap_cmim w=1.77u l=1.77u
XC2N8 CN B2N cap_cmim w=1.77u l=1.77u
XC2N9 CN B2N cap_cmim w=1.77u l=1.77u
XC2N10 CN B2N cap_cmim w=1.77u l=1.77u
XC2N11 CN B2N cap_cmim w=1.77u l=1.77u
XC2N12 CN B2N cap_cmim w=1.77u l=1.77u
XC2N13 CN B2N cap_cmim w=1.77u l=1.77u
XC2N14 CN B2N cap_cmim w=1.77u l=1.77u
XC2N15 CN B2N cap_cmim w=1.77u l=1.77u
XC2N16 CN B2N cap_cmim w=1.77u l=1.77u
XC2N17 CN B2N cap_cmim w=1.77u l=1.77u
XC2N18 CN B2N cap_cmim w=1.77u l=1.77u
XC2N19 CN B2N cap_cmim w=1.77u l=1.77u
XC2N20 CN B2N cap_cmim w=1.77u l=1.77u

* bottom plates on u, x1 and x2 in phi1d
* widths give tau < 5 ns with each capacitor at slow_cold (Ron 159k, 119k and 48 kohm)
XSUPN BUP P1D UP VSS sg13_lv_nmos w=0.15u l=0.26u
XSUPP BUP P1DB UP VDD sg13_lv_pmos w=0.15u l=0.26u
XSUNN BUN P1D UN VSS sg13_lv_nmos w=0.15u l=0.26u
XSUNP BUN P1DB UN VDD sg13_lv_pmos w=0.15u l=0.26u
XS1PN B1P P1D XP VSS sg13_lv_nmos w=0.2u l=0.26u
XS1PP B1P P1DB XP VDD sg13_lv_pmos w=0.2u l=0.26u
XS1NN B1N P1D XN VSS sg13_lv_nmos w=0.2u l=0.26u
XS1NP B1N P1DB XN VDD sg13_lv_pmos w=0.2u l=0.26u
XS2PN B2P P1D YP VSS sg13_lv_nmos w=0.5u l=0.26u
XS2PP B2P P1DB YP VDD sg13_lv_pmos w=0.5u l=0.26u
XS2NN B2N P1D YN VSS sg13_lv_nmos w=0.5u l=0.26u
XS2NP B2N P1DB YN VDD sg13_lv_pmos w=0.5u l=0.26u

* bottom plates to VCM in phi2d
XRUPN BUP P2D VCM VSS sg13_lv_nmos w=0.15u l=0.26u
XRUPP BUP P2DB VCM VDD sg13_lv_pmos w=0.15u l=0.26u
XRUNN BUN P2D VCM VSS sg13_lv_nmos w=0.15u l=0.26u
XRUNP BUN P2DB VCM VDD sg13_lv_pmos w=0.15u l=0.26u
XR1PN B1P P2D VCM VSS sg13_lv_nmos w=0.2u l=0.26u
XR1PP B1P P2DB VCM VDD sg13_lv_pmos w=0.2u l=0.26u
XR1NN B1N P2D VCM VSS sg13_lv_nmos w=0.2u l=0.26u
XR1NP B1N P2DB VCM VDD sg13_lv_pmos w=0.2u l=0.26u
XR2PN B2P P2D VCM VSS sg13_lv_nmos w=0.5u l=0.26u
XR2PP B2P P2DB VCM VDD sg13_lv_pmos w=0.5u l=0.26u
XR2NN B2N P2D VCM VSS sg13_lv_nmos w=0.5u l=0.26u
XR2NP B2N P2DB VCM VDD sg13_lv_pmos w=0.5u l=0.26u

* top plates to VCM in phi2, Ron < 34 kohm
XTPN CP P2 VCM VSS sg13_lv_nmos w=0.7u l=0.26u
XTPP CP P2B VCM VDD sg13_lv_pmos w=0.7u l=0.26u
XTNN CN P2 VCM VSS sg13_lv_nmos w=0.7u l=0.26u
XTNP CN P2B VCM VDD sg13_lv_pmos w=0.7u l=0.26u

* wiring to the comparator
XCW1 CP VSS cparasitic c=5f
XCW2 CN VSS cparasitic c=5f
.ends adder
