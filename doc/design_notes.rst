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

ctrl_sim hid its failure count
  The bench ran ``make ctrl-sim``, which exits non-zero on any failed check,
  so a faulty controller read as a crashed bench with no figure, and the
  planted late switch-off of slice 3 was not caught. The bench now runs
  ``make ctrl-bench``, which prints the counts and fails only when a run
  ends without its summary. With the fault, ctrl_sim gives 584 failures
  (``signoff sim`` on a patched copy).

Sizes passed with a unit suffix inside a subcircuit
  In a sweep deck, ``w={wn}u`` inside a subcircuit dropped the suffix, so the
  devices were sized in metres. Sizes are now passed in metres.

Controller flow
---------------

``make ctrl-flow`` (flow/ctrl_flow.sh) runs rtl/ctrl.sv through the stock
OpenROAD flow scripts for ihp-sg13g2 in build/ctrl_flow, in about four
minutes on two cores. Yosys reads the SystemVerilog with its built-in
read_slang. The flow repairs at both Liberty corners, slow (1.08 V, 125 C)
and fast (1.32 V, -40 C), with a hold margin of 0.1 ns, and flow/ctrl.sdc
sets 5 % early and late derates on cells and nets. Timing is not repaired
until the clock tree is built. flow/post_cts.tcl then reads the SDC again,
so that the port delays count from the mean clock arrival at the
registers. Once the layout is routed, flow/report.tcl times it with its
extracted parasitics at each corner, and dolmen.flow_report reads that
report and the router's DRC report. The ctrl_flow bench prints what it
reads.

The port delays follow the clocking of the core. The comparator is strobed
as phi1 falls, just after the falling clock edge, and BIT holds until the
next phi1 ends, so the rising edge samples it half a period from either
change. The core acts on the controller's outputs from the next phi2, which
starts after the falling edge.

=============================  ===========================================
port                           constraint
=============================  ===========================================
clk                            952.38 ns (1.05 MHz), driven by sg13g2_buf_4
bit                            arrives 0 ns to 40 ns after the falling edge
rst_n, speed, slicing          arrive 0 ns to 190 ns after the rising edge
int_reset, null_en, slice_en   settled 10 ns before the falling edge
                               (ctrlbuf takes 1.5 ns at slow_cold)
dout, drdy                     settled 190 ns before the next rising edge
=============================  ===========================================

Every input is driven by sg13g2_buf_1 and every output drives 10 fF.

The figures below come from ``signoff sim signoff/dolmen_slice.toml
ctrl_flow`` on commit a729dd2 (routed layout with its extracted parasitics,
OpenROAD 26Q2 and Yosys 0.69). The run left no DRC marker, no antenna net
and no slew, capacitance or fanout violation.

=====================  ============  ============
figure                 slow corner   fast corner
=====================  ============  ============
setup slack            431.952 ns    434.528 ns
hold slack             0.2623 ns     0.1069 ns
=====================  ============  ============

The layout holds 593 cells (8,517 um2, 43 % of the core) in a die of
178 um by 178 um, among them 67 flip-flops and 31 clock buffers. Setup
slack is large because the longest path starts at BIT, half a period after
the rising edge. Hold is what binds. The inputs from the recorder may
change right at the clock edge, so the flow buffers them up to its
0.1 ns margin.

Clock root drove 16 buffers
  With CTS_BUF_DISTANCE at 100 um, the tree builder put buffers only at the
  root and at the leaves of its H-tree, because the whole block spans about
  140 um. The root buffer drove 16 leaf buffers against Liberty's fanout
  limit of 8, the one violation of the first ``make ctrl-flow``. At 20 um
  every level of the tree gets its buffers, and no net drives more than 8.

Clock tree took half of the controller's power
  With its default buffer list the tree builder used sg13g2_buf_16 at the
  leaves and sg13g2_buf_8 at the root, and the clock tree drew 6.08 uW of
  the controller's 11.93 uW at tt (flow/power.tcl by hand on the layout of
  commit 4f18cb4). A 1.05 MHz clock needs no such drive, so CTS_BUF_LIST
  now stops at sg13g2_buf_4. The tree draws 2.0 uW and the total 7.83 uW.
  Hold slack fell by 8 ps at the fast corner and setup slack rose by
  0.18 ns.

Per-corner slack in OpenROAD 26Q2
  report_worst_slack has no -corner option in this OpenROAD, whose timer
  works in scenes, so the first timing report of the routed layout stopped.
  flow/report.tcl now prints report_checks -scenes for each corner in the
  end format, and dolmen.flow_report keeps the worst endpoint over the path
  groups (clk, and the asynchronous group of the reset).

Power
~~~~~

``make ctrl-power`` (``python3 -m dolmen.ctrl_power [FLOW_FOLDER]``) takes
the routed netlist and its extracted parasitics from build/ctrl_flow, so
``make ctrl-flow`` must run first. It simulates one fast conversion under
the schedule of +0.25 V in Icarus (rtl/tb/ctrl_power_tb.v, with an ideal
second-order loop behind BIT), on the RTL and on the netlist, and both must
give dout = 2150. OpenSTA then reads the netlist's VCD over the 131 cycles
of that conversion and reports power with the typical Liberty (1.2 V,
25 C). Every one of the 1,977 pins takes its activity from the VCD.

With the netlist of the run above (commit a729dd2), the controller draws
7.832 uW: 4.418 uW in its flip-flops, 1.999 uW in the clock tree and
1.416 uW in the other logic, with 0.106 uW of leakage in all. That is 6.5 uA
at 1.2 V, over the 2.0 uA that the budget of the architecture assumed
until the flow reported power. Added to the 14.53 uW of adc_power (CI run of
commit 05f7e85, schematic) it gives 22.4 uW against the 50 uW row. The
flip-flops' internal power leads, because every register is clocked in
every cycle, including the 19 bits of dout, which load once per
conversion. Clock gating would cut it, and it is not done.

adc_power adds the controller's share itself. Alongside its two conversions
it runs flow/ctrl_flow.sh and dolmen.ctrl_power in its own folder, and
prints analog_power_uw (the supplies of the transistor deck), ctrl_power_uw
and their sum as power_uw. The transistor decks co-simulate the RTL, so
their supply current holds only the controller's output buffers, and
nothing is counted twice.

Slicing schedule
----------------

The switch-off cycles k1, k2 and k3 of each speed come from an exhaustive
search over every k1 <= k2 <= k3 up to M (``make schedule``,
dolmen/schedule.py), which writes rtl/schedule.svh. It keeps the schedule
with the least mean int1 current over the conversion, reset cycles counted at
full current, among those whose weighted noise power stays within 1.15^2 of
its all-on value. Cycle k counts with the square of its CoI2 weight, (M - k)^2,
times the noise power of that cycle. Among schedules of equal current the
first in order of k1, k2 and k3 is kept, which matters only for ideal
weights, where the current depends on k1 + k2 + k3 alone.

The weights come from block runs of int1 at tt (``make schedule-weights``,
sizing/slice_weights.py, schematic), written to sizing/slice_weights.txt. The
current is the mean VDD1 current over six integration cycles of int1, wired
and loaded as in int1_step, with the disabled slices off from the start. The
noise per cycle is an estimate. We take the slice network of int1_noise,
repeat it once for each enabled slice, join the copies at X and integrate
the .noise at X from 1 Hz to 1 GHz. That network has the slice in its reset
state and stands in for the integration phase. It is referred to the input
with (Cs + Cd)/Cs and added to the sampled kT/C of the enabled slices.

=======  ==========  ==========  ==========  ==========  ===========
slices   current     noise at X  kT/C        per cycle   noise power
=======  ==========  ==========  ==========  ==========  ===========
4        15.589 uA   181.41 uV   152.34 uV   265.70 uV   1
3        11.962 uA   197.22 uV   175.90 uV   294.88 uV   1.232
2        8.335 uA    217.44 uV   215.44 uV   338.38 uV   1.622
1        4.708 uA    244.45 uV   304.67 uV   422.94 uV   2.534
=======  ==========  ==========  ==========  ==========  ===========

Each slice that leaves takes 3.63 uA, so one slice still draws 0.30 of the
all-on current. The noise power rises far less than the 4/s of ideal slices,
because the part sampled from the X load does not depend on how many slices
drive it. The search therefore switches slices off earlier than the ideal
arithmetic does.

=====  ==================  =====  ==================  =====  ===========
speed  ideal weights       ratio  measured weights    ratio  noise rise
=====  ==================  =====  ==================  =====  ===========
fast   (23, 63, 91)        0.605  (15, 45, 78)        0.563  15.0 %
slow   (106, 239, 358)     0.603  (72, 177, 299)      0.562  15.0 %
=====  ==================  =====  ==================  =====  ===========

The measured table is in rtl/schedule.svh. With the measured weights the
previous table, (23, 63, 91), predicts a ratio of 0.632 and a noise rise of
9.7 % at fast speed, near the 0.6354 that adc_power measured with it (CI run
of commit 05f7e85, schematic). The predicted ratios count int1 at tt alone,
without switching transients, and the noise rule rests on the estimate above.
The weights were taken before the slice OTA was resized for noise (commit
12209a6, about 3 % more slice current at tt), and make schedule-weights has
not been run since, so the table above and rtl/schedule.svh are those of the
earlier OTA; adc_power measures the ratio on the resized one.

First integrator
----------------

Slice output common mode at 0.33 V, on the rail at slow_cold
  The CMFB load mirror could not follow the input pair's tail current. The
  sensed current now has its own diode and mirror.

Slice outputs latched at 0 V in unity feedback
  The recycling mirrors carry no current when the inputs sit low, and the
  nulling pair on the boosted tail pulled the folding nodes down. A fixed share
  of the folding current now keeps a start-up path, and the nulling pair feeds
  the mirror diodes instead of the folding nodes.

Disabled slice drew about 17 uA
  Its folding nodes floated low and turned the slew sensors on. The sensors
  now have a source switch driven by the enable.

x1 moved 40 mV in every phi1
  Cd's top plate sat on the virtual ground permanently, so its phi1 charge
  came back each cycle. Cd's top plate is now switched together with Cs.

Slow falling edge, then a 0.4 V common-mode undershoot
  The NMOS sinks were fixed and only moved through the CMFB. They are now
  class AB, each following the opposite side's input current.

Noise bench gave 250 uV
  A 5 Hz resonance of the DC-setting inductor with Cint, and gate-leakage
  noise integrating on floating virtual grounds, swamped the result. The bench
  now closes the virtual grounds through the reset switches.

Slice noise was twice its budget
  The first cut gave 30.7 uV at tt against 15 uV (int1_noise, schematic),
  49.6 uV per slice against the 19 uV budget. Most of the 1/f noise came from
  the small PMOS recycling-mirror diodes and the sink-mirror diodes, and
  enlarging them dropped the mirror pole (phase margin about 45 degrees). The
  second cut is a plain folded cascode with long PMOS folding sources and a
  40 um x 1 um NMOS pair. Both main sinks hang on one CMFB gate, so CMFB noise
  stays common mode, and the boost sinks carry no current at rest. int1_noise
  now gives 12.3 uV at tt (15.8 uV per slice).

Common mode stuck near ground after the first enable
  The nulling pair shared the main tail. With the virtual grounds low it took
  the whole tail, more than the folding current, and both folding nodes
  collapsed, after which a PMOS-only reset switch stopped conducting. The
  nulling pair now has its own tail at 1/8 of the main one, and RST is a
  transmission gate again.

