* ota1: slice OTA, folded cascode with class-AB sinks
.subckt ota1 INP INN OUTP OUTN SNP SNN VCM HP HN IB ENB VDD VSS

* input pair
XM1 FN INP TAIL VSS sg13_lv_nmos w=40u l=2u ng=4  $ 80 um2, 4.3 uV of 1/f, gm/ID 27 at 70 C, 0.88 uA
XM2 FP INN TAIL VSS sg13_lv_nmos w=40u l=2u ng=4

* nulling pair
* It has its own tail, so it can never take more than an eighth of the folding current. The
* pair is long and narrow so that its gm is about gm/90 while it still steers enough current
* for 6 mV of offset. Its gates sit at VCM, so the tail runs in triode and sets the current
* as a resistor.
XMA1 FN HP TAILA VSS sg13_lv_nmos w=0.15u l=80u  $ gm_aux about gm/90, null tau 6 to 8 us
XMA2 FP HN TAILA VSS sg13_lv_nmos w=0.15u l=80u
XMTA TAILA BN VSS VSS sg13_lv_nmos w=1u l=2u  $ triode at 30 to 40 mV, wide enough for 6 mV of range

* tail
XMT TAIL BN VSS VSS sg13_lv_nmos w=6.8u l=2u ng=2  $ 1.75 uA, sized at the fast_hot DIBL

* folding sources
* Long, so their 1/f noise is small at the input. They are no larger because their gate
* charge moves when a slice wakes, and IB must settle from that kick within a cycle.
XM3 FN IB VDD VDD sg13_lv_pmos w=4.9u l=4.9u  $ 1.3 uA at VSD 0.18 V, 7.9 uV at the input
XM4 FP IB VDD VDD sg13_lv_pmos w=4.9u l=4.9u

* cascodes
* The PMOS cascodes share IB, so VSD of the sources is the difference of two VSG (0.17 V at
* slow_cold). The high output of the largest step leaves them least room at 1.08 V and 70 C,
* and a W/L of 5.3 gives the cascodes more of it. A lower W/L starves the sources, and the
* output common mode of a waking slice then sits so far below VCM that closing its null ties
* moves it by more than 2 mV (int1_wake, fast_hot).
XM5 OUTN IB FN VDD sg13_lv_pmos w=8u l=1.5u  $ VSG 0.30 V at 0.3 uA and 70 C, 12 um2 against 1/f
XM6 OUTP IB FP VDD sg13_lv_pmos w=8u l=1.5u
XM7 OUTN BC SN VSS sg13_lv_nmos w=4u l=1u  $ gm/ID 28 at 0.4 uA
XM8 OUTP BC SP VSS sg13_lv_nmos w=4u l=1u
XM9 SN CMN VSS VSS sg13_lv_nmos w=1.22u l=4.9u  $ 0.3 uA, 1.4 times XMDC, 3.4 uV at the input
XM10 SP CMN VSS VSS sg13_lv_nmos w=1.22u l=4.9u

* slew boost sinks
* They carry no current at rest, so their diodes add no noise. The CMFB drives both main
* sinks from one diode, so its noise stays common mode.
XMB1 SN NDN VSS VSS sg13_lv_nmos w=1.5u l=1u  $ six times XMDN, so three times the clamp current
XMB2 SP NDP VSS VSS sg13_lv_nmos w=1.5u l=1u
XMDN NDN NDN VSS VSS sg13_lv_nmos w=0.25u l=1u  $ 1 um long, so the diode node empties in tens of ns
XMDP NDP NDP VSS VSS sg13_lv_nmos w=0.25u l=1u
* The leakers take about 40 nA from each boost diode, which sets a small dead zone and
* keeps a diode from decaying slowly in subthreshold after slewing.
XMLN NDN BN VSS VSS sg13_lv_nmos w=0.3u l=4u
XMLP NDP BN VSS VSS sg13_lv_nmos w=0.3u l=4u

* folding-node clamps and slew sensors
* A clamp diode catches a folding node once the input pair draws more than the folding
* source gives, so the node falls only 0.2 V to 0.5 V and returns within about 30 ns when
* the error reverses. The sensors share the clamp's gate and mirror its current, so the
* boost follows the excess current of the pair and ends with it. With the sensors on the
* bare node, the node kept falling through the whole slew and the boost outlasted it, which
* overshot X by about 0.6 V and rang through phi2 (int1_step, fast_hot, schematic).
XMKN FN FN SB VDD sg13_lv_pmos w=0.5u l=0.5u  $ 3 nA at rest (fast_hot), 0.4 uA at VSG 0.5 V (slow_cold)
XMKP FP FP SB VDD sg13_lv_pmos w=0.5u l=0.5u
XMS1 NDN FN SB VDD sg13_lv_pmos w=0.25u l=0.5u  $ half the clamp current
XMS2 NDP FP SB VDD sg13_lv_pmos w=0.25u l=0.5u
* The push into the opposite folding node is twice the clamp current against three times in
* the boost sink, because the collapsed side has already lost its cascode current. The output
* common mode then moves by less than 60 mV while slewing.
XMS3 FP FN SB VDD sg13_lv_pmos w=1u l=0.5u
XMS4 FN FP SB VDD sg13_lv_pmos w=1u l=0.5u
XMSE SB ENB VDD VDD sg13_lv_pmos w=1u l=0.13u

* common-mode feedback
XMC1 CMA SNP CT1 VSS sg13_lv_nmos w=0.6u l=4u  $ 0.1 uA each, gain enough that closing the ties moves the output CM by about 1 mV
XMC2 VDD VCM CT1 VSS sg13_lv_nmos w=0.6u l=4u
XMC3 CMA SNN CT2 VSS sg13_lv_nmos w=0.6u l=4u
XMC4 VDD VCM CT2 VSS sg13_lv_nmos w=0.6u l=4u
XMCT1 CT1 BN VSS VSS sg13_lv_nmos w=1u l=2u  $ 0.2 uA
XMCT2 CT2 BN VSS VSS sg13_lv_nmos w=1u l=2u
XMCA CMA CMA VDD VDD sg13_lv_pmos w=1u l=2u
XMCB CMN CMA VDD VDD sg13_lv_pmos w=1u l=2u  $ 0.2 uA
XMDC CMN CMN VSS VSS sg13_lv_nmos w=0.86u l=4.9u

* bias
* IB always flows in XMP0, so a disabled slice never moves the bias block's sink.
XMP0 IB IB VDD VDD sg13_lv_pmos w=0.76u l=4.9u  $ VSG 0.55 V at 0.25 uA
XMPN BX IB VDD VDD sg13_lv_pmos w=0.76u l=4.9u  $ 0.25 uA
XMSX BX ENB BC VDD sg13_lv_pmos w=1u l=0.13u
XMNC BC BC BN VSS sg13_lv_nmos w=4u l=1u  $ cascode gate 0.17 V above BN
XMNT BN BN VSS VSS sg13_lv_nmos w=1.25u l=2u

* disable
XMPD BN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ota1
