* dolmen-slice analog core
.subckt adc INP INN VREFP VREFN VCM IBIAS CLK RST_INT NULL_EN EN0 EN1 EN2 EN3 BIT VDD1 VDDA VDDD VSS

* clock phases
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH VDDD VSS clkgen

* bias
XBIAS IBIAS IB1_0 IB1_1 IB1_2 IB1_3 IB2 VDDA VSS bias

* first integrator
XINT1 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST_INT NULL_EN EN0 EN1 EN2 EN3
+ IB1_0 IB1_1 IB1_2 IB1_3 VDD1 VSS int1

* second integrator
XINT2 XP XN YP YN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB RST_INT IB2 VDDA VSS int2

* feedforward adder and quantizer
XADD INP INN XP XN YP YN CP CN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VSS adder
XCMP CP CN LATCH BIT BITB VDDA VSS comparator

* wiring between blocks
XCWXP XP VSS cparasitic c=20f
XCWXN XN VSS cparasitic c=20f
XCWYP YP VSS cparasitic c=10f
XCWYN YN VSS cparasitic c=10f
XCWBIT BIT VSS cparasitic c=15f
.ends adc