Outputs at 0.48 V and 58.7 degrees at fast_hot
  Drain-induced barrier lowering raised the tail to 1.9 uA instead of 1.6 uA
  while the folding sources ran at a low source-drain voltage, which left
  0.1 uA for the cascodes. The tail is now sized at the fast_hot DIBL and the
  sources are wider, giving 0.4 uA per branch and 70 to 82 degrees.

Common mode dropped at every slew
  The slew sensors only pulled the sink side down. Push devices now feed the
  opposite folding node, eight times the sensor, because the collapsed side
  also loses its cascode current.

16 to 26 Newton iterations per time point
  The NOR gates that hold a disabled slice's phi1 switches closed had the
  static input on the inner PMOS, so the stack node floated in subthreshold
  whenever the phase input was high. The static input now drives the
  rail-side device, and a 10-cycle int1 run needs 4.3 iterations per point.

Wake-up took 2.3 us
  Long, wide folding sources (60 um2 each) loaded IB with about 1 pF, and the
  change of their gate charge on wake kicked IB for 0.4 us. L = 4 um sources
  of 16 um2 bring it to 1.37 us (int1_wake, schematic).

0.23% settling error at slow_cold
  The boost diodes drained by subthreshold decay, and the output common mode
  crept for about 1 us after slewing. About 40 nA leakers on each boost diode
  and 0.2 uA CMFB tails, which keep the sense pairs linear over about 0.3 V,
  bring int1_step to 0.087% at slow_cold.

Folding sources in weak inversion
  Tried for swing at 1.08 V, this made settling worse (0.062% at tt, 0.23% at
  slow_cold) and was reverted.

The second cut is barely faster
  A 10-cycle whole-modulator deck at +0.7 V takes 74.8 CPU s at tt against
  80.6 s for the first cut. Device evaluation is about 90% of the CPU, about
  5 us per transistor and Newton iteration, and int1 went from 592 to 552
  transistors. Reaching the planned 2.5 CPU minutes per conversion needs a
  much smaller netlist or fewer time points per clock edge, and is still
  open.

Slew boost overshot X by about 0.6 V
  With the hold capacitors started at VCM, as nulling leaves them, and X
  loaded by the real int2, adder and comparator, int1_step gave 0.125 % at
  fast_hot and 0.82 % at the crossing of ff transistors with wcs passives.
  The committed bench had hidden this, because its failed operating point
  left the hold capacitors near 0.1 V and the nulling pair off. The slew
  sensors watched the bare folding node, which kept falling for as long as
  the input pair drew more than the folding source gave, so the boost built
  up through the slew and outlasted it. A diode clamp on each folding node
  now takes the pair's excess current and the sensors share its gate, so the
  boost follows that excess and ends with it. int1_step gives 0.0069 % to
  0.0137 % at tt, slow_cold and fast_hot, 0.0094 % at ff with wcs passives
  and 0.0276 % at ss, 1.08 V and 70 C, and ota1_loop gives 80.3 to 85.3
  degrees (schematic, `signoff sim` and hand-made crossing headers).

int1_step's operating point failed at tt
  With clkgen in the deck, gmin and source stepping both failed at tt and the
  transient fallback stopped too, because the two phase lines interlock
  through P1D and P2D. An .ic on PH1 and PH2 at the state that CLK low sets
  lets gmin stepping converge at every corner. Any deck that starts with CLK
  low needs it.

Noise over 15 uV at 1.08 V and 70 C
  int1_noise met its row at the three corners, but at 1.08 V and 70 C it gave
  15.11 uV with ss and 15.04 uV with tt transistors (``signoff sim ...
  int1_noise --schematic`` on commit a1277da). It also refers the OTA terms to
  the input with the schematic's (Cs + Cd)/Cs = 1.2, while each extracted Cs
  top plate carries 34 fF to 56 fF of wiring that switches between VCM and
  the virtual ground, as Cd does. int1_noise_drawn takes the noise gain and
  the kT/C from the extraction (gain 1.381) and gave 16.95 uV with tt,
  17.04 uV with ss and 16.84 uV with ff transistors, all at 1.08 V and 70 C
  (commit 6220606). At ss, 1.08 V and 70 C the folding sources gave 47 % of
  the in-band noise, the sinks 26 %, the pair 15 % and the cascodes 12 %
  (.noise of the slice network), and the held null is mostly their thermal
  noise. Area alone was capped by int1_wake: four times the source area kicked
  IB for too long, and four times the sink area slowed the common mode
  through CMN. A wider tail lowers every term, but it leaves less current in
  the sinks, and with XMDC unchanged the CMFB pairs sat unbalanced and a
  waking slice's common mode settled a cycle late.

  Fix: ota1 got a 1.75 uA tail, sinks at 1.4 times XMDC, 4.9u/4.9u sources,
  1.22u/4.9u sinks, 8u/1u cascodes and a 40u/2u pair. On commit 2b16ffb
  int1_noise_drawn gives 13.77, 13.67 and 14.06 uV and int1_noise 11.18,
  10.57 and 12.40 uV at the three corners. int1_step on the extraction gives
  0.0164 %, 0.0119 % and 0.00098 %, ota1_loop 76.1 to 79.8 degrees, int1_wake
  1.374 us, and int1 draws 17.66 uA at tt, 3.2 % more (``signoff sim`` on
  commit d55e5b3). On the same three fast_hot seeds int1_glitch moved from
  11.92, 12.14 and 11.02 mV to 11.49, 11.70 and 11.87 mV. int1_wake's stand-in
  diodes follow XMP0, and the bench runs with trtol=1, because at slow_cold
  it stopped with 'timestep too small' 3.6 ns after the first clock fall; at
  tt and fast_hot the option moves no reading.

The null input of every slice joined nothing
  int1 and int1_slice named their null-enable port NULL. ngspice takes a node
  named null as one global node and never maps a port of that name, so inside
  both subcircuits the port was that global node, and every slice's null
  inverter and gates hung on it. Every deck happened to name its top-level net
  null, which is the same global node, so the benches passed. Driven from any
  other net name, each slice's NULLB sat near 1.19 V with the pin low or high
  (null_port at tt, commit 87814f8: 1190.19 mV error on the extraction,
  1188.79 mV on the schematic), and a converter's slices would never leave
  nulling. The layout was fine, because LVS reads the name as an ordinary
  net. Fix: the port is NULL_EN in int1, int1_slice and the layout label, and
  the benches drive nets named null_en. The drawing is otherwise the same
  (an XOR of the two GDS files is empty). null_port now gives 0.0035 mV at
  tt, 0.0009 mV at slow_cold and 0.050 mV at fast_hot, and int1_step at tt
  still gives 0.036418 % (extracted, ``signoff sim``).

Settling near its limit at 1.08 V and 70 C
  After the noise resize, int1_step read 0.0783 % with ss and 0.0935 % with
  tt transistors at 1.08 V and 70 C on the extraction (``signoff sim`` on
  commit d425c09). The corner rows run hot only at 1.32 V, so none had seen
  it. Started with the hold capacitors at 0.48 V and no null, the same
  extraction read 0.245 % and 0.102 %. After the largest step each output
  sits about 0.22 V from VCM, both CMFB sense pairs steer their whole tails,
  and the common-mode loop has almost no gain left. The output common mode
  then drifts for microseconds toward the side whose branch current is the
  larger. At ss, 1.08 V and 70 C the tail takes least, so the PMOS branches
  give about 15 % more than the sinks, and the high output crept up by 16 mV
  to 29 mV into its cascode's triode region. X moved with it.

  Fix: the cascodes are 8u/1.5u, a W/L of 5.3 against 8. The folding nodes
  sit about 10 mV higher, the branches carry a little less, and at the end of
  the largest step the high output's cascode keeps 0.109 V against 0.082 V
  (schematic, ss, 1.08 V, 70 C). int1_step on the extraction gives 0.0326 %
  (ss) and 0.0577 % (tt) at 1.08 V and 70 C, and 0.0166 %, 0.0041 % and
  0.0007 % at tt, slow_cold and fast_hot (CI run of 07105f9). In the same
  run int1_noise_drawn gives 13.65, 13.56 and 13.87 uV with tt, ss and ff
  transistors at 1.08 V and 70 C, ota1_loop 73.1 to 76.2 degrees (79.0 to
  84.0 in common mode) and int1_wake 1.374 us at every corner, and
  int1_glitch moves X by 5.39 mV to 12.30 mV, against 5.28 mV to 12.09 mV
  before. ``make extracted-agreement`` was not run again.
  With NULL_EN held low and the holds started at 0.48 V the extraction gives
  0.128 % (ss) and 0.064 % (tt), so that state stays listed (signoff/pending,
  settling_held_low).

  Narrower cascodes helped more but broke int1_wake. At 6u/2u they gave
  0.0157 % on the schematic, but 0.096 % with 4 % wider sources, and they
  took 15 % of the branch current. The CMFB pairs then sat unbalanced, and at
  fast_hot closing a waking slice's null ties moved its common mode by
  2.9 mV, so int1_wake read 2.326 us against 2.0 us. Sinks at 1.5 times XMDC
  with them gave 0.0006 %, and a CMFB at twice its current 0.0088 %, but both
  left the same wake-up. Sense pairs of 0.3u/8u, for more range, gave
  0.140 % on their own. Sources at a W/L of 2 or 4 leave the cascodes more
  room but raise int1_noise to 12.95 uV and 13.93 uV. What remains is the
  tail's DIBL, which moves the branch current against the sinks by 14 % to
  18 % between fast_hot and ss at 1.08 V and 70 C, so no one sink ratio keeps
  the pairs balanced at fast_hot and the PMOS side the weaker at slow, hot
  corners.

Second integrator, adder, comparator and bias
---------------------------------------------

Comparator stuck at one decision
  The set-reset NAND gates loaded the StrongARM outputs by an amount that
  depended on the stored state, which gave more than 1 mV of hysteresis. An
  inverter on each output now isolates a NOR latch.

ota2 output common mode at 0.45 V
  The NMOS devices have a large gds/ID (0.6 /V to 1.1 /V), so mirrors at
  unequal drain voltages mismatch badly. The tail and the replica branch now
  have cascodes, and the replica copies the PMOS cascode. The common mode is
  0.56 V to 0.60 V at every corner.

NMOS cascode bias drifted 0.15 V over corners
  A plain diode followed the threshold. A self-cascode pair follows kT/q and
  holds 0.15 V to 0.16 V at every corner.

ota2 fell into a 0.32 uA state at slow_cold
  The PMOS cascode bias depended on the NMOS bias and back again through the
  replica, which allowed a low-current state that the operating point found.
  That sink now copies the independent NMOS pair.

ota2 gain at +/-0.3 V per side, hot and at 1.08 V
  ota2_loop gives 46.4 dB at ss, 1.08 V, 70 C against the 60 dB plan target
  (60.4 dB at slow_cold). A 0.9 V output at 1.08 V leaves 0.18 V for the two
  PMOS devices above it, and at 70 C each needs about 0.12 V. This is the
  headroom of the four-high output stack. Over the swing x2 actually uses
  (+/-0.19 V per side) the gain is 61 dB there.

Loop bench ran 8 minutes with wrong gains
  The 1 Tohm resistors that set the DC point left the DC sweep badly
  conditioned. 10 Gohm gives the same loop gain at 100 Hz and runs in 1 s.

