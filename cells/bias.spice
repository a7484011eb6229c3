* bias: IBIAS mirrored into one 0.25 uA sink per slice and one for ota2
.subckt bias IBIAS IB1_0 IB1_1 IB1_2 IB1_3 IB2 VDD VSS

* Every device is a self-cascode unit, 1u/8u below 8u/1u on one gate, so the sinks
* hold their ratio from 0.3 V to 1.2 V at the drain without a cascode bias line.

* reference diode, four units for 1 uA
XMR1A REF1 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMR1B IBIAS IBIAS REF1 VSS sg13_lv_nmos w=8u l=1u
XMR2A REF2 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMR2B IBIAS IBIAS REF2 VSS sg13_lv_nmos w=8u l=1u
XMR3A REF3 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMR3B IBIAS IBIAS REF3 VSS sg13_lv_nmos w=8u l=1u
XMR4A REF4 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMR4B IBIAS IBIAS REF4 VSS sg13_lv_nmos w=8u l=1u

* one unit for each sink
XMS0A SRC0 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMS0B IB1_0 IBIAS SRC0 VSS sg13_lv_nmos w=8u l=1u
XMS1A SRC1 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMS1B IB1_1 IBIAS SRC1 VSS sg13_lv_nmos w=8u l=1u
XMS2A SRC2 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMS2B IB1_2 IBIAS SRC2 VSS sg13_lv_nmos w=8u l=1u
XMS3A SRC3 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMS3B IB1_3 IBIAS SRC3 VSS sg13_lv_nmos w=8u l=1u
XMS4A SRC4 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XMS4B IB2 IBIAS SRC4 VSS sg13_lv_nmos w=8u l=1u

* wiring to the slices
XCW1 IBIAS VSS cparasitic c=10f
.ends bias
