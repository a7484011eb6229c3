Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures
name the run that showed them.

Controller and clocking
-----------------------

Controller counted two cycles per clock
  The first co-simulation bridge had separate low and high thresholds, so
  every clock edge passed through an unknown state (0 to X to 1) and the
  controller saw two rising edges. The input bridge now uses one threshold at
  half the supply.

d_cosim port order
  d_cosim lists each vector port from its top bit down. The first harness
  listed bit 0 first, which scrambled every output. The harness now lists the
  most significant bit first.

Verilator missed the reset
  Verilator starts every signal at 0, so a testbench that starts rst_n at 0
  never shows a falling edge and the asynchronous reset is never applied. The
  testbench now starts rst_n high and drops it after 1 ns.

Clock generator over its current budget
  The first clkgen drew 1.71 uA at tt against 1.5 uA (bench clkgen_phases,
  schematic). Separate gap delays were removed because the interlock of the
  phase lines already sets the gap, the drivers were retargeted from 0.8 ns to
  1.4 ns edges at slow_cold, and the long-channel delay pair was narrowed to
  0.15 um. It now draws 1.50 uA at tt, with no margin left. About 1.23 uA of
  that charges the estimated phase-line loads.

Sizes passed with a unit suffix inside a subcircuit
  In a sweep deck, ``w={wn}u`` inside a subcircuit dropped the suffix, so the
  devices were sized in metres. Sizes are now passed in metres.