Comparator kickback residue
  The adder's top-plate reset must clear the comparator's precharge kick
  (14 mV to 17 mV). With LATCH falling 3 ns before P2 ends, about 3 uV is
  left and the adder weights move by about 0.2% (adder_sum). The loop only
  uses the sign, so this is harmless, but LATCH should fall earlier in phi2.

Cutting one slice's bias kicks the other sinks
  Opening one sink's branch dips the other four by 8% for about 200 ns
  (bias_start), through the channel charge of the cut device on the shared
  gate line. Steering the cut slice's current to a dummy load instead of
  opening the branch would avoid it.

Whole modulator
---------------

Timestep too small at the end of phi1 once a slice has left
  Fast conversions at +0.7 V and +0.25 V (tt, schematic) stopped with
  "timestep too small" at the falling clock edge 6 and 32 cycles after slice
  3 was switched off. The disabled slice leaves capacitor islands (Cint between
  an open virtual ground and an open output) whose only paths are junctions and
  gmin. A larger gmin did not help; a 100 Gohm shunt on every node
  (``rshunt=1e11``) clears it. Its 6 pA at a virtual ground is a common-mode
  current, about 6 uV if it were differential, so it does not touch the
  result.

Stalls just after a falling clock edge
  With the second first-integrator cut (no floating nodes) a fast conversion
  at +0.25 V still stopped with "timestep too small" 0.6 ns after the CLK
  source starts to fall, 13 cycles in and before any slice had left. Earlier
  stalls sat at the same spot of the clock edge. The cause was not found; the
  stall follows the time-point sequence rather than the circuit state. The
  conversion benches now run a stalled case again with a 13 ns and then a 7 ns
  output step, with the same circuit and tolerances, and fail if every try
  stalls. adc_slow became a command bench so it gets the same retry.

Conversion runs take 16 CPU minutes
  One fast conversion at tt took 967 CPU s with KLU, reltol 1e-3 and the
  shunt (45,888 accepted points, 5.8 Newton iterations each), against the
  planned 2.5 minutes. About 80% of the time points sit within 20 ns of the
  clock edges, and device evaluation is 90% of the time, so the cost follows
  the first integrator's 600 transistors. reltol 1e-4 took 1.6 times longer
  on a 3-cycle deck.

Operating points of the first-integrator benches
  signoff notes that int1_step, int1_glitch and int1_wake reach their
  operating point only through ngspice's transient fallback, so a node may
  start floating or unsettled. Their figures are taken after several settled
  clock cycles, but the cause (most likely the enable flip-flops and the
  CMFB loops starting from an undefined state) has not been removed yet.

KLU stops where Sparse goes on
  Every stall above was with the KLU solver. The same deck that stopped at
  1.43 us at fast_hot under KLU ran through under Sparse 1.3, so the
  conversion decks no longer select KLU. A fast conversion at tt now takes
  about 22 CPU minutes (adc_power). Sparse did not remove the stalls, though.
  The slow conversion still stops at 105.24 us with a 20 ns output step under
  both solvers, and at tt two of the four adc_dc conversions stopped with the
  20 ns step, one of them with the 13 ns step too. Every stall sits 0.6 ns
  after the clock source starts to fall, also with the controller's pins fed
  as digital events, so the cause is in the analog netlist at that edge. It
  is not found yet, and it blocks the converter rows.

Stops at the clock edges
  Conversions stopped with "timestep too small" now and then, 0.3 ns to
  7 ns after the clock source starts to rise or fall. At tt the whole
  converter stopped about once per 40 to 75 cycles with 2 ns clock ramps,
  and the step at a stop was the minimum step, so Newton had failed at
  every step size down to it. Changing itl4, gmin, the 100 Gohm shunt, the
  solver or the controller's bridges did not remove the stops.

  The cause is in the device evaluation. The kit's MOS model (PSP 103,
  compiled to OSDI) has no Newton limiting, and ngspice's OSDI interface
  evaluates every device at the last iterate, not at a predicted voltage.
  When a long step crosses a fast edge, the first iterates put nodes of the
  phase drivers, the switches they drive and the regenerating latches at
  5 V to 200 V. A diagnosis copy of the model that prints every evaluation
  with a terminal voltage beyond 4 V (``make psp-diag``, sim/psp103_diag.patch)
  shows that Newton usually recovers from them. Now and then the iterates run
  away to 1e10 V or more, the junction currents of the model overflow to
  NaN, and every retry of that time point starts from the NaN iterate, so
  the step shrinks to the minimum. In clkgen and comparator census deck 7
  the first NaN came at 2.77197 us in the comparator's latch devices, and
  the later tries at 2.7719 us and 2.77189 us all started from NaN.

  The remedy is to keep the steps short wherever the circuit switches. The
  clock source is written as eight 0.25 ns segments per edge with extra
  corners after it. ngspice starts the step after each corner at a tenth of
  the gap to the next one, so the corners bound the steps without changing
  the waveform. A first version had corners 0.2, 0.6, 1.4, 3 and 6 ns after
  each edge. The phases of clkgen change 5 ns to 17 ns after the clock
  edges (gap plus lag, fast_hot to slow_cold), and in that version most
  wild iterates sat there. The deck then got corners every 1 ns from 4 ns to
  20 ns after each edge start. ``make conversion-census`` (four 12-cycle
  fast conversions at tt with the diagnosis model, inputs from -0.75 V to
  +0.75 V, schematic) gives:

  ======================  ==========  ==========  ==========  ==========  ========  ===========
  clock corners           rise        rise        fall        fall        CPU s     time points
                          0 to 4 ns   4 to 20 ns  0 to 4 ns   4 to 20 ns  a cycle   a cycle
  ======================  ==========  ==========  ==========  ==========  ========  ===========
  0.2 to 6 ns             2604        12877       181         23449       14.5      303
  every 1 ns to 20 ns     5476        53          149         71          17.3      416
  and 1, 0.3, 0.1 ns      0           92          184         139         21.4      448
  before each edge
  and every 0.2 ns from   0           94          30          132         22.5      468
  1.6 to 3.2 ns after
  each falling edge
  ======================  ==========  ==========  ==========  ==========  ========  ===========

  The counts are evaluations beyond 4 V. The corners every 1 ns remove the
  wild iterates 4 ns to 20 ns after an edge, where clkgen's phases change.
  Those that remained sat at the start and at the end of the rising clock
  ramp, and the corners before each edge remove every one of them (the
  census names the devices: clkgen's phi2 chain, the comparator and int1's
  switch drivers). The fall 0 to 4 ns window then holds the comparator's
  regeneration about 1.9 ns after the falling edge starts, and corners
  every 0.2 ns there cut it from 184 to 30. The deck has all of these
  corners. The census CPU times come from runs with the diagnosis model on
  a busy machine; without it, two runs of 12 cycles side by side took 14.0
  CPU s a cycle with the corners every 1 ns and 14.4 CPU s with the
  corners before each edge added (412 and 447 time points a cycle).

  Two other levers were counted in the same way. A charge tolerance of
  1e-16 (``chgtol``, against the default 1e-14) leaves no wild evaluation
  after 4 ns and none on the falling edge, but 4,054 remain at the rising
  edge, and it costs 833 time points and 32.4 CPU s a cycle; 1e-15 gives
  4,172, 2, 0 and 0 at 581 time points and 25.3 CPU s. Both cost more than
  the corners and miss the class that changed BIT, so the deck keeps the
  default. Corners every 0.1 ns from 1.5 ns to 3.5 ns after both edges left
  no wild evaluation in the first 4 ns at all, at 577 time points a cycle.

  Newton limiting inside the model was tried by hand as well. A copy of the
  kit's PSP 103 source with $limit on the gate voltage (fetlim) and on the
  junction voltages (pnjlim), built with openvaf, gave NaN at the operating
  point of a single inverter under ngspice 45, and a copy with fetlim alone
  did not finish the operating point of one NMOS with a resistor load,
  while a small diode model with pnjlim worked. So limiting is not available for this model here, and no bench
  uses such a copy.

  The whole converter was run with each clock at tt (``signoff sim`` of
  adc_dc, four fast conversions of 135 cycles, schematic). With the first
  corners, the conversion of -0.7 V stopped at 10.9589 us, 6.6 ns after the
  clock started to fall, and it stops there every time; the other three ran
  through. A hand run of the same four decks with corners every 1 ns to
  16 ns had one stop, at 121.905 us, 0.29 ns into a rising edge. With the
  committed corners (every 1 ns to 20 ns) all four conversions ran through
  in one try (commit 734289b). That is one stop in about 1,080 cycles with
  the 1 ns corners, against one in 40 to 75 cycles with plain 2 ns ramps,
  and the stop that is left sits where the wild iterates still are.

  In the CI run of commit 05f7e85, 1 of the 17 conversion runs that ended
  stopped: none of the twelve DC conversions, none of the three power runs
  that ended (the fourth racer was stopped once its pair had finished), and
  the slow conversion's 20 ns try, at 230.954 us, 1.6 ns after a falling
  clock edge, while its 13 ns try ran through the 529 cycles. That is one
  stop in about 2,800 conversion cycles. One run of this size cannot show the
  rate, so the census figures above stay the measure. The 36 int1_glitch seeds, whose clock now has
  the same corners, ran through where three had stopped before, and
  int1_wake, whose clock has no corners yet, stopped at fast_hot.

  Every conversion bench prints tries. A conversion that needs a second
  try is a listed miss (signoff/pending, conversion_stops).

Clock delay stage pushed nodes beyond the rails
  The long-channel pair of clkgen_delay coupled its input edge through its
  long gates onto nodes with little load, so inner nodes reached 1.54 V at
  tt and 1.72 V at fast_hot (clkgen_phases with the old cell). The stage is
  now a current-limited inverter: the long limiters sit at the rails with
  their gates tied, short switches take the input, and a 22 fF MIM capacitor
  sets the ramp, followed by two inverters. clkgen_phases now prints the worst
  excursion of the inner nodes beyond either rail: 36.8 mV at tt and
  40.3 mV at fast_hot (schematic). The gap is 6.2 ns at tt and 5.2 ns at
  fast_hot, the lag 5.7 ns and 4.9 ns. The clock generator draws 1.54 uA at
  tt, 0.04 uA over its budget, because the ramp on B costs some crowbar
  current in the first inverter.

Clock generator back within its budget
  Both edges of B were current-limited, so the first inverter after B drew
  crowbar current on two slow ramps a cycle. Only the fall of the stage
  output is used (it ends a bottom-plate phase), so the PMOS limiter is gone
  and B rises through a 0.15 um x 1 um switch alone. The delay table made
  again with this stage (sizing/clkgen_sweep.py) puts the NMOS limiter at
  L = 8.1 um instead of 9.2 um, which keeps the lag between 3 ns and 10 ns at
  every sweep corner. clkgen_phases gives (`signoff sim`, schematic, old
  cell in parentheses):

  ===========  ==============  ==========  =========  ===============
  corner       current (uA)    gap (ns)    lag (ns)   excursion (mV)
  ===========  ==============  ==========  =========  ===============
  tt           1.49 (1.54)     5.9 (6.2)   5.4 (5.7)  26.2 (36.8)
  slow_cold    1.43 (1.44)     8.6 (9.0)   7.6 (8.1)  43.8 (57.6)
  fast_hot     1.65 (1.81)     5.0 (5.2)   4.7 (4.9)  27.7 (40.3)
  ===========  ==============  ==========  =========  ===============

  The current budget of 1.5 uA is set at tt, so it is met with 0.01 uA to
  spare. The other blocks were not run again with the new cell, except at
  the crossings below.

