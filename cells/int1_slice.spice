* int1_slice: one slice of the first integrator

* logic cells on the slice supply
.subckt int1_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends int1_inv

.subckt int1_nand2 A B Y VDD VSS
XMN1 Y A X VSS sg13_lv_nmos w=0.3u l=0.13u
XMN2 X B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends int1_nand2

.subckt int1_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP1 X A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2 Y B X VDD sg13_lv_pmos w=0.6u l=0.13u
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
XIQ ENQ ENQB VDD VSS int1_inv

* gated phases
XGP1 P1 ENQ P1GB VDD VSS int1_nand2
XJP1 P1GB P1G VDD VSS int1_inv
XGP1D P1D ENQ P1DGB VDD VSS int1_nand2
XJP1D P1DGB P1DG VDD VSS int1_inv
XGP2 P2 ENQ P2GB VDD VSS int1_nand2
XJP2 P2GB P2G VDD VSS int1_inv
XGP2D P2D ENQ P2DGB VDD VSS int1_nand2
XJP2D P2DGB P2DG VDD VSS int1_inv

* reset, nulling and series switch controls
XIRST RST RSTB VDD VSS int1_inv
XINUL NULL NULLB VDD VSS int1_inv
XGSER ENQB NULL SER VDD VSS int1_nor2
XISER SER SERB VDD VSS int1_inv

* OTA bias cut
* The weak pull-up delays the cut by about 20 ns at tt so that the series switch has opened first.
XMDN DL ENQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMDP DL ENQ VDD VDD sg13_lv_pmos w=0.15u l=8u
XCDL DL VSS cap_cmim w=3u l=3u
XIOE DL OEN VDD VSS int1_inv
XIOEB OEN OENB VDD VSS int1_inv

* OTA
XOTA VGP VGN OP ON OP ON VCM HP HN IB OEN OENB VDD VSS ota1

* sampling, positive side
XCSP1 CTP CBP cap_cmim w=5.77u l=5.77u
XCSP2 CTP CBP cap_cmim w=5.77u l=5.77u
XCSP3 CTP CBP cap_cmim w=5.77u l=5.77u
XCSP4 CTP CBP cap_cmim w=5.77u l=5.77u
XCSP5 CTP CBP cap_cmim w=5.77u l=5.77u
XS1P INP CBP P1DG P1DGB VDD VSS int1_tg
XS2P CTP VCM P1G P1GB VDD VSS int1_tg
XS3P CTP VGP P2G P2GB VDD VSS int1_tg

* sampling, negative side
XCSN1 CTN CBN cap_cmim w=5.77u l=5.77u
XCSN2 CTN CBN cap_cmim w=5.77u l=5.77u
XCSN3 CTN CBN cap_cmim w=5.77u l=5.77u
XCSN4 CTN CBN cap_cmim w=5.77u l=5.77u
XCSN5 CTN CBN cap_cmim w=5.77u l=5.77u
XS1N INN CBN P1DG P1DGB VDD VSS int1_tg
XS2N CTN VCM P1G P1GB VDD VSS int1_tg
XS3N CTN VGN P2G P2GB VDD VSS int1_tg

* DAC
XDAC CBP CBN CTP CTN VREFP VREFN VCM P1DG P1DGB P2DG BIT VDD VSS refdac

