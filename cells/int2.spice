* int2: second integrator, x2 += 0.2 x1 each cycle
.subckt int2 XP XN YP YN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB RST IB VDD VSS

XOTA VGP VGN YN YP YN YP VCM IB VDD VSS ota2

* sampling capacitors, one 80 fF unit per side
XCSP TOPP BOTP cap_cmim w=7.25u l=7.25u
XCSN TOPN BOTN cap_cmim w=7.25u l=7.25u

* integrating capacitors, five units per side so that Cs2/Cint2 is exactly 0.2
XCIP1 VGP YP cap_cmim w=7.25u l=7.25u
XCIP2 VGP YP cap_cmim w=7.25u l=7.25u
XCIP3 VGP YP cap_cmim w=7.25u l=7.25u
XCIP4 VGP YP cap_cmim w=7.25u l=7.25u
XCIP5 VGP YP cap_cmim w=7.25u l=7.25u
XCIN1 VGN YN cap_cmim w=7.25u l=7.25u
XCIN2 VGN YN cap_cmim w=7.25u l=7.25u
XCIN3 VGN YN cap_cmim w=7.25u l=7.25u
XCIN4 VGN YN cap_cmim w=7.25u l=7.25u
XCIN5 VGN YN cap_cmim w=7.25u l=7.25u

* bottom plates, x1 in phi1d and VCM in phi2d
* Ron < 60 kohm over 0.3 to 0.9 V at slow_cold, tau 9.5 ns with Cs2
XS1PN BOTP P1D XP VSS sg13_lv_nmos w=0.4u l=0.26u
XS1PP BOTP P1DB XP VDD sg13_lv_pmos w=0.4u l=0.26u
XS1NN BOTN P1D XN VSS sg13_lv_nmos w=0.4u l=0.26u
XS1NP BOTN P1DB XN VDD sg13_lv_pmos w=0.4u l=0.26u
XS2PN BOTP P2D VCM VSS sg13_lv_nmos w=0.4u l=0.26u
XS2PP BOTP P2DB VCM VDD sg13_lv_pmos w=0.4u l=0.26u
XS2NN BOTN P2D VCM VSS sg13_lv_nmos w=0.4u l=0.26u
XS2NP BOTN P2DB VCM VDD sg13_lv_pmos w=0.4u l=0.26u

* top plates, VCM in phi1 and the virtual ground in phi2
XS3PN TOPP P1 VCM VSS sg13_lv_nmos w=0.4u l=0.26u
XS3PP TOPP P1B VCM VDD sg13_lv_pmos w=0.4u l=0.26u
XS3NN TOPN P1 VCM VSS sg13_lv_nmos w=0.4u l=0.26u
XS3NP TOPN P1B VCM VDD sg13_lv_pmos w=0.4u l=0.26u
XS4PN TOPP P2 VGP VSS sg13_lv_nmos w=0.4u l=0.26u
XS4PP TOPP P2B VGP VDD sg13_lv_pmos w=0.4u l=0.26u
XS4NN TOPN P2 VGN VSS sg13_lv_nmos w=0.4u l=0.26u
XS4NP TOPN P2B VGN VDD sg13_lv_pmos w=0.4u l=0.26u

* reset across Cint2
XMR1 RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2 RSTB RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS5PN VGP RST YP VSS sg13_lv_nmos w=0.4u l=0.26u
XS5PP VGP RSTB YP VDD sg13_lv_pmos w=0.4u l=0.26u
XS5NN VGN RST YN VSS sg13_lv_nmos w=0.4u l=0.26u
XS5NP VGN RSTB YN VDD sg13_lv_pmos w=0.4u l=0.26u

* wiring
XCW1 VGP VSS cparasitic c=3f
XCW2 VGN VSS cparasitic c=3f
XCW3 RST VSS cparasitic c=3f
.ends int2
