* comparator: StrongARM latch, evaluated while LATCH is high, and a NOR set-reset latch
.subckt comparator INP INN LATCH BIT BITB VDD VSS

* StrongARM core
XM0 TAIL LATCH VSS VSS sg13_lv_nmos w=1u l=0.13u
* L 0.5u for a threshold near 0.32 V at slow_cold, so the pair conducts at 0.6 V
XM1 DP INP TAIL VSS sg13_lv_nmos w=1u l=0.5u
XM2 DN INN TAIL VSS sg13_lv_nmos w=1u l=0.5u
XM3 OP ON DP VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 ON OP DN VSS sg13_lv_nmos w=0.5u l=0.13u
XM5 OP ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM6 ON OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* precharge while LATCH is low
XM7 OP LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM8 ON LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM9 DP LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM10 DN LATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* OP and ON each drive one inverter. A gate of the set-reset latch on them directly
* would load them by an amount that depends on the stored state, which gave a
* hysteresis larger than 1 mV.
XM11 SET OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM12 SET OP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM13 CLEAR ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM14 CLEAR ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* set-reset latch
XM15 Q CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM16 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM17 Q CLEAR Q1 VDD sg13_lv_pmos w=0.3u l=0.13u
XM18 Q1 QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM19 QB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM21 QB SET Q2 VDD sg13_lv_pmos w=0.3u l=0.13u
XM22 Q2 Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output drivers for the four slices
XM23 BIT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM24 BIT QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XM25 BITB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM26 BITB Q VDD VDD sg13_lv_pmos w=1u l=0.13u

* wiring
XCW1 LATCH VSS cparasitic c=5f
.ends comparator