* integrating capacitors, 20 units per side
XCIP1 VGP ON cap_cmim w=5.77u l=5.77u
XCIP2 VGP ON cap_cmim w=5.77u l=5.77u
XCIP3 VGP ON cap_cmim w=5.77u l=5.77u
XCIP4 VGP ON cap_cmim w=5.77u l=5.77u
XCIP5 VGP ON cap_cmim w=5.77u l=5.77u
XCIP6 VGP ON cap_cmim w=5.77u l=5.77u
XCIP7 VGP ON cap_cmim w=5.77u l=5.77u
XCIP8 VGP ON cap_cmim w=5.77u l=5.77u
XCIP9 VGP ON cap_cmim w=5.77u l=5.77u
XCIP10 VGP ON cap_cmim w=5.77u l=5.77u
XCIP11 VGP ON cap_cmim w=5.77u l=5.77u
XCIP12 VGP ON cap_cmim w=5.77u l=5.77u
XCIP13 VGP ON cap_cmim w=5.77u l=5.77u
XCIP14 VGP ON cap_cmim w=5.77u l=5.77u
XCIP15 VGP ON cap_cmim w=5.77u l=5.77u
XCIP16 VGP ON cap_cmim w=5.77u l=5.77u
XCIP17 VGP ON cap_cmim w=5.77u l=5.77u
XCIP18 VGP ON cap_cmim w=5.77u l=5.77u
XCIP19 VGP ON cap_cmim w=5.77u l=5.77u
XCIP20 VGP ON cap_cmim w=5.77u l=5.77u
XCIN1 VGN OP cap_cmim w=5.77u l=5.77u
XCIN2 VGN OP cap_cmim w=5.77u l=5.77u
XCIN3 VGN OP cap_cmim w=5.77u l=5.77u
XCIN4 VGN OP cap_cmim w=5.77u l=5.77u
XCIN5 VGN OP cap_cmim w=5.77u l=5.77u
XCIN6 VGN OP cap_cmim w=5.77u l=5.77u
XCIN7 VGN OP cap_cmim w=5.77u l=5.77u
XCIN8 VGN OP cap_cmim w=5.77u l=5.77u
XCIN9 VGN OP cap_cmim w=5.77u l=5.77u
XCIN10 VGN OP cap_cmim w=5.77u l=5.77u
XCIN11 VGN OP cap_cmim w=5.77u l=5.77u
XCIN12 VGN OP cap_cmim w=5.77u l=5.77u
XCIN13 VGN OP cap_cmim w=5.77u l=5.77u
XCIN14 VGN OP cap_cmim w=5.77u l=5.77u
XCIN15 VGN OP cap_cmim w=5.77u l=5.77u
XCIN16 VGN OP cap_cmim w=5.77u l=5.77u
XCIN17 VGN OP cap_cmim w=5.77u l=5.77u
XCIN18 VGN OP cap_cmim w=5.77u l=5.77u
XCIN19 VGN OP cap_cmim w=5.77u l=5.77u
XCIN20 VGN OP cap_cmim w=5.77u l=5.77u
XRSTP VGP ON RST RSTB VDD VSS int1_tg wn=1u wp=1u
XRSTN VGN OP RST RSTB VDD VSS int1_tg wn=1u wp=1u

* series switches to X
XSERP ON XP SER SERB VDD VSS int1_tg
XSERN OP XN SER SERB VDD VSS int1_tg

* hold capacitors for the nulling pair
* Nulling is idle in this version, so the hold capacitors are only refreshed to VCM while NULL is high.
XCHP1 HP VSS cap_cmim w=5.77u l=5.77u
XCHP2 HP VSS cap_cmim w=5.77u l=5.77u
XCHP3 HP VSS cap_cmim w=5.77u l=5.77u
XCHP4 HP VSS cap_cmim w=5.77u l=5.77u
XCHN1 HN VSS cap_cmim w=5.77u l=5.77u
XCHN2 HN VSS cap_cmim w=5.77u l=5.77u
XCHN3 HN VSS cap_cmim w=5.77u l=5.77u
XCHN4 HN VSS cap_cmim w=5.77u l=5.77u
XNULP HP VCM NULL NULLB VDD VSS int1_tg wn=0.3u wp=0.3u
XNULN HN VCM NULL NULLB VDD VSS int1_tg wn=0.3u wp=0.3u

* wire loads
XCWVGP VGP VSS cparasitic c=5f  $ 5 fF
XCWVGN VGN VSS cparasitic c=5f  $ 5 fF
XCWON ON VSS cparasitic c=5f  $ 5 fF
XCWOP OP VSS cparasitic c=5f  $ 5 fF
XCWP1G P1G VSS cparasitic c=2f  $ 2 fF
XCWP1DG P1DG VSS cparasitic c=2f  $ 2 fF
XCWP2G P2G VSS cparasitic c=2f  $ 2 fF
XCWP2DG P2DG VSS cparasitic c=2f  $ 2 fF
XCWSER SER VSS cparasitic c=2f  $ 2 fF
XCWOEN OEN VSS cparasitic c=2f  $ 2 fF
.ends int1_slice
