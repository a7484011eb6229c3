* ota1: slice OTA, recycling folded cascode with adaptive tail
.subckt ota1 INP INN OUTP OUTN SNP SNN VCM HP HN IB EN ENB VDD VSS

* input pair, split for recycling
XM1A FN INP TAIL VSS sg13_lv_nmos w=12u l=1u ng=2  $ gm/ID 27 at 70 C, 0.32 uA
XM1B DP INP TAIL VSS sg13_lv_nmos w=12u l=1u ng=2
XM2A FP INN TAIL VSS sg13_lv_nmos w=12u l=1u ng=2
XM2B DN INN TAIL VSS sg13_lv_nmos w=12u l=1u ng=2

* nulling pair
XMA1 DP HP TAIL VSS sg13_lv_nmos w=2u l=1u  $ gm_aux about gm/8 through the mirror
XMA2 DN HN TAIL VSS sg13_lv_nmos w=2u l=1u

* tail
XMT TAIL BN VSS VSS sg13_lv_nmos w=8u l=2u ng=2  $ 1.4 uA, tail node 0.4 V at slow_cold

* recycling mirrors
XM3B DP DP VDD VDD sg13_lv_pmos w=4u l=0.5u  $ mirror pole above the loop crossover
XM3A FP DP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3  $ K = 3
XM4B DN DN VDD VDD sg13_lv_pmos w=4u l=0.5u
XM4A FN DN VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3

* fixed share of the folding current
* The recycling mirrors carry nothing while the inputs sit low, so these keep a start-up path.
XM3F FP BP VDD VDD sg13_lv_pmos w=0.5u l=8u  $ about 0.1 uA
XM4F FN BP VDD VDD sg13_lv_pmos w=0.5u l=8u

* cascodes
XM5 OUTN BP FN VDD sg13_lv_pmos w=4u l=0.5u  $ VSG 0.36 V at 0.65 uA
XM6 OUTP BP FP VDD sg13_lv_pmos w=4u l=0.5u
XM7 OUTN BC SN VSS sg13_lv_nmos w=6u l=1u  $ NMOS gds/ID near 1/V, so cascoded
XM8 OUTP BC SP VSS sg13_lv_nmos w=6u l=1u
XM9 SN NDN VSS VSS sg13_lv_nmos w=6u l=2u  $ 0.45 uA at tt
XM10 SP NDP VSS VSS sg13_lv_nmos w=6u l=2u

* class-AB sinks, each follows the input current of the opposite side
XM3C NDN DP VDD VDD sg13_lv_pmos w=1.5u l=0.5u  $ sinks follow 3/4 of the opposite input current
XM4C NDP DN VDD VDD sg13_lv_pmos w=1.5u l=0.5u
XMDN NDN NDN VSS VSS sg13_lv_nmos w=3.8u l=2u
XMDP NDP NDP VSS VSS sg13_lv_nmos w=3.8u l=2u

* adaptive tail
* A folding node that collapses in slewing turns its sensor on and lifts the tail bias.
XMS1 BN FN SB VDD sg13_lv_pmos w=1u l=1u  $ off at VSG 0.2 V in every corner
XMS2 BN FP SB VDD sg13_lv_pmos w=1u l=1u
XMSE SB ENB VDD VDD sg13_lv_pmos w=1u l=0.13u

* common-mode feedback
XMC1 CMA SNP CT1 VSS sg13_lv_nmos w=0.15u l=8u  $ gm/ID 14, linear over about 0.15 V
XMC2 VDD VCM CT1 VSS sg13_lv_nmos w=0.15u l=8u
XMC3 CMA SNN CT2 VSS sg13_lv_nmos w=0.15u l=8u
XMC4 VDD VCM CT2 VSS sg13_lv_nmos w=0.15u l=8u
XMCT1 CT1 BN VSS VSS sg13_lv_nmos w=0.8u l=2u  $ 0.1 uA
XMCT2 CT2 BN VSS VSS sg13_lv_nmos w=0.8u l=2u
XMCA CMA CMA VDD VDD sg13_lv_pmos w=0.5u l=2u
XMCB1 NDN CMA VDD VDD sg13_lv_pmos w=1u l=2u
XMCB2 NDP CMA VDD VDD sg13_lv_pmos w=1u l=2u

* bias
XMP0 BP BP VDD VDD sg13_lv_pmos w=1.25u l=8u  $ VSG 0.55 V, folding nodes about 0.2 V below VDD
XMSW BP ENB IB VDD sg13_lv_pmos w=1u l=0.13u
XMPN BC BP VDD VDD sg13_lv_pmos w=1.25u l=8u
XMNC BC BC BN VSS sg13_lv_nmos w=2u l=2u  $ cascode gate about 0.45 V
XMNT BN BN VSS VSS sg13_lv_nmos w=2u l=2u

* enable
XMPU BP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPD BN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ota1