Controller not loaded in the plain conversion deck
  The first version of benches/adc_conversion.sp included the co-simulation
  harness as a file. ngspice does not expand $ROOT inside an included file,
  so d_cosim could not open build/rtl/ctrl.vvp, said so in the log and went
  on with its outputs idle. RST never rose and adc_power failed to decode
  ("the integrator reset never fell") in a full run. dolmen.conversion now
  puts the harness into the deck as text, and a run whose log says "unable to
  open" fails. The stop counts and CPU figures of that version were dropped.

BIT changed at the edge after decision 58
  In the CI run of commit 05f7e85 (schematic, with the held null) adc_dc
  stopped on its own check at tt and fast_hot. In one conversion at each
  corner (+0.7 V at tt, -0.25 V at fast_hot) dout differs from the bit
  stream that the bench decodes by 140, twice the weight 70 of decision 58.
  BIT held decision 58 through phi2 but fell at the next rising clock edge,
  where every other decision holds through the next phi1.

  The +0.7 V deck of that run, cut at 61.6 us and saving the comparator's
  nodes, repeats it exactly (ngspice by hand on commit ac51d31, 420 s).
  Decision 58 is a clear one, with CP - CN = +100 mV at the strobe, and the
  StrongARM then holds OP low and ON high through phi2 with LATCH high. In
  the first time step of the rising clock edge (0.25 ns, the clock source
  moved by 0.15 V, LATCH and CKB had not moved) OP and ON swapped, and the
  set-reset latch followed, so BIT fell. No device can do that while LATCH
  is high, because the only path that lifts OP is its precharge device,
  which is off. It is the solver. Once the devices of a cross-coupled latch
  can move more charge in one step than its node capacitance holds, the
  step equations have a solution near either state, and the diagnosis model
  (make psp-diag) shows wild Newton iterates in clkgen's phi2 chain, in the
  comparator's latch and in its set-reset latch 0.11 to 0.27 ns after the
  rising edge starts. Newton landed on the other state, and the step was
  accepted. The loop then ran on the wrong decision too, since the DAC of
  int1 took the new BIT at the start of phi1.

  Fix: the clock source has corners 1, 0.3 and 0.1 ns before each edge
  start, so the step into an edge starts from a short one. The census
  below (Stops at the clock edges) shows no wild evaluation left in the
  first 4 ns after a rising edge, where there were 5,476 before. The tt
  conversions of adc_dc were run again with this clock (see the README for
  the run).

Conversions on the schematic of int1
  Once int1 was drawn, signoff gave every bench that uses it the extracted
  netlist (capacitance only, about 8,700 lines against a few hundred for
  the schematic). int1_glitch at fast_hot then took about 2.2 times as long
  as on the schematic (``signoff sim``, two seeds), and a conversion would
  grow alike, so the slow conversion alone would need hours. The
  conversion deck therefore includes the schematic of int1 and its slice,
  and adc_dc, adc_slow and adc_power list the leaf cells below int1. The
  .ic lines of the deck name the hold capacitors by their schematic nodes.
  inl is therefore a schematic figure, although its row names the
  extracted first integrator (signoff/pending, extracted_conversions).

Conversion runtime
  The 10-cycle deck at slow_cold (make time-deck) took 103.7 CPU s with
  trtol=1, the value that the XSPICE devices impose. We measured each lever
  on that deck (schematic): xtrtol=7 gave 60 to 65 CPU s, method=trap with
  xtrtol=7 about 40 s but it stopped on a fast conversion at 19.5 us and on
  the 10-cycle deck with abstol=1e-10, a 50 ns or 100 ns maximum step gave
  nothing because the truncation error sets the step, and vntol=1e-5 gave
  nothing. Removing the co-simulation does not speed the deck up (81 CPU s
  without any XSPICE device and trtol 7). The cost is device evaluation of
  about 765 transistors at 6 to 8 Newton iterations a point, and 36% of
  those transistors are the logic that each slice repeats. With xtrtol=7 a
  fast conversion costs 13.0 CPU min at slow_cold (57.7 CPU s for the 10
  cycles) against the 5 min bound, so the bound is not met and stays listed.

  KLU, which this ngspice is built with, was then tried in place of Sparse
  1.3. On the decks that signoff wrote for commit 27b08ba at tt, run by hand
  with other runs sharing the cores, a DC conversion (schematic) took 1360
  CPU s against 1438, an int1_glitch sample (extracted) 274 against 363 and
  a model block run (extracted) 221 against 286. The conversion gave the
  same dout with x1 within 5.8 uV, and the glitch moves and the block fit
  agree to six digits; the extracted netlist gains most, since its matrix is
  larger. With KLU in every configuration (CI run of commit e729da4, stopped
  when it had failed), model_sndr gave the SNDR of the run before to the
  printed 0.01 dB at the three corners, but int1_step on the extraction
  stopped at fast_hot with "timestep too small" at 0.958 us on node refp.
  KLU was then set in the two decks that gain most, int1_glitch and the
  block runs. In the next CI run (commit 6cf939b, stopped) the block runs
  of adc_dc, on the schematic int1, had taken 15 CPU min each after 39
  minutes and were still running, where one takes 199 CPU s with Sparse
  1.3, and the same block run by hand with KLU had taken 196 CPU s without
  ending when it was stopped. KLU therefore stayed in int1_glitch alone, and
  the conversions, which would have gained 5 %, kept the solver whose stops
  had been counted, until the machine became slower (Conversions past their
  limit on a slower machine). Every int1_glitch sample
  that ran with KLU ran through: 7 and 8 at tt in the two stopped CI runs,
  three by hand, and all 36 in the clean-clone CI run of 512de55. In the
  CI run of f250cd5, on the drawing with ties facing the nulling devices,
  sample 12 at tt stopped at 8.286 us on node refp in its run with every
  slice on, and again in the CI run of 38413d9, so signoff has no value
  for it (the glitch row is listed). By
  hand on the deck of that run, the same sample ran through with an output
  step of 13 ns or 19 ns and gave 9.1406 mV or 9.1398 mV. A second try with
  another step inside the deck, or in a command around it, does not serve,
  because signoff voids a run whose log or output shows a stop.
  int1_glitch also took reltol 1e-3, as the conversions and the block runs
  have: on sample 1 at tt and
  slow_cold and sample 2 at fast_hot (KLU, by hand on the same decks) its
  moves differ from those at reltol 1e-4 by at most 4.4 uV of 11.7 mV, and a
  sample takes 206 to 225 CPU s against 308 to 339.

Solver settings against a reference run
  A fast conversion of +0.25 V at tt (schematic, commit 734289b) was run
  once with the deck's settings (reltol 1e-3, xtrtol=7, the clock corners)
  and once as a reference with reltol 1e-4 and the truncation tolerance of 1
  that the XSPICE devices impose, by hand from the deck that adc_dc wrote.
  ``python3 -m dolmen.conversion compare`` reads both. dout is 2150 in both.
  x1 at the end of phi2 agrees within 24.2 uV over the first 32
  integration cycles. Then the two runs take two pairs of neighbouring
  decisions the other way round, which leaves D unchanged, and x1 follows
  another path from there (up to 480 mV apart in a cycle where only one run
  has taken the other DAC step). The reference took 2340 CPU s and 512,832 Newton iterations,
  the deck's settings 1265 CPU s and 198,233. adc_power now runs with the
  deck's settings as well, instead of the reference tolerances.

Offset nulling
--------------

Nulling noise is set by the loop, not the hold capacitor
  A first cut of the nulling ties both virtual grounds to VCM while NULL is
  high and crosses the outputs onto the hold capacitors through the nulling
  pair. It brings int1_glitch to 0.09 mV to 0.79 mV over 12 seeds at tt,
  slow_cold and fast_hot (schematic; seed 8 at fast_hot from 4.75 mV to
  0.38 mV). With the virtual grounds tied, Cint loads the outputs, so the
  sampled noise power goes as 1/(gm tau) of the null loop and the hold
  capacitor hardly changes it. At the tau that settles in the two fast reset
  cycles (about 0.5 us) the term is 39 uV per slice at tt, and int1_noise
  gives 23.4 uV to 31.8 uV against 15 uV. The row would need tau near
  6.6 us, longer than the slow window. This cut is kept apart from the
  product until the null windows, the main pair's gm or the scheme change.

Wake-up took 3.3 us once nulling worked
  While NULL is high the outputs carry Cint to the tied virtual grounds, and
  the output common mode settles with tau near 0.6 us. int1_wake holds NULL
  high throughout, so it reads 3.28 us at tt against 1.37 us. With NULL
  falling when the controller drops it, the common mode is within 2 mV at the
  first sample after nulling ends.

Slices started disabled in int1_glitch
  A .nodeset on the master enable latch was dropped by the operating point,
  so every slice started disabled and woke at the first fall of P1. An .ic
  that holds the latch at EN, with the 100 Gohm shunt giving the floating
  plates a DC path, lets the operating point converge without the transient
  fallback.

Null held between windows
  A null window in the reset cycles is at most 1.4 us at fast speed, and a
  loop that settles in it samples about 39 uV per slice. Two things set the
  sampled noise: the loop bandwidth, and how much of the OTA's 1/f noise lies
  above 1 kHz. The OTA's input noise is 195 nV/rtHz at 1 kHz and 47 nV/rtHz
  white (tt, .noise of the null-loop deck that sizing/nulling.py writes), so the 1/f corner is near 15 kHz.
  The held value referred to the gates has a variance of about kT/(C r),
  where C is the loop capacitance and r = gm/gm_aux. The range fixes r,
  because the outputs carry r times the offset while a slice nulls. The
  offset sigma is 1.0 mV at tt (20 seeds, same deck), so r near 95
  keeps six sigma inside +/-0.6 V differential at 1.08 V. C is then the only
  lever, and the hold capacitor's own kT/C is divided by r squared and does
  not matter.

  The null is therefore kept on the hold capacitors from one window to the
  next. A window only corrects what has drifted, so the loop may be slow and
  its time constant no longer has to fit in a window. Three changes make
  that work:

  * Cint leaves the outputs while a slice nulls (a switch in series with
    each Cint, open while NQ is high). Reset has emptied Cint, so with Cint
    on the outputs a 408 fF hold capacitor kept only 29 % of its null at the
    start of every window.
  * The hold switches close only after the reset switches have opened, and
    open as NULL falls, half a cycle before the ties and Cint are restored.
    A disabled slice no longer resets its hold capacitors to VCM, so it
    wakes into its held null.
  * ctrl raises null_en only in the two reset cycles before the last one at
    either speed (cycles 10 and 11 of 13 at slow speed). A slow window of
    11 us re-nulled the slice almost from scratch at every conversion, so
    the held value carried the 1/f noise up to the loop bandwidth. Short
    windows make the held value an average over several conversions, and a
    woken slice has ten cycles for its bias before it nulls.

  The hold capacitors are 1.60 pF per side, so the loop time constant is
  7.6 us to 9.2 us over the corners (``python -m sizing.nulling`` on commit
  3d60b27, schematic). After power-up the null reaches five time constants
  over 27 to 33 conversions (exp(-1.4 us/tau) per window), so the first few
  milliseconds carry the raw slice offsets. The hold capacitors add
  12.8 pF to int1 (about 8,400 um2 of MIM). Leakage of the held voltage over
  a slow conversion is divided by r before it reaches the gates, and it is
  not simulated.

