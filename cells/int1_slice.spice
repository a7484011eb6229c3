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
.subckt int1_tg A B G GB VDD VSS wn=2u wp=2u
XMN A G B VSS sg13_lv_nmos w={wn} l=0.5u
XMP A GB B VDD sg13_lv_pmos w={wp} l=0.18u
.ends int1_tg

.subckt int1_slice INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN IB VDD VSS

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
XG3 P2 ENQ G3B VDD VSS int1_nand2
XJ3 G3B G3 VDD VSS int1_inv
XGR DIS RST GRB VDD VSS int1_nor2
XJR GRB GR VDD VSS int1_inv
XGS SQ NULL SER VDD VSS int1_nor2
XJS SER SERB VDD VSS int1_inv
XJN NULL NULLB VDD VSS int1_inv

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
XCIP VGP ON cap_cmim w=25.99u l=25.99u  $ 1.02 pF, twenty units
XCIN VGN OP cap_cmim w=25.99u l=25.99u
* Full gates, because a slice that wakes from either rail must still close its loop.
XRSP VGP ON GR GRB VDD VSS int1_tg wn=1u wp=1u
XRSN VGN OP GR GRB VDD VSS int1_tg wn=1u wp=1u

* series switches to X
XSERP ON XP SER SERB VDD VSS int1_tg
XSERN OP XN SER SERB VDD VSS int1_tg

* hold capacitors for the nulling pair
* Nulling is idle in this version, so the hold capacitors are only refreshed to VCM while NULL is high.
XCHP HP VSS cap_cmim w=11.6u l=11.6u  $ 204 fF
XCHN HN VSS cap_cmim w=11.6u l=11.6u
XNUP HP NULLB VCM VDD sg13_lv_pmos w=0.3u l=0.18u
XNUN HN NULLB VCM VDD sg13_lv_pmos w=0.3u l=0.18u

.ends int1_slice
