* ota2: folded cascode with triode common-mode feedback
* CMSP and CMSN are the common-mode sense gates. They are tied to OUTP and OUTN
* outside the cell, so that a testbench can open the common-mode loop without moving
* its DC point.
.subckt ota2 INP INN OUTP OUTN CMSP CMSN VCM IB VDD VSS

* pmos mirror from IB, unit 4u/1u carries 0.125 uA
XMP1 IB IB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
* folding sources, two units each
XMP3 FOLDN IB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMP4 FOLDP IB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
* replica branch, one unit
XMP7 REPF IB VDD VDD sg13_lv_pmos w=4u l=1u
XMP8 VBN VBPC REPF VDD sg13_lv_pmos w=4u l=1u
* half unit for the nmos cascode bias
XMP9 VBNC IB VDD VDD sg13_lv_pmos w=2u l=1u

* pmos cascodes, gm/ID 28 at 0.125 uA
XMP5 OUTN VBPC FOLDN VDD sg13_lv_pmos w=4u l=1u
XMP6 OUTP VBPC FOLDP VDD sg13_lv_pmos w=4u l=1u

* input pair, gm/ID 30.6 at 0.125 uA, tt
* L 1u puts vth at 0.28 V against 0.48 V at 0.13u (slow_cold), which keeps the tail saturated
XMN1 FOLDN INP TAIL VSS sg13_lv_nmos w=4u l=1u
XMN2 FOLDP INN TAIL VSS sg13_lv_nmos w=4u l=1u

* tail, two units of the output sink with its own triode degeneration
XMN3 TAIL VBNC TAILC VSS sg13_lv_nmos w=4u l=4u ng=2
XMN4 TAILC VBN TAILS VSS sg13_lv_nmos w=4u l=8u ng=2
XMN5 TAILS VCM VSS VSS sg13_lv_nmos w=0.3u l=5u ng=2

* output cascodes and sinks, gds/ID 0.73 and 0.61 /V at 0.15 V against 1.11 at L 1u (slow_cold)
XMN6 OUTN VBNC SINKN VSS sg13_lv_nmos w=2u l=4u
XMN7 OUTP VBNC SINKP VSS sg13_lv_nmos w=2u l=4u
XMN8 SINKN VBN SENSE VSS sg13_lv_nmos w=2u l=8u
XMN9 SINKP VBN SENSE VSS sg13_lv_nmos w=2u l=8u

* triode common-mode sense, about 30 mV across each at 0.6 V on the gate
XMN10 SENSE CMSP VSS VSS sg13_lv_nmos w=0.15u l=5u
XMN11 SENSE CMSN VSS VSS sg13_lv_nmos w=0.15u l=5u

* replica of one output half with its sense gate at VCM, so VBN puts the outputs at VCM
XMN12 VBN VBNC REPC VSS sg13_lv_nmos w=2u l=4u
XMN13 REPC VBN REPS VSS sg13_lv_nmos w=2u l=8u
XMN14 REPS VCM VSS VSS sg13_lv_nmos w=0.15u l=5u

* nmos cascode bias. The self-cascode pair puts SINKN and SINKP 0.15 to 0.16 V up at
* every corner, because its drop follows kT/q and not the threshold.
XMN15 VBNC VBNC SELFN VSS sg13_lv_nmos w=1u l=4u
XMN16 SELFN VBNC VSS VSS sg13_lv_nmos w=0.15u l=16u

* pmos cascode bias. The self-cascode pair leaves about 90 mV across the folding sources,
* half of what is left above a 0.9 V output at 1.08 V.
* Its sink copies the nmos pair above and not VBN, because VBN needs VBPC through the
* replica and that loop had a zero-current state, which slow_cold fell into.
XMN17 VBPC VBNC BIASS VSS sg13_lv_nmos w=1u l=4u
XMN18 BIASS VBNC VSS VSS sg13_lv_nmos w=0.15u l=16u
XMP10 SELFP VBPC VDD VDD sg13_lv_pmos w=0.3u l=2u
XMP11 VBPC VBPC SELFP VDD sg13_lv_pmos w=2u l=1u
.ends ota2