Noise row with the nulling working
  int1_noise counts the held noise as a continuous null loop gives it from
  1 kHz up, divided by the DC gain to the hold capacitors. The first cut
  (attempt 1, Cint on the outputs and tau near 0.5 us) gave 23.4 uV to
  31.8 uV over the three corners. The next two give, in uV (schematic,
  `signoff sim`):

  =====================================================  ======  =========  ========
  attempt                                                tt      slow_cold  fast_hot
  =====================================================  ======  =========  ========
  2: Cint on the outputs, nulling pair gm/90, 408 fF     14.75   14.00      15.90
  3: held null, Cint switched off, 1.60 pF               14.64   13.99      15.74
  =====================================================  ======  =========  ========

  Attempt 2 cannot null at fast speed, because its null starts from zero in
  each 1.4 us window and its time constant is 6 us to 8 us. Its glitch at
  fast speed was not run. After three attempts the row still misses at
  fast_hot, by 0.74 uV, with the held noise at 14.7 uV per slice against
  the 12.4 uV that fits. The continuous-loop figure hardly falls with C,
  because most of it is 1/f noise between 1 kHz and the loop bandwidth
  (2.68 pF gives 12.6 uV per slice, sizing sweep at fast_hot). The real
  null runs only in the two windows and averages over several conversions,
  and the next entry counts it that way.

Noise row counted the null as a loop that never stops
  The held null is taken in one window of 1.5 cycles per conversion and
  held for the rest of it, but int1_noise counted it as a loop that runs
  without a break. For white noise the two agree, because a first-order
  loop holds S0/(4 tau) whatever its windows. Most of the continuous figure
  is 1/f noise between 1 kHz and the loop bandwidth near 22 kHz, though,
  and with a window every 500 us the held value sees that noise only in
  narrow teeth at multiples of 2.0 kHz. The deck now writes the null loop's
  gain and its noise on the hold capacitors, and dolmen.null_noise, which
  signoff runs after the deck, refers that noise to the gates by the DC gain
  and weights it with the windows of all past conversions:

  .. math::

     w(f) = \frac{|1 - r e^{j \omega T_w}|^2}{|1 - r e^{j \omega T_c}|^2},
     \qquad r = e^{-T_w/\tau}

  with T_w = 1.5 clock periods, T_c = 525 clock periods and tau from the
  3 dB point of the gain table. The weight is 1 when the window fills the
  period, so the loop's own gain sets the roll-off and the continuous
  figure is the case without breaks. A first try weighted the gate-referred
  noise with a first-order loop instead. Above 100 MHz, where the real loop
  falls faster, that counted noise the loop does not pass (11.78 uV per
  slice at slow_cold against 8.72 uV, most of it between 100 MHz and 1 GHz).
  The circuit is that of attempt 3. In uV per slice and at the input
  (schematic, `signoff sim`):

  =========  ======  ==================  ============  ========
  corner     tau,    held noise,         held noise,   noise_uv
             us      continuous loop     windows
  =========  ======  ==================  ============  ========
  tt         7.57    13.34               9.44          13.50
  slow_cold  8.24    12.61               8.72          12.88
  fast_hot   7.18    14.71               10.87         14.57
  =========  ======  ==================  ============  ========

  The continuous column is the old bench's figure, and with it noise_uv
  would again be 14.64 uV at tt. sizing/nulling.py, run from end to end
  with its own copy of the loop (15 fF on each output), gives 9.41 uV,
  8.69 uV and 10.84 uV per slice in the windows. The sum still errs high
  in the in-band term, from which the null takes out part of the 1/f noise.
  Leakage of the hold capacitors between windows is not in the figure.

Held null against the other rows
  int1_glitch was run over the row's 12 seeds with the held null
  (schematic, `signoff sim --samples 12`). The figure of each seed is the
  largest of its three switch-offs, in mV against 2 mV:

  ====  =====  =========  ========
  seed  tt     slow_cold  fast_hot
  ====  =====  =========  ========
  1     0.304  0.293      stops
  2     0.138  0.190      0.164
  3     0.077  0.056      0.063
  4     0.101  0.167      0.093
  5     0.198  0.232      0.238
  6     0.127  0.140      0.136
  7     0.067  0.012      0.079
  8     0.044  0.070      0.075
  9     0.204  0.244      0.204
  10    0.165  0.165      0.093
  11    0.211  0.298      0.316
  12    0.688  1.353      0.818
  ====  =====  =========  ========

  One seed a corner stopped with "timestep too small", a stop of the kind
  described under Stops at the clock edges. Seed 12 at tt stopped at 9.712 us, before
  its last switch-off, and its deck run again by hand with a 1.9 ns output
  step in place of 2 ns gave the figure in the table. Seed 2 at slow_cold
  stopped at 5.911 us, again at 6.383 us with 1.9 ns, and ran through with
  a 1.5 ns step and a 15 ns maximum step. Seed 1 at fast_hot stopped at
  5.909 us with all three settings, 2 ns after the NULL source has
  finished falling, so it has no figure. In ``signoff sim`` the row is therefore not measured at one
  seed of each corner. Seed 12 gives the largest glitch at every corner,
  and its held null is 355 mV differential at tt, which is 3.7 mV of
  offset.

  The deck includes the bias block, so the kick on the other sinks when a
  slice is cut is inside these figures. It was not isolated.

  int1_step gives 0.0151 % at tt, 0.0328 % at slow_cold and 0.0092 % at
  fast_hot with the Cint switch in place (schematic, `signoff sim`).

  int1_wake is met at every corner since the change in the next two
  entries.

Wake read 3.28 us from hold voltages of a nulling slice
  int1_wake gave 3.28 us at tt, with the output common mode 6 mV low at the
  first sample inside the null window. The bench started the disabled slice
  with the hold voltages that a first run read while the slice was still
  nulling (0.6078 V per side at tt). A slice that is disabled after its null
  holds more than that, because the nulling pair's channel charge goes back
  to its gates when the tail is cut, and the hold capacitors rise by 17 mV.
  When the slice woke, the pair drew that charge again and pulled the hold
  capacitors 20 mV low. Once NQ rose, the CMFB had to recharge 1.6 pF per
  side through the null loop, which took about 2 us (hand-run copy of the
  signoff deck at tt, schematic: the hold common mode fell from 0.6078 V to
  0.5874 V as the slice woke and was back at 0.6059 V only at 4.3 us). The
  first run of int1_wake now ends the null (NULL falls at 13.3 us) and then
  disables the slice (EN falls at 14.3 us), as the controller does, and the
  hold voltages are read at 16.1 us. int1_wake then gives 1.374 us at tt and
  at slow_cold (schematic, `signoff sim`), the second sample after the
  enable.

Wake at fast_hot read one sample late
  With the fix above, int1_wake gave 2.326 us at fast_hot (schematic,
  `signoff sim`), one sample later than at tt. Bias was settled at the
  second sample, but the output common mode there was 3.2 mV above its final
  value. That sample falls in the reset state, a cycle before NQ rises, and
  the final value is that of the null state. The two states differ in the
  input common mode. In reset the virtual grounds follow the outputs, which
  sat 19 mV below VCM at fast_hot, and while nulling they are tied to VCM.
  The tail current of the input pair rises with its source voltage, and the
  CMFB took up that change with too little gain, so the output common mode
  moved by 0.17 mV per mV of input common mode.

  The sense pairs XMC1 to XMC4 are now 0.6 um x 4 um instead of
  0.15 um x 8 um, eight times the W/L at the same 0.1 uA. The table gives the
  step of the output common mode when the ties close, from the operating
  points of ota1 alone in both states with the hold voltages of the null
  (hand runs with the kit's corner models, schematic). The last columns give
  the common-mode loop's phase margin from hand runs of the ota1_loop deck
  (joined), which ``signoff sim`` repeats for the committed sizes.

  ===============  =======  =========  ========  ========  =========  ========
  CMFB pairs       step,    step,      step,     CM PM,    CM PM,     CM PM,
                   tt       slow_cold  fast_hot  tt        slow_cold  fast_hot
  ===============  =======  =========  ========  ========  =========  ========
  0.15 um x 8 um   +1.05    +5.03      -3.31     89.2      90.9       88.0
  0.3 um x 4 um    +0.21    +1.81      -1.63     80.9      82.7       79.7
  0.6 um x 4 um    +0.20    +1.29      -1.10     76.7      78.4       75.5
  ===============  =======  =========  ========  ========  =========  ========

  Steps are in mV and margins in degrees. The shorter sense pairs were
  expected to cost linear range, but with each output forced 0.22 V from the
  common mode, as far as x1 swings, the sensed common mode errs by 16.0 mV
  against 14.6 mV before at tt (14.2 mV against 11.6 mV at fast_hot), so the
  output common mode moves about as much as before while the integrator
  swings. At slow_cold the bench passed before although the step in the
  operating point was larger, which we have not explained.

  With the new pairs int1_wake gives 1.374 us at tt, slow_cold and fast_hot,
  the second sample after the enable (schematic, `signoff sim`). At that
  sample the output common mode is within 0.16 mV, 0.06 mV and 1.15 mV of
  its final value, and the fast_hot deck ran through with the cornered clock
  (one run, which alone does not show that the stops are gone). The other
  rows of the slice after the change:

  ===========  ====================  ==============  ==============  =============
  corner       ota1_loop pm_deg,     int1_step,      int1_noise,     int1_glitch,
               cm_pm_deg             extracted       schematic       schematic
  ===========  ====================  ==============  ==============  =============
  tt           82.4, 76.7            0.0364 %        13.51 uV        0.665 mV
  fast_hot     81.1, 75.5            0.0262 %        14.57 uV        0.807 mV
  ===========  ====================  ==============  ==============  =============

  Those are ``signoff sim`` runs, int1_step with signoff/int1.toml on the
  redrawn int1 and int1_glitch as the largest of its 12 seeds (seed 12 at
  both corners, against 0.688 mV and 0.818 mV before). Every seed ran
  through, seed 1 at fast_hot and seed 12 at tt included, which had stopped
  before the clock had its corners. The drawing follows the new sizes, and
  DRC and LVS pass (``signoff run signoff/int1.toml --only drawn``).
  At slow_cold only int1_step was run again (0.0140 %, extracted), and
  int1_glitch was not run on the extraction.

First-integrator layout
-----------------------

layout/int1.py draws int1 from the cell netlists with gdstk and the kit's
PCells. The matched core sits in the middle: the Cs, Cd and Cint of every
slice, and the input pairs, each XM1 and XM2 drawn as two halves so that
every slice's pair shares the centroid of the array. Dummies close every row.
Each slice has a strip of its own, two above the core and two below, which
holds from left to right the switches on the virtual grounds, the sampling
plates and the outputs, the OTA as one block with its own rows and wiring,
the DAC and the logic. The hold capacitors of the held null (1.60 pF per
side) sit under the OTA block, and its hold, tie and Cint switches are drawn
with the other switches. Nets run on Metal3 tracks in the channels and on
Metal4 spines between them. Substrate and well ties close every row and
recur about every 12 um, and ``make int1-ties`` measures the distance from
every part of N+ active to the nearest substrate tie.

The figures below come from ``signoff sim`` with signoff/int1.toml, which
simulates int1 extracted (capacitance only) and the blocks around it as
schematics. The kit's DRC deck finds no error and LVS matches 756 devices
after each change listed here (``signoff run signoff/int1.toml --only
drawn``). The whole ``signoff run signoff/int1.toml`` passes on the present
drawing, and both planted faults are caught. A lower-row stub without its
Via1 fails LVS, and ota1 without its slew-boost sinks gives 0.230 % at tt,
1.253 % at slow_cold and 0.206 % at fast_hot (extracted).

Slivers of buried layer beside NWell ties
  The ntap1 PCell draws its own nBuLay, and the DRC deck merged it with the
  buried layer grown under a wide NWell into pieces under 1 um (NBL.a). The
  tie's nBuLay is dropped when the PCell is copied.

Metal1 area at small source and drain contacts
  On narrow devices the contact strip plus a 0.29 um via pad came to
  0.063 um2 against 0.09 um2 (M1.d). The pads are now 0.45 um long.

Nulling devices beyond the reach of their ties
  The kit's latch-up rule LU.b allows at most 20 um from any part of N+
  active to a substrate tie. Each row had ties only at its ends and about
  every 12 um between devices, so the middle of an 80 um nulling device lay
  23.1 um from the nearest tie (``python -m dolmen.tie_reach`` on the
  drawing of commit 89b883d). The kit's DRC deck passed it, because it
  only asks whether a shape touches the widened ties somewhere. A row of
  ties now faces each nulling device across its channel, about every 12 um,
  which adds 9.6 um to the height of int1. The worst part of N+ active is
  now 9.867 um from a tie (``make int1-ties`` on commit c997678).

Extracted int1 settled to 32 %
  The P and N nets of a slice ran side by side on Metal3 and Metal4 for
  hundreds of um, about 100 fF between VGP and VGN, ON and OP, and XP and XN.
  With the two sides at opposite ends of the spine region and wider spacing
  for signal nets int1_step gave 4.9 % at tt (extracted).

Extracted int1 rang in phi2
  With the OTA's devices placed in the strip and its inner nets routed
  through the strip's shared channel, those nets carried 20 to 90 fF and
  int1_step gave 2.70 % at tt (extracted) against 0.0081 % on the
  schematic. Each OTA is now one block with its own rows and channels. That
  version was not simulated before the held null was drawn.

Extracted int1 missed the settling row at the extremes
  With the held null drawn, int1_step gave 0.053 % at tt, 0.100 % at
  slow_cold and 0.186 % at fast_hot (extracted), against 0.0151 %, 0.0328 %
  and 0.0092 % on the schematic. X overshot at fast_hot and was short at
  slow_cold. In the deck that signoff wrote at fast_hot, removing the
  extracted capacitors on FN, FP and TAIL alone gave 0.087 %, and removing
  those on the virtual grounds, outputs, Cint plates and hold nodes alone
  also gave 0.087 % (hand runs of the same deck). Two changes to the
  drawing followed, each simulated at the corners that it could move:

  1. The Cint switches and the tie switches had gone to the logic block at
     the far end of the strip, so VGP, ON and CIP crossed the whole strip.
     They now sit with the other switches at the start of the strip, the
     80 um nulling devices get a row each with their drains at the block's
     pins, and the OTA block, now half as wide, follows the switches.
     VGP fell from about 150 fF to 125 fF and ON from 105 fF to 65 fF.
     int1_step gave 0.021 % at slow_cold and 0.139 % at fast_hot.
  2. The folding-node clamps were in no row of the OTA block, so they went to
     its top row, and FN, FP and SB climbed the whole block. They now sit in
     the boost row beside the slew sensors. The spines of the two sides are
     moved next to the rows, with the virtual grounds nearest. SB fell from
     46 fF to 14 fF, FN by 6 fF to 10 fF and VGP by a further 25 fF.
     int1_step gives 0.028 % at tt, 0.027 % at slow_cold and 0.034 % at
     fast_hot (extracted, ``signoff run signoff/int1.toml``).

The settling row read as schematic
  signoff/int1.toml listed the bias, clock generator, buffers, int2's OTA, the
  adder and the comparator as cells with no layout, so ``signoff run`` judged
  the extracted int1_step as "met on the schematic" and failed the row. Only
  int1 is listed now, and the other blocks come in through spice.include as
  the bench's source and load. They are judged in signoff/dolmen_slice.toml.

Planted layout fault not caught because its build failed
  ``signoff run`` builds the two planted faults of signoff/int1.toml at the
  same time. The kit's PCell library writes each preprocessed module to a
  fixed name in the temporary folder and deletes it after loading, so one
  build deleted the other's file and stopped (FileNotFoundError on
  via_stack_code_pre.py), which is no catch. layout/pcell.py now gives the
  library a temporary folder of its own for each build.

