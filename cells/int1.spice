* int1: four slices joined at X
.subckt int1 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN0 EN1 EN2 EN3 IB0 IB1 IB2 IB3 VDD VSS
XS0 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN0 IB0 VDD VSS int1_slice
XS1 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN1 IB1 VDD VSS int1_slice
XS2 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN2 IB2 VDD VSS int1_slice
XS3 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL EN3 IB3 VDD VSS int1_slice

* wire loads
XCWXP XP VSS cparasitic c=30f  $ 30 fF
XCWXN XN VSS cparasitic c=30f  $ 30 fF
XCWINP INP VSS cparasitic c=20f  $ 20 fF
XCWINN INN VSS cparasitic c=20f  $ 20 fF
XCWP1 P1 VSS cparasitic c=20f  $ 20 fF
XCWP1D P1D VSS cparasitic c=20f  $ 20 fF
XCWP2 P2 VSS cparasitic c=20f  $ 20 fF
XCWP2D P2D VSS cparasitic c=20f  $ 20 fF
XCWBIT BIT VSS cparasitic c=20f  $ 20 fF
XCWRST RST VSS cparasitic c=10f  $ 10 fF
XCWNULL NULL VSS cparasitic c=10f  $ 10 fF
XCWEN0 EN0 VSS cparasitic c=5f  $ 5 fF
XCWEN1 EN1 VSS cparasitic c=5f  $ 5 fF
XCWEN2 EN2 VSS cparasitic c=5f  $ 5 fF
XCWEN3 EN3 VSS cparasitic c=5f  $ 5 fF
.ends int1
