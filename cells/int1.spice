* int1: four slices joined at X
.subckt int1 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN0 EN1 EN2 EN3 IB0 IB1 IB2 IB3 VDD VSS
XS0 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN0 IB0 VDD VSS int1_slice
XS1 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN1 IB1 VDD VSS int1_slice
XS2 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN2 IB2 VDD VSS int1_slice
XS3 INP INN VREFP VREFN VCM XP XN P1 P1D P2 P2D BIT RST NULL_EN EN3 IB3 VDD VSS int1_slice
.ends int1
