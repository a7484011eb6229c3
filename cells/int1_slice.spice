* int1_slice: one slice of the first integrator

* logic cells on the slice supply
* Channels are 0.5 um, so internal edges are about as slow as the phases and cost the
* simulator no extra time steps. The phases leave at least 5 ns for their delay.
.subckt int1_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends int1_inv

.subckt int1_nand2 A B Y VDD VSS
XMN1 Y A X VSS sg13_lv_nmos w=0.3u l=0.5u
XMN2 X B VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends int1_nand2

.subckt int1_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMP1 X A VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMP2 Y B X VDD sg13_lv_pmos w=0.6u l=0.5u
.ends int1_nor2

* transmission gate, lengths from the slow_cold Ron tables
.subckt int1_tg A B G GB VDD VSS wn=2u wp=2u nlength=0.5u plength=0.18u
XMN A G B VSS sg13_lv_nmos w={wn} l={nlength}
XMP A GB B VDD sg13_lv_pmos w={wp} l={plength}
.ends int1_tg

.subckt int1_slice INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN IB VDD VSS

* enable flip-flop, captures EN at the fall of P1
XIP1 P1 P1B VDD VSS int1_inv
XTM EN MQ P1 P1B VDD VSS int1_tg wn=0.3u wp=0.3u
XIM MQ MQB VDD VSS int1_inv
XMKMN MQ MQB VSS VSS sg13_lv_nmos w=0.15u l=1u
XMKMP MQ MQB VDD VDD sg13_lv_pmos w=0.15u l=1u
XTS MQB SQ P1B P1 VDD VSS int1_tg wn=0.3u wp=0.3u
XIS SQ ENQ VDD VSS int1_inv
XMKSN SQ ENQ VSS VSS sg13_lv_nmos w=0.15u l=1u
XMKSP SQ ENQ VDD VDD sg13_lv_pmos w=0.15u l=1u

* late disable
* The weak pull-up delays DIS by about 20 ns at tt, so the series switch has opened before
* the OTA is cut and the slice is tied off.
XMDN DL ENQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP DL ENQ VDD VDD sg13_lv_pmos w=0.15u l=8u
XCDL DL VSS cap_cmim w=3u l=3u
XIOE DL OEN VDD VSS int1_inv
XIDS OEN DIS VDD VSS int1_inv

* switch controls
* A disabled slice holds its phi1 switches closed and its Cint shorted, so every plate keeps
* a DC path.
XG1 DIS P1D G1B VDD VSS int1_nor2
XJ1 G1B G1 VDD VSS int1_inv
XG2 DIS P1 G2B VDD VSS int1_nor2
XG3 P2 SER G3B VDD VSS int1_nand2
XJ3 G3B G3 VDD VSS int1_inv
XGRA RST NS RNB VDD VSS int1_nand2
XGR OEN RNB GR VDD VSS int1_nand2
XJR GR GRB VDD VSS int1_inv
* The series switches wait for NQ to fall, half a cycle after NULL_EN, so the hold switches have
* long opened when the outputs join X.
XGS SQ NULL_EN SEA VDD VSS int1_nor2
XGSN SEA NS SERB VDD VSS int1_nand2
XJS SERB SER VDD VSS int1_inv
XJN NULL_EN NULLB VDD VSS int1_inv

