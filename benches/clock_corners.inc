* clock_corners: CLK from 0 V to VDD with 2 ns edges, starting low at DELAY

* Each edge is written as eight segments with corners every 1 ns up to 20 ns after it. The
* corners bound the time steps where the phases of clkgen change, so that no step crosses a
* fast edge (design notes, Stops at the clock edges). The waveform is a trapezoid.
.subckt clock_corners CLK VSS period=952n delay=0
VCLK CLK VSS pwl(0n {0*vdd} 0.25n {0.125*vdd} 0.5n {0.25*vdd} 0.75n {0.375*vdd}
+ 1n {0.5*vdd} 1.25n {0.625*vdd} 1.5n {0.75*vdd} 1.75n {0.875*vdd} 2n {1*vdd} 2.2n {1*vdd}
+ 2.6n {1*vdd} 3.4n {1*vdd} 4n {1*vdd} 5n {1*vdd} 6n {1*vdd} 7n {1*vdd} 8n {1*vdd} 9n {1*vdd}
+ 10n {1*vdd} 11n {1*vdd} 12n {1*vdd} 13n {1*vdd} 14n {1*vdd} 15n {1*vdd} 16n {1*vdd}
+ 17n {1*vdd} 18n {1*vdd} 19n {1*vdd} 20n {1*vdd} {period/2} {1*vdd}
+ {period/2+0.25e-9} {0.875*vdd} {period/2+0.5e-9} {0.75*vdd} {period/2+0.75e-9} {0.625*vdd}
+ {period/2+1e-9} {0.5*vdd} {period/2+1.25e-9} {0.375*vdd} {period/2+1.5e-9} {0.25*vdd}
+ {period/2+1.75e-9} {0.125*vdd} {period/2+2e-9} {0*vdd} {period/2+2.2e-9} {0*vdd}
+ {period/2+2.6e-9} {0*vdd} {period/2+3.4e-9} {0*vdd} {period/2+4e-9} {0*vdd}
+ {period/2+5e-9} {0*vdd} {period/2+6e-9} {0*vdd} {period/2+7e-9} {0*vdd}
+ {period/2+8e-9} {0*vdd} {period/2+9e-9} {0*vdd} {period/2+10e-9} {0*vdd}
+ {period/2+11e-9} {0*vdd} {period/2+12e-9} {0*vdd} {period/2+13e-9} {0*vdd}
+ {period/2+14e-9} {0*vdd} {period/2+15e-9} {0*vdd} {period/2+16e-9} {0*vdd}
+ {period/2+17e-9} {0*vdd} {period/2+18e-9} {0*vdd} {period/2+19e-9} {0*vdd}
+ {period/2+20e-9} {0*vdd} {period} {0*vdd}) r=0 td={delay}
.ends clock_corners