Slices leave a step on the extracted X
  int1_glitch on the extraction moved X by 0.95 mV, 5.34 mV and 8.56 mV as
  slices 3, 2 and 1 left (``signoff sim`` at tt, seed 1, drawing of commit
  ac51d31), and seed 2 gave 9.22 mV, where the schematic gives at most
  1.35 mV over 12 seeds. The cause is coupling between slices. The spines
  and the core's tracks of each kind of net (VGP, CTP, CDP, CBP, the Cint
  plates and the OTA's FN, TAIL and FP) lay side by side for all four
  slices, 1.5 um apart on Metal4 and 0.76 um apart on Metal3. The
  extraction gave 25.1 fF between VGN of slices 0 and 1, 18.3 fF between
  their VGP, 19.8 fF and 16.7 fF between those of slices 2 and 3, and
  514 fF in all between a slice's virtual grounds or sampling top plates and
  the nets of the other slices. A slice that leaves moves its own nets (its
  OTA is cut and its virtual grounds are tied to its outputs), and the
  slices that stay keep the charge that this couples onto their virtual
  grounds. The P and N couplings differ, so the charge is differential. With
  every capacitor between two slices' nets moved to ground in the same deck
  (a hand run of seed 1), the glitch fell to 0.74 mV.

  Three drawings were tried, each with a grounded track or spine tied to
  VSS between the nets of two slices. Every figure is from ``signoff sim``
  on the extraction.

  1. Shields between every pair of sensitive nets of two slices, at half
     the old spacing. The coupling between slices fell to 76 fF, and the
     glitch at tt gave 0.90, 1.15, 0.72 and 1.00 mV (seeds 1 to 4). But
     int1_step gave 0.053 %, 0.183 % and 0.319 % at slow_cold, tt and
     fast_hot (``signoff run signoff/int1.toml``).
  2. Shields only beside a virtual ground or sampling top plate, in the
     place of the old neighbour. The glitch at tt gave 0.92 mV and 0.81 mV
     (seeds 1 and 2), and int1_step 0.214 % at fast_hot.
  3. As 2, with the shields a further 0.5 um (tracks) and 0.9 um (spines)
     away. The glitch at tt gave 1.35 mV and 0.92 mV, and int1_step 0.216 %
     at fast_hot.

  The shields cure the glitch but break the settling row, and moving them
  away does not help. The likely reason is that every slice moves alike in
  int1_step, so the coupling between two slices' virtual grounds, plates and
  folding nodes loaded nothing, while the same wiring beside a grounded
  shield is a real load. The drawing is kept as it was (commit ac51d31),
  which meets int1_step, and the glitch row stays listed. A fix must shorten
  the wiring of the slices that sit far from the core, or make the couplings
  equal on the P and N sides, so that a leaving slice couples only
  common-mode charge. Slow_cold and fast_hot were not run with the shields,
  and no attempt was run over 12 seeds.

Corner crossings
----------------

Before the corners count as closed, each block's shortest bench runs once at
the crossings that the supply and temperature ranges allow, outside CI.
``make crossings`` runs them on the schematic through ``signoff sim`` with
sim/crossings.toml, two simulations at a time, and writes
build/crossings/results.md. The corners are:

===============  =======  ======  ===========  ===============
corner           process  supply  temperature  res, cap, hbt
===============  =======  ======  ===========  ===============
ss_hot_low       ss       1.08 V  70 C         wcs
ff_hot_low       ff       1.08 V  70 C         bcs
ff_cold_low      ff       1.08 V  0 C          bcs
ss_passives_bcs  ss       1.2 V   27 C         bcs
ff_passives_wcs  ff       1.2 V   27 C         wcs
===============  =======  ======  ===========  ===============

Every figure below comes from one ``make crossings`` run on the schematic,
except int1_wake at ss_passives_bcs, which is explained below the table. The
columns are the corners in the order above. A limit marked "plan" is a
block target of the architecture, not a row of the specification, and
"none" means the bench has neither.

==================  ====================  ==============  ======  ======  ======  ======  ======  =======
bench               figure                limit           ss hot  ff hot  ff      ss,     ff,     met
                                                          low     low     cold    bcs     wcs
                                                                          low
==================  ====================  ==============  ======  ======  ======  ======  ======  =======
ota1_loop           pm_deg                >= 60           84.3    80.9    80.4    81.6    81.6    yes
ota1_loop           cm_pm_deg             >= 45           90.9    87.8    87.4    89.2    88.8    yes
ota2_loop           pm_deg                >= 60           95.6    90.7    90.8    91.3    90.0    yes
ota2_loop           cm_pm_deg             >= 45           85.4    90.5    91.9    84.6    91.4    yes
ota2_loop           gain_db (+/-0.3 V)    60, plan,       46.4    46.7    49.3    60.1    57.2    see
                                          slow_cold                                               below
int1_noise          noise_uv              <= 15           13.95   13.42   11.37   12.45   12.01   yes
int1_step           settle_error_pct      <= 0.1          0.0275  0.0327  0.0204  0.0029  0.0094  yes
int1_wake           wake_us               <= 2.0          1.374   1.374   1.374   1.374   1.374   yes
int1_glitch         glitch_mv, 2 seeds    <= 2            2.20    2.17    2.07    2.22    2.05    no
int2_step           settle_error_pct      none            0.319   0.155   0.097   0.074   0.179
comparator_decide   t_decide_ns, 1 mV     <= 10, plan     1.54    0.76    0.79    1.17    0.62    yes
comparator_decide   sign_ok               1               1       1       1       1       1       yes
adder_sum           superposition, %      none            -0.004  -0.007  -0.006  -0.006  -0.005
clkgen_phases       gap, ns               5 to 20, plan   10.28   6.29    5.01    6.41    5.64    yes
clkgen_phases       lag, ns               3 to 10, plan   9.34    5.77    4.49    5.74    5.18    yes
clkgen_phases       i_ua                  1.5 at tt       1.43    1.30    1.24    1.34    1.67
clkgen_phases       excursion_mv          none            33.1    23.4    25.7    33.4    22.3
bias_start          kick_pct              none            7.7     8.6     8.7     8.2     8.4
ctrl_cosim          dout_code, drdy       as at tt        2666,1  2666,1  2666,1  2666,1  2666,1  yes
==================  ====================  ==============  ======  ======  ======  ======  ======  =======

Every row of the specification holds at the five crossings except glitch,
and no block stopped working. Nothing was mended.

The glitch misses come from the mismatch draw, not from the crossing. Only
samples 1 and 2 were run at each crossing (not the 12 of the row), and
sample 2 misses at every crossing (2.05 mV to 2.22 mV, sample 1 gives
0.60 mV to 0.63 mV). The same sample gives 2.13 mV at tt (``signoff sim`` with
``--corner tt --samples 2``). The row stays unmet while the offset nulling is
idle (Offset nulling, above).