* null flip-flop, captures NULL_EN and ENQ together at the fall of P1
* NQ rises one P1 fall after both are high, so a slice that wakes in the reset cycles has had
* a cycle for its bias before it nulls. NQ falls at the first P1 fall after NULL_EN, which holds
* the ties for half a cycle after the hold switches open.
XGNE SQ NULLB NE VDD VSS int1_nor2
XTNM NE NM P1 P1B VDD VSS int1_tg wn=0.3u wp=0.3u
XINM NM NMB VDD VSS int1_inv
XMKNN NM NMB VSS VSS sg13_lv_nmos w=0.15u l=1u
XMKNP NM NMB VDD VDD sg13_lv_pmos w=0.15u l=1u
XTNS NMB NS P1B P1 VDD VSS int1_tg wn=0.3u wp=0.3u
XINS NS NQ VDD VSS int1_inv
XMKNSN NS NQ VSS VSS sg13_lv_nmos w=0.15u l=1u
XMKNSP NS NQ VDD VDD sg13_lv_pmos w=0.15u l=1u
* The hold switches close only once the reset switches have opened, and open as NULL_EN falls.
* The OTA output then never drives the hold capacitors in unity gain, so they keep the null
* from one window to the next and through a disabled spell.
XGH GR NULLB NH VDD VSS int1_nor2
XJH NH NHB VDD VSS int1_inv

* OTA
XOTA VGP VGN OP ON OP ON VCM HP HN IB DIS VDD VSS ota1

* sampling, positive side
XCSP CTP CBP cap_cmim w=12.97u l=12.97u  $ 254 fF, five 50 fF units
XS1P INP CBP G1 G1B VDD VSS int1_tg
XS2P CTP G2B VCM VDD sg13_lv_pmos w=2u l=0.18u  $ Ron 19 kohm at 0.6 V, slow_cold
XS3P CTP VGP G3 G3B VDD VSS int1_tg

* sampling, negative side
XCSN CTN CBN cap_cmim w=12.97u l=12.97u
XS1N INN CBN G1 G1B VDD VSS int1_tg
XS2N CTN G2B VCM VDD sg13_lv_pmos w=2u l=0.18u
XS3N CTN VGN G3 G3B VDD VSS int1_tg

* DAC
XDAC CBP CBN CTP CTN VREFP VREFN VCM G1B P2D BIT ENQ VDD VSS refdac

* integrating capacitors
XCIP VGP CIP cap_cmim w=25.99u l=25.99u  $ 1.02 pF, twenty units
XCIN VGN CIN cap_cmim w=25.99u l=25.99u
* Cint leaves the outputs while the slice nulls. Reset clears its charge, and the hold
* capacitors would lose about 40 % of the held null to it at every window.
XCSWP CIP ON NS NQ VDD VSS int1_tg  $ Ron 8.5 kohm at slow_cold, zero near 19 MHz
XCSWN CIN OP NS NQ VDD VSS int1_tg
* Full gates, because a slice that wakes from either rail must still close its loop.
XRSP VGP ON GR GRB VDD VSS int1_tg wn=1u wp=1u
XRSN VGN OP GR GRB VDD VSS int1_tg wn=1u wp=1u

* series switches to X
XSERP ON XP SER SERB VDD VSS int1_tg
XSERN OP XN SER SERB VDD VSS int1_tg

* offset nulling
* While NQ is high both virtual grounds sit on VCM and Cint is out, so the OTA integrates its
* own offset on the hold capacitors, which hang on its outputs crossed onto the nulling pair.
* The null is held between windows, so each window only corrects what has drifted since the
* last one (tau 7.6 us to 9.2 us over the corners, see sizing/nulling.py).
XNVP VGP VCM NQ NS VDD VSS int1_tg wn=2u wp=2u  $ Ron 8.5 kohm at slow_cold
XNVN VGN VCM NQ NS VDD VSS int1_tg wn=2u wp=2u
XCHP HP VSS cap_cmim w=32.5u l=32.5u  $ 1.60 pF, sets the null loop bandwidth with the pair's gm
XCHN HN VSS cap_cmim w=32.5u l=32.5u
XNUP ON HP NH NHB VDD VSS int1_tg wn=0.3u wp=0.3u nlength=1u plength=1u  $ hold pole near 0.7 MHz, thirty times the loop
XNUN OP HN NH NHB VDD VSS int1_tg wn=0.3u wp=0.3u nlength=1u plength=1u
.ends int1_slice
