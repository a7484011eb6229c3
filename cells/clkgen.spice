* clkgen: non-overlapping phases, bottom-plate phases and comparator strobe

.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1
.ends clkgen_inv

.subckt clkgen_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA MID A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B MID VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends clkgen_nor2

.subckt clkgen_nand2 A B Y VDD VSS
XMNA Y A MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends clkgen_nand2

* Current-limited stage into a MIM capacitor, then two inverters, so Y is A inverted and
* delayed. Only the fall of Y (the delayed end of a phase) is used, so only the fall of B
* is limited, by a long device at the rail with a static gate. The input drives short
* switches only, so its edge does not couple through long gates and every node stays
* within the rails.
.subckt clkgen_delay A Y VDD VSS l=8.1u
XSP B A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  $ B rises in a few ns without kicking C above the rail
XSN B A SN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XLN SN VDD VSS VSS sg13_lv_nmos w=0.15u l={l} ng=1
XCB B VSS cap_cmim w=3.2u l=3.2u  $ 22 fF, sets the ramp with the limiter
* narrow and 0.5 um long, so the slow ramp on B draws little crowbar current
XR1 B C VDD VSS clkgen_inv wn=0.15u wp=0.3u l=0.5u
XR2 C Y VDD VSS clkgen_inv
.ends clkgen_delay

.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH VDD VSS

* Input buffer
XCKB CLK CKB VDD VSS clkgen_inv
XCK CKB CK VDD VSS clkgen_inv

* Phase 1 starts once P2D is low on its own line
XNOR1 CKB P2D PH1 VDD VSS clkgen_nor2
XPRE1 PH1 PH1N VDD VSS clkgen_inv
XDIN1 PH1 DIN1 VDD VSS clkgen_inv
XDEL1 DIN1 LATE1 VDD VSS clkgen_delay l=8.1u
* lag 5.5 ns tt, 9.3 ns slow_hot, gap 0.5 ns more
XNORD1 PH1 LATE1 PD1N VDD VSS clkgen_nor2
XPD1 PD1N PD1 VDD VSS clkgen_inv
XOUT1 PH1N P1 VDD VSS clkgen_inv wn=1.6u wp=3.2u
* 190 fF in 1.4 ns, slow_cold
XOUT1B PH1 P1B VDD VSS clkgen_inv wn=0.4u wp=0.8u
* 50 fF in 1.4 ns, slow_cold
XOUT1D PD1N P1D VDD VSS clkgen_inv wn=1.6u wp=3.2u
* 190 fF in 1.4 ns, slow_cold
XOUT1DB PD1 P1DB VDD VSS clkgen_inv wn=0.4u wp=0.8u
* 50 fF in 1.4 ns, slow_cold

* Phase 2 starts once P1D is low on its own line
XNOR2 CK P1D PH2 VDD VSS clkgen_nor2
XPRE2 PH2 PH2N VDD VSS clkgen_inv
XDIN2 PH2 DIN2 VDD VSS clkgen_inv
XDEL2 DIN2 LATE2 VDD VSS clkgen_delay l=8.1u
* lag 5.5 ns tt, 9.3 ns slow_hot, gap 0.5 ns more
XNORD2 PH2 LATE2 PD2N VDD VSS clkgen_nor2
XPD2 PD2N PD2 VDD VSS clkgen_inv
XOUT2 PH2N P2 VDD VSS clkgen_inv wn=1.6u wp=3.2u
* 190 fF in 1.4 ns, slow_cold
XOUT2B PH2 P2B VDD VSS clkgen_inv wn=0.4u wp=0.8u
* 50 fF in 1.4 ns, slow_cold
XOUT2D PD2N P2D VDD VSS clkgen_inv wn=1.6u wp=3.2u
* 190 fF in 1.4 ns, slow_cold
XOUT2DB PD2 P2DB VDD VSS clkgen_inv wn=0.4u wp=0.8u
* 50 fF in 1.4 ns, slow_cold

* Strobe, high from the fall of P1 to the next rise of CLK
XNANDL CKB P1B LATCHN VDD VSS clkgen_nand2
XOUTL LATCHN LATCH VDD VSS clkgen_inv wn=0.5u wp=1.0u
* 20 fF in 0.5 ns, slow_cold

* Wiring to four slices, int2 and the adder
XCW1 P1 VSS cparasitic c=40f
XCW2 P1D VSS cparasitic c=40f
XCW3 P2 VSS cparasitic c=40f
XCW4 P2D VSS cparasitic c=40f

* Wiring to int2, the adder and the comparator
XCW5 P1B VSS cparasitic c=20f
XCW6 P1DB VSS cparasitic c=20f
XCW7 P2B VSS cparasitic c=20f
XCW8 P2DB VSS cparasitic c=20f
XCW9 LATCH VSS cparasitic c=10f

.ends clkgen