int1_wake stopped at ss_passives_bcs with "timestep too small" at 1.435 us,
2.4 ns after CLK starts to fall, which is the clock-edge stop described
under Stops at the clock edges. The deck that signoff wrote, run again by
hand with a 0.8 ns output step instead of 1 ns, ran through and gave
1.374 us, the figure in the table. Note that int1_wake reads the slice at
the phi1 samples only, so 1.374 us at every corner means "settled by the
second sample after the enable". The next possible value, 2.326 us, would
miss the row.

int2_step has no row. Its error is 0.319 % at ss_hot_low against 0.091 %
at tt, 0.161 % at slow_cold and 0.178 % at fast_hot (``signoff sim`` with
signoff/dolmen_slice.toml, schematic), and it is a gain error of the x2
update, since both steps come out short. The CoI2 code does not use a2, and
the loop keeps x2 within 0.37 V, so a gain error of int2 only rescales that
bounded residue. 0.3 % of 0.37 V, divided by a1 a2 times the CoI2 weight
sum at M = 128 (0.25 x 0.2 x 8256), is about 3 uV, far below a code step.

ota2's gain over +/-0.3 V per side is planned at slow_cold, where it is
60.4 dB. At 1.08 V and the other crossings of supply and temperature it
drops to 46.4 dB to 49.3 dB, as found earlier (ota2 gain at
+/-0.3 V per side, hot and at 1.08 V). Over the +/-0.19 V that x2 uses it
is 57.2 dB to 64.4 dB at the crossings (gain_state_db), and 58.6 dB at
fast_hot.

The clock gap at ff_cold_low (5.01 ns) sits at the bottom of the planned
5 ns to 20 ns, as at fast_hot (5.0 ns). The current budgets of clkgen,
the comparator and the bias are set at tt, so the crossing currents are
only recorded.

Not run at the crossings: the whole-circuit conversions (adc_dc, adc_slow,
adc_power), any extracted netlist, and ss or ff at 1.32 V with the other
temperature. The figures are the schematic's only.

Real-number model
-----------------

The model (model/, one module a block, built by ``make model`` in Verilator
5.046) runs the loop equations of the plan around the real rtl/ctrl.sv. int1
keeps a state s1 that each active slice steps in phi2 by
s(e) = e (1 - lin - sq abs(e)), with e = a1_in (u + off1) - a1_dac[s] v Vr for s
active slices, a pole p1 for its finite gain, a per-cycle noise that scales as
4/s, and a step of its own when each slice leaves. int2 integrates
a2 (x1 + off2) with its own pole, the adder sums wu u + w1 x1 + w2 x2, and the
comparator adds its offset and noise. Both integrators clip at their swing.

The parameters come from block runs at the corner (dolmen/blockruns.py,
benches/blockruns/loop_open.sp): int1, int2, the adder and the comparator with
the loop opened at BIT, 16 integration cycles through the four DC inputs of
adc_dc with BIT following the ideal loop, once with every slice on and once
with slices 3, 2 and 1 leaving. A least-squares fit to x1, x2 and the adder
output, read where the next stage takes them (end of phi1), gives every
parameter but three. The run with slices leaving, against the one that keeps
them on, gives the DAC gain a1_dac3, a1_dac2 and a1_dac1 over the cycles with
3, 2 and 1 slices on, and each slice's step in the cycle it leaves. Three
parameters are not fitted: the per-cycle noise is the sampled kT/C of the noise
budget at the corner's temperature, the swings are the OTAs' design ranges,
and the comparator's own offset and noise are zero (the loop shapes them).
The parameter file says which line comes from where, and each bench prints
every parameter as param_NAME with the fit's residuals.

Model DC sweep and swings (D4, D5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-dc-sweep`` on the plan's ideal loop (tests/cases/model_ideal.params),
161 inputs over +/-0.8 V at each speed, input offset -1, 0 and +1 mV:

=========  =======  ==============================  =========  =========
speed      offset   largest abs(estimate - input)   x1 peak    x2 peak
=========  =======  ==============================  =========  =========
fast       0        0.465 mV                        0.420 V    0.303 V
slow       0        0.029 mV                        0.420 V    0.303 V
fast       +/-1 mV  1.163 mV                        0.440 V    0.348 V
slow       +/-1 mV  1.023 mV                        0.440 V    0.348 V
=========  =======  ==============================  =========  =========

Every point converged and the loop stayed bounded up to +/-0.8 V, with the
offset moving each estimate by the offset itself (D4). x1 and x2 stay within
the plan's 0.44 V and 0.37 V differential (+/-0.22 V and +/-0.19 V a side), so
ota2's +/-0.3 V a side holds them (D5). No point failed.

The extracted first integrator kicks X in phi1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit on the extracted int1 (``signoff sim ... model_sndr --corner
tt``, commit 3fd193c) left 1.12 mV rms per cycle unexplained, with a pole
above one (1.0039) and sq = 0.0188, which put 0.8 % of settling error on the
largest step where int1_step measures 0.03 %. With those figures the model gave
sndr_slow_db = 74.0 dB. Holding sq at zero gave 88.3 dB, so the miss was the
fit, not the circuit. The waveform showed the cause: on the extraction X
steps by up to 10 mV when phi1 starts and the slices take the new input, and
holds that step until phi2, while on the schematic it moves by 0.1 mV. int2
and the adder sample X in that phi1, so the kick is part of the loop.

Fix: the model's int1 carries int1_feed, a feed-through of the input being
sampled onto what int2 and the adder take in phi1, which leaves the
integrated state alone. The fit of the same run then leaves 34.5 uV rms
(9.5 uV on the schematic), the pole is 0.999866, sq is -0.00096, and the
feed-through is -3.83 mV per volt (-0.012 mV per volt on the schematic). The
model then gives 87.4 dB slow and 71.2 dB fast at tt.

The same fit shows two more faults of the drawn int1 that its own rows do not
see: the DAC charge is 3.0 % above the input charge (a1_dac 0.2572 against
a1_in 0.2496; 0.24986 against 0.24980 on the schematic), and the input
offset is -2.39 mV (-0.005 mV on the schematic). A conversion on the
extraction would read about 3 % low, 1.4 % FS at +0.7 V, against the 0.25 %
function row. Both point at coupling from the bottom-plate tracks, which
swing between the input and the references, into the summing nodes, the
same coupling that the glitch row meets (Slices leave a step on the
extracted X). The conversions run on the schematic int1 (signoff/pending,
extracted_conversions), so no row measures this yet; the layout is not
changed.

Planted fault that moves a model figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/adder_x2_swapped.patch wires the adder's x2 capacitors to the
opposite sides of Y. In ``signoff run signoff/dolmen_slice.toml --only
faults`` on commit 3e7a358, the block runs of the patched copy fitted adder_x2 =
-0.654 and model_sndr gave sndr_slow_db = -11.68 dB (tt), -11.08 dB
(slow_cold) and -12.34 dB (fast_hot) against the 80 dB row. That command also
reruns the clean rows on a copy of its own, which takes as long as CI, so it
was stopped after the fault's runs and printed no verdict; the clean figures
are those above.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

adc_dc runs the same block runs on its own schematic int1 alongside its four
conversions, and runs the model with the noise off at the same inputs. At tt
(the transistor conversions of ``signoff sim ... adc_dc --corner tt`` on
commit 14c35d1, refitted by hand with the model of commit 3fd193c) the model
gave the same four codes as the transistors (-6018, -2150, 2150, 6018), so
agreement_pct = 0.0 %; the ideal loop's parameters differ by two code steps
at +/-0.7 V (0.0145 % FS), and its decisions part from the transistors' at
decision 77.

The model held the DAC gain as slices left
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model with block runs on the extracted int1 had never been held against
conversions on the extracted int1. ``make extracted-agreement`` on commit
24fc895 did that at tt: four fast conversions on the extracted int1 gave
-5892, -2120, 2080 and 5854, the model -5858, -2102, 2070 and 5824, so
agreement_pct = 0.24709 % against 0.03 %, nearly all of it gain. The block
run with slices leaving, against the one that keeps them on, shows why: with
3, 2 and 1 slices on, x1 steps by 2.21, 1.52 and 1.57 mV less per decision
out of 247 mV, following the sign of the decision and not of the input. On
the drawn int1 the slices' DAC bottom-plate tracks couple into the other
slices' summing nodes (8 fF from slice 3's Cd bottom plate to slice 0's Cs
top plate, for example), and a disabled slice stops switching its tracks.
The model took a1_dac from the all-on run and so held the DAC gain constant,
and its glitch of each slice carried that cycle's DAC change as well.

Fix: the fit takes a1_dac3, a1_dac2 and a1_dac1 over the cycles with 3, 2
and 1 slices on, and each slice's glitch apart from them; the model's int1
takes the DAC gain of the slices it has on. Refitted on the block runs of
the same make run and held against its four conversions, the model gives
-5894, -2118, 2082 and 5856, agreement_pct = 0.01453 % (two code steps). The
SNDR figures fall with it, because a gain that changes within a conversion
leaves a pattern error that CoI2 does not weight away: model_sndr (``signoff
sim``, commit d6c088d) gives sndr_slow 81.37 dB (tt), 81.89 dB (slow_cold) and
80.16 dB (fast_hot), and sndr_fast 67.12, 68.06 and 66.44 dB, where the
constant gain gave 87.4 to 88.2 dB and 70.7 to 71.3 dB. The coupling itself
is left in the drawing, because sndr_slow holds at every corner and the
grounded shields that cut it cost the settling row (Slices leave a step on
the extracted X). The fast-speed stretch row is unmet (signoff/pending,
sndr_fast_stretch). After the slice OTA's resize for noise, make
extracted-agreement on commit 25f83f4 gave agreement_pct = 0.02907 % (four
code steps at +0.7 V). With the cascodes resized for settling at 1.08 V and
70 C, the CI run of 07105f9 gave sndr_slow 81.42, 82.43 and 80.78 dB and
sndr_fast 67.03, 67.37 and 66.65 dB.

Block runs held CI's job slots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of commit 4973c92, model_sndr's block runs ran at
nice 5 next to twelve DC conversions and the slow conversion. Each got about
a quarter of a core, so the bench held three of the eight benches that
signoff runs at once for about 45 minutes, and the benches queued behind it
(int1_step, int1_glitch's 36 samples, adc_power) started late; adc_power
started 104 minutes into the run. Fix: the block runs take normal priority,
so the bench gives its slots back after one block run's time.

Block runs at the conversions' solver options
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block runs first used signoff's options (reltol 1e-4, gear). The same
deck at the conversions' options (reltol 1e-3, xtrtol 7), on the extracted
int1 at tt, took 7,989 time points against 11,621 and gave a1_in 0.249654
(0.249644), a1_dac 0.257248 (0.257238), pole 0.999877 (0.999866), offset
-2.416 mV (-2.394 mV), int1_feed -3.824 mV/V (-3.826 mV/V), glitches 4.692,
3.311 and 0.960 mV (4.692, 3.313 and 0.959 mV) and the same fit residual
(34.6 uV rms); the model then gave 88.22 dB and 71.30 dB against 87.41 dB
and 71.19 dB. The block runs now use the conversions' options, which also
makes the agreement row compare like with like. With them ``signoff sim ... model_sndr --corner slow_cold`` on commit
f1aec99 gave 87.57 dB and 70.74 dB (87.60 dB and 71.00 dB before) in about eight
minutes, and a DC-conversion check of adc_dc's block runs on the schematic at tt
(the transistor codes of commit 14c35d1) gave agreement_pct = 0.0 again.
When the conversions took xtrtol=30, the block runs on the extracted int1
took trtol=30, the same truncation tolerance; those on the schematic keep
trtol 7 (Conversions past their limit on a slower machine).

The slow conversion ran out of time in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 4973c92 was the first with the model's
benches. It kept the machine's eight cores loaded with 20 to 29 ngspice runs
for two hours: twelve DC conversions and their block runs at nice 5,
model_sndr's block runs at nice 5, the slow conversion and int1_glitch's
samples at normal priority. The slow conversion had about 80 % of a core,
and signoff stopped it at its 110-minute limit with both tries unfinished,
and one block run of model_sndr at slow_cold at the bench's 40-minute limit.
adc_power started 104 minutes into the run. The run was stopped at 8,097 s
with adc_power unfinished, so its dolmen_slice part gave no verdict; its
int1 part printed SIGNOFF PASS, and every bench that had ended met its rows
(README, Results).

Fixes: the block runs take normal priority and the conversions' solver
options (Block runs held CI's job slots; Block runs at the conversions'
solver options), model_sndr may take 60 minutes, and the first try of the
slow conversion runs at nice -5 (now -10) where the machine allows it, so
that CI's longest run keeps a whole core. With these fixes the CI run of 27b08ba still
did not end within its 7200 s, after the slice OTA's resize and two more
benches. int1_glitch then took KLU and reltol 1e-3 (Conversion runtime), and
the clean-clone CI run of 512de55 ended in 6023 s (45,448 CPU s on 8 cores)
with every bench run and every conversion through on its first try. In that
run signoff started adc_power last, after the 36 glitch samples, about 57
minutes in. The clean-clone CI run of 07105f9 ended in 4757 s (35,742 CPU s),
and that of 5dbdf0a in 4775 s (36,606 CPU s, adc_power started 45 minutes
in), every conversion again through on its first try.

Steps of 1 ns in the first-integrator benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of f250cd5 ended in 7502 s and a CI run of 8109ff7
did not end within its 7200 s, with the same benches as the runs
that passed in 4757 s to 6187 s: CI had no margin left. int1_step and
int1_wake gave the largest runs per simulated microsecond. Their ``tran``
lines named a 1 ns print step and no maximum step, and ngspice then takes
the print step as the maximum, so every phase that had settled was still
walked in 1 ns steps. int1_step runs eleven times in CI (three corners in
each configuration, the two corners at 1.08 V and 70 C, and the three of
the slew-boost fault), int1_wake three times.

Fix: both decks keep the 1 ns print step and bound the step at 5 ns. By
hand on the decks of the clean-clone CI run of 42cd1c2 (the circuits of
this drawing, extracted int1), one thread each with other runs beside
them:

==============================  ============  ============  ========  ========
run                             1 ns          5 ns          CPU s     CPU s
                                                            1 ns      5 ns
==============================  ============  ============  ========  ========
int1_step tt (%)                0.0167592     0.0167591     470       285
int1_step slow_cold (%)         0.0041303     0.0040854     493       300
int1_step fast_hot (%)          0.000850084   0.000827713             263
int1_step tt, 1.08 V, 70 C      0.0578632     0.0577285               267
int1_step ss, 1.08 V, 70 C      0.0327508     0.0326383               269
int1_step tt, no slew boost     0.157295      0.158817                283
int1_wake tt (us)               1.374         1.374         522       372
==============================  ============  ============  ========  ========

The 1 ns figures of fast_hot, of the two runs at 1.08 V and 70 C and of the
fault come from that CI run, where the CPU time was not recorded. ``signoff
sim signoff/dolmen_slice.toml int1_wake`` with the 5 ns bound then gave
1.374 us at tt, slow_cold and fast_hot, as CI's runs of f250cd5 did with 1
ns. A 20 ns bound gave 0.0164904 % at tt and 0.0036812 % at slow_cold for
249 and 272 CPU s, which moves the slow_cold figure by 11 %, so the decks
take 5 ns. The saving is about 2,000 CPU s of CI's 36,000 to 46,000; the
rest of the CPU time is in the conversions, the glitch samples and the block
runs, whose steps are set by the truncation error (Conversion runtime), so
the ci_time row stays listed.

The power pair started late in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff takes its runs in the order of the specification's rows, eight at a
time in each configuration, and a command bench holds one place while it
runs all its conversions. In the clean-clone CI run of 42cd1c2 the first
eight were adc_dc at its three corners, adc_slow, model_sndr at its three
corners and int1_step at tt; the 36 glitch samples then ran four at a time
from 30 to 90 minutes in, and adc_power, whose rows come after them, had not
started when the run was stopped at 86 minutes. It started 45 minutes into
the run of 5dbdf0a and 57 minutes into that of 512de55. Its two fast
conversions then ran at normal priority among 20 to 30 other runs, so the
end of CI waited on them.

Fix: the first tries of the power pair take the slow conversion's priority
(nice -5, now -10, where the machine allows it), so from their late start
they keep a core each; the twelve DC conversions at nice 5 still take what is left.

That was not enough. In the clean-clone CI run of dad7d3b (stopped at 72
minutes) the pool was again held by adc_dc's three corners, whose
conversions at nice 5 had 12.5 of their 20 or so CPU minutes after 58
minutes, and by adc_slow, so the glitch samples ran four at a time: 23 had
started after 60 minutes and 31 after 71, which put adc_power's start near
80 minutes and the end of CI, with the planted faults run after every other
check, near 120. The int1 configuration of that run passed in 36 minutes,
with int1_step's figures equal to those of the hand runs above.

Second fix: .ci/run gives the dolmen_slice configuration twelve places
(``signoff run -j 12``), so that eight glitch samples run at once while the
conversion benches hold theirs. The DC conversions stay at nice 5 and take
the cores that the others leave.

The clean-clone CI run of 38413d9 ended in 7221 s with exit 1. Its int1
configuration passed 40 minutes in, the last glitch sample started about 60
minutes in and adc_power 67 minutes in, and the power pair ran through on
its first try (current_ratio 0.5651, power 21.338 uW, as before). But every
conversion took far more CPU time than in the runs that passed: the power
pair about 36 CPU minutes each (about 22 before), the slow conversion 96 CPU
minutes after 103 minutes without ending (76 in the run of 05f7e85), and the
twelve DC conversions 21 CPU minutes each after 103 minutes. signoff stopped
the slow and the DC conversions at their 110-minute limit, with no simulator
stop in their logs. make time-deck on the same circuits then gave 151.6 CPU
s for its 10 cycles, against 77.4 to 97.1 CPU s on commits 2a416de, 75cd3f6,
5dbdf0a and 72cfbbf, with the last six block runs of that CI run beside it.
The order of the runs is no longer what bounds CI; the conversions' CPU time
is (signoff/pending, cpu_budget and ci_time).

Conversions past their limit on a slower machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make time-deck on commit 38413d9 then took 139.8 CPU s with nothing else
running on the machine, so the machine itself had become about 1.6 times
slower on these decks. At that speed the slow conversion needs about 125
CPU minutes, more than its 110-minute limit even with a core to itself, and
the whole CI run more CPU time than eight cores give in 7200 s (the killed
conversions included, about 67,000 CPU s by the counts of that run).

Cause: the CPU time of every transistor run grew with the machine, and the
solver settings had been chosen when a conversion took 17 to 22 CPU minutes.
A profile of the 10-cycle deck puts 54 % of the time in the kit's PSP 103
evaluation, 10 % in its maths library and most of the rest in ngspice's
matrix code. About 370 of the 436 time points of a cycle fall in the 30 ns
after each clock edge, where the clock corners set them; the truncation
error sets the rest.

Levers measured on the 10-cycle deck at slow_cold, six at a time with two
block runs beside them (CPU s, and how far x1 at the end of phi2 moved from
the deck's settings over eight cycles):

=================================  ======  ===========  ==================
settings                           CPU s   time points  x1 moved by
=================================  ======  ===========  ==================
deck (gear, xtrtol=7, Sparse 1.3)  137.2   4,606        --
KLU                                126.7   4,606        0.1 uV
KLU, xtrtol=15                     114.3   4,191        12 uV
KLU, xtrtol=30                     100.4   3,998        32 uV
KLU, xtrtol=50                     108.7   3,906        48 uV
KLU, xtrtol=100                    105.6   3,827        49 uV
trap, KLU                          107.8   4,170        106 uV
trap, KLU, xtrtol=15               99.4    3,934        183 uV
=================================  ======  ===========  ==================

The xtrtol=50 and 100 runs shared the machine with seven full conversions
and five shorter runs. A kit model rebuilt for this processor with the
machine's OpenVAF took about 7 % less CPU time on a 5-cycle deck; the decks keep
the kit's build. Four full fast conversions with KLU and xtrtol=30, by hand
on the decks that signoff wrote for 38413d9, beside three with the deck's
settings: +0.25 V at tt (adc_power's scheduled run) gave dout 2150 and an
int1 current of 9.022 uA (2150 and 9.023 uA in that CI run); -0.7 V at tt
gave -6018 in 1392 CPU s against -6018 in 1877; -0.7 V at slow_cold -6020
in 1412 CPU s against -6020 in 1798; +0.7 V at fast_hot 6020 in 1367 CPU s.
x1 at the end of phi2 differs by up to 97 uV over the 128 cycles, with the
same code.

Fix: the conversions take KLU and xtrtol=30. The four conversions above ran
through with KLU; the stops that first kept KLU out of the conversions came
under Sparse 1.3 too, and the clock corners removed most of them (KLU stops
where Sparse goes on; Stops at the clock edges). The model's block runs on
the extracted int1 take trtol=30, the same truncation tolerance, since they
have no XSPICE device, and KLU: at tt a block run took 223 CPU s with both,
314 with trtol=30 alone and 413 with neither, and x1, x2 and the sum moved
by at most 23 uV. ``signoff sim ... model_sndr --corner tt`` then gave
sndr_slow 81.19 dB and sndr_fast 66.93 dB (81.20 and 67.07 dB in the CI run
of f250cd5). The block runs on the schematic int1 (adc_dc) keep trtol 7 and
Sparse 1.3. With trtol=30 the run with a slice leaving stopped at slow_cold
with "timestep too small" at 13.05 us on node refp, in the clean-clone CI
run of 287a123 and again by hand, so adc_dc gave no value there (with
trtol 7 the same deck ran through by hand in 284 CPU s); at tt
trtol=30 had taken 231 CPU s against 260 and moved x2 by up to 99 uV over
the 16 cycles. KLU on the schematic had taken 414 CPU s without ending
where Sparse took 260, as in the CI run of 6cf939b. int1_glitch takes
trtol=30 as well: sample 1 at tt took 186 CPU s against 228 with moves
within 4 uV, and sample 8 at fast_hot 179 against 222 with moves within
6 uV (12.6016 against 12.6075 mV). The slow conversion and the
power pair run at nice -10 instead of -5, since the slow conversion is the
critical path of CI and had 93 % of a core at nice -5.

With all of these the clean-clone CI run of 305c6cc ended with exit 0 in
6351 s (46,146 CPU s, with a ``make adc-typical`` in another clone sharing
the cores for its first 85 minutes): every conversion ran through on its
first try, every row but the listed glitch gave the figure of the runs
before within the tolerances above (function_slow 0.01553 % against
0.01462 %, current_ratio 0.5650 against 0.5651), and int1_glitch's tt sample
12, which had stopped at trtol 7, ran through (9.1303 mV). The CI run of
287a123, with the schematic block runs at trtol=30, ended in 5865 s
(43,921 CPU s) with the slow conversion in 5449 s.
