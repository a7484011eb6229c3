Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and with small
ideal models, and reported only faults they could show. A second reading of the
plan added two cases (R1 and R2), and the review of the first whole-circuit
build added V1 to V9. P1 to P11 are faults that the project's own runs found
after that, P4 among them from the model's block runs. The table keeps each failing case, its
severity, the fix and the bench or test that covers it. "Not run yet" means the
covering bench or test does not exist or has not been run in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - serious
     - Settling ignored slewing. A +0.7 V input with the DAC at VREFN moves
       about 200 fC per side on each 250 fF Cs, and a class-A folded cascode
       with a 1 uA tail slews for 200 ns to 400 ns, leaving 0.3% to 3% error at
       the end of phi2 (0.1% allowed).
     - ota1 has slew-rate enhancement (adaptive tail) sized from the worst
       charge of 220 fC per side.
     - int1_step at every corner, worst 0.087% at slow_cold (schematic; the
       layout is not drawn yet)
   * - D2
     - serious
     - beta assumed 50 fF at each virtual ground. An input pair sized for
       offset adds 0.25 pF to 0.45 pF, so beta is near 0.6 and 7 tau alone
       exceeds the phase at 70 C.
     - beta is computed from the sized pair's gate capacitance, and gm is set
       at 70 C so slewing plus 7 tau fits in 446 ns.
     - ota1_loop prints beta and tau (0.707 and 34 ns at tt); int1_step at
       fast_hot gives 0.0003%
   * - D3
     - serious
     - The glitch budget left out 1/beta. When the second-to-last slice leaves,
       X keeps 0.71 sigma_os (Cint + Cs + Cp)/Cint, and the 2 mV row fails in
       10% to 40% of mismatch draws.
     - Each slice OTA has an auxiliary nulling pair (gm/90) on 1.60 pF hold
       capacitors per side. It nulls in two reset cycles of every conversion
       and holds the null in between.
     - int1_glitch, 12 seeds (schematic): 0.04 mV to 0.69 mV at tt,
       0.01 mV to 1.35 mV at slow_cold and 0.06 mV to 0.82 mV at fast_hot.
       One seed a corner stops with "timestep too small" in signoff sim
       (two ran through by hand, seed 1 at fast_hot has no figure), so the
       row stays listed
   * - D4
     - serious
     - Full scale equalled the DAC reference, so +/-0.8 V is u = +/-1 where the
       second-order loop is unbounded, and the code error near 0.8 V reaches
       1% FS.
     - A DAC-only capacitor Cd = 0.2 Cs (VCM in phi1) makes the effective
       reference 0.96 V, so 0.8 V sits at 0.83 of it.
     - adc_slow converts +0.79 V on transistors (tt, CI); tests/test_measure.py
       checks the ideal loop at +0.79 V; ``make model-dc-sweep`` runs the model
       over +/-0.8 V at both speeds with +/-1 mV of offset, and every point
       converges within 1.163 mV (design notes, Model DC sweep and swings)
   * - D5
     - serious
     - x2 swung to +/-0.31 V per side near +/-0.7 V, and ota2's PMOS source and
       cascode left saturation at slow_cold.
     - a2 = 0.2 with D4's scaling keeps x2 within +/-0.19 V per side; ota2
       keeps 60 dB over +/-0.3 V per side.
     - adc_dc prints int2_peak_mv (265 mV differential at tt, ``signoff sim``
       on commit 14c35d1); ota2_loop prints the gain over +/-0.3 V per side
       (60.4 dB at slow_cold); the model's DC sweep peaks at 0.440 V (x1) and
       0.348 V (x2) differential with +/-1 mV of offset
   * - D6
     - serious
     - speed and slicing were live levels, so a change mid-conversion rejoined
       stale slices or changed M and the end test.
     - Both pins are registered at the first reset cycle; slice enables fall
       only within a conversion and rise only in reset.
     - ctrl_sim (rtl/tb, Icarus and Verilator) toggles each pin at every
       cycle offset of a fast and a slow conversion: 0 failures
   * - D7
     - serious
     - The CPU budget capped the wrong run, so the transistor benches took over
       45 minutes.
     - One fast conversion is capped at 2.5 CPU minutes at slow_cold; the
       conversions of adc_dc and adc_power run as parallel processes.
     - make time-deck (10-cycle whole-circuit deck): 96.8 CPU s at slow_cold,
       so 21.8 CPU minutes per fast conversion against the 2.5 planned. Not
       met; listed in signoff/pending. The README keeps the CPU tally
   * - D8
     - minor
     - drdy strobed only when dout changed, so a host counting strobes lost a
       sample on a repeated DC input.
     - drdy pulses once per conversion when dout is loaded.
     - ctrl_sim with constant bit streams: one drdy every 131 and every 525
       cycles, 0 failures
   * - D9
     - minor
     - The 0.60 stretch ratio is below the ideal 0.605 that the noise rule
       allows with full-current reset cycles.
     - Recorded as expected to stay unmet unless disabled slices wake late in
       the reset cycles.
     - adc_power current_ratio (stretch row); the optimizer is not built yet
   * - D10
     - minor
     - The 0.03% FS model agreement leaves room for only about 0.2 mV of offset
       that the model does not carry.
     - The model takes the first integrator's offset, settling error, noise and
       glitch from block runs at the same corner.
     - adc_dc agreement_pct (not run yet, the model is not built)
   * - R1
     - serious
     - The offset nulling samples the OTA's wideband noise onto the hold
       capacitors when it ends. That noise is a fixed offset for the whole
       conversion, so CoI2 does not average it. With the virtual grounds
       tied and Cint loading the outputs, the term follows the null loop's
       time constant rather than the hold capacitor: 39 uV per slice at tt
       for a loop that settles in the two fast reset cycles.
     - The null is held on the hold capacitors from one window to the next,
       and Cint leaves the outputs while a slice nulls, so a window only
       corrects drift and the loop can be slow (tau 7.6 us to 9.2 us).
       int1_noise weights the held noise with the real windows, one per
       conversion (design notes, Noise row counted the null as a loop that
       never stops).
     - int1_noise: 13.50 uV at tt, 12.88 uV at slow_cold and 14.57 uV at
       fast_hot (schematic); tests/test_null_noise.py
   * - R2
     - serious
     - The reset cycle in which drdy pulses was not defined. A host that takes
       drdy as "three reset cycles ahead" and changes channel late puts the
       old channel into the first sample (weight 1.55% at M = 128, 25 mV for a
       1.6 V step between channels). Read literally, drdy could also pulse
       after rst_n alone.
     - drdy pulses in the first reset cycle after a completed conversion, never
       after rst_n alone. The input must be settled by the falling edge of
       phi1 in the first integration cycle, R + 0.5 clock periods after drdy
       rises (3.3 us fast, 12.9 us slow).
     - ctrl_sim checks drdy at the first reset cycle of the next conversion
       and none after rst_n alone: 0 failures; the settling rule is in the
       README
   * - V1
     - serious
     - A fast conversion cost 22 to 41 CPU min against the plan's 2.5 (bound 5 until reached), so the converter benches cannot fit in CI with corners and the extracted core.
     - Conversions run with xtrtol=30, KLU and a plain deck; every solver lever was measured on the 10-cycle deck (design notes, Conversion runtime). The clock corners that bound the steps (V2) cost about 15% more Newton iterations and set most of the time points.
     - make time-deck: 17.4 CPU min per fast conversion at slow_cold (schematic, commit 2a416de, with the held null). Not met; listed in signoff/pending (cpu_budget)
   * - V2
     - serious
     - Conversions stop with "timestep too small" just after a clock edge, and a retried conversion can run out of tries.
     - Cause found: the kit's PSP 103 has no Newton limiting and ngspice evaluates OSDI devices at the last iterate, so a long step across a fast edge gives wild iterates that now and then overflow to NaN, from which no retry of the time point recovers. The clock source now bounds the steps with corners every 1 ns from 4 ns to 20 ns after each edge, which removes almost every wild iterate where clkgen's phases change. Corners 1, 0.3 and 0.1 ns before each edge then removed those at the rising clock ramp, and corners every 0.2 ns from 1.6 ns to 3.2 ns after the falling edge most of those in the comparator's regeneration (design notes, Stops at the clock edges). adc_dc retries a stopped conversion with another output step and prints tries.
     - make conversion-census (wild evaluations 39,111 at first, 5,749 with the 1 ns corners, 256 with the committed clock, over four 12-cycle conversions at tt); adc_dc at tt ran its four conversions in one try. The rate of stops left is not measured; listed (conversion_stops)
   * - V3
     - serious
     - CI took about 100 of its 120 minutes.
     - The slow conversion starts first and races two output steps, the DC conversions run at lower priority, both configurations are signed off at once, and the conversions take the schematic of int1 rather than its extraction. xtrtol=7 cut the cost of a conversion by 1.5 where it is used, and xtrtol=30 with KLU by about a quarter more (P11). int1_glitch uses KLU (about 0.75 of Sparse 1.3's CPU time on the extraction), the conversions' reltol of 1e-3 and trtol=30.
     - .ci/run on a clean clone of commit 512de55 took 6023 s (100.4 min) on 8 cores, after the CI run of 27b08ba had not ended within 7200 s; on the slower machine (P11) that of 305c6cc took 6351 s. Not met (60 min); listed (ci_time)
   * - V4
     - serious
     - On a fresh clone make test stopped with "No module named pytest".
     - make builds build/venv with the Python requirements, and the README commands and CI use it.
     - .ci/run on a fresh clone with an empty HOME
   * - V5
     - minor
     - int1_step loaded int1 with stand-in capacitors and switches.
     - int1_step and int1_wake load X with the real int2, adder and comparator, and take their phases from the real clkgen and their bias from the bias block. With those loads the slew boost overshot X, and ota1 was mended (design notes, Slew boost overshot X).
     - int1_step, int1_wake and int1_glitch at tt, slow_cold and fast_hot; int1_glitch also loads X with the real int2, adder and comparator and takes its phases from clkgen
   * - V6
     - minor
     - int1_step, int1_glitch and int1_wake reached their operating point only through the transient fallback.
     - int1_step, int1_wake and int1_glitch set the enable latches, the comparator latch, the hold capacitors and clkgen's PH1 and PH2 by .ic, and say so in the deck; their operating points converge without the transient fallback.
     - the benches' logs at three corners; int1_glitch starts from the held null with its latches and phase lines set by .ic, and its operating point converges without the transient fallback
   * - V7
     - serious
     - A held-out DC input did not convert in any of its three tries.
     - As V2.
     - held-out runs at the next review; not run here
   * - V8
     - minor
     - Each disabled slice still draws about 0.27 uA, which sets the current ratio at 0.635 against 0.605 ideal.
     - None required; a design that cuts it must keep the wake-up row.
     - adc_power current_ratio and the stretch row
   * - V9
     - minor
     - The long-channel delay stage of clkgen kicked its inner nodes to 1.67 V and -0.23 V.
     - The stage is a current-limited inverter into a MIM capacitor with rail-side limiters; clkgen_phases prints the worst excursion of the inner nodes.
     - clkgen_phases: 36.8 mV at tt, 40.3 mV at fast_hot (schematic)
   * - P1
     - serious
     - In one DC conversion at tt and one at fast_hot BIT changed at the rising clock edge after decision 58, so dout and the loop took a decision that the comparator never made.
     - Not a circuit fault. A wild Newton iterate at the start of the rising clock ramp put the latched StrongARM onto its other state within one 0.25 ns step, and the step was accepted. The conversion clock has corners 1, 0.3 and 0.1 ns before each edge, which leave no wild evaluation at the rising edge (design notes, BIT changed at the edge after decision 58).
     - adc_dc at tt with the new clock (``signoff sim`` on commit e9af518, schematic, old schedule): dout equal to the bits in all four conversions, inl 0.0046 %, code error 0.01453 % FS, tries 1. fast_hot runs in CI
   * - P2
     - serious
     - int1_wake read one sample late at fast_hot (2.326 us against 2.0 us), because closing the null ties moved the input common mode and ota1's output common mode followed it by 3.3 mV.
     - The CMFB sense devices XMC1 to XMC4 of ota1 have eight times their W/L, which cuts that step to 1.1 mV at fast_hot (design notes, Wake at fast_hot read one sample late).
     - int1_wake: 1.374 us at tt, slow_cold and fast_hot (``signoff sim`` on commit 1594128, schematic); ota1_loop, int1_step, int1_noise and int1_glitch rerun at tt and fast_hot
   * - P3
     - minor
     - The schedule (23, 63, 91) and (106, 239, 358) came from ideal weights, where the noise of a cycle scales as 4/s. Measured weights rise less, because the X load's share does not depend on the slice count.
     - make schedule picks the table from measured weights: (15, 45, 78) and (72, 177, 299), predicted current ratios 0.563 and 0.562 at a 15.0 % noise rise (design notes, Slicing schedule). The noise weight is an estimate from the slice network in its reset state.
     - tests/test_schedule.py; adc_power and adc_slow run the new table in CI; model_sndr runs the table with the per-cycle noise scaled as 4/s at every corner (sndr_slow and sndr_fast)
   * - P4
     - serious
     - On the extracted int1, X steps by up to 10 mV as phi1 starts and holds the step until phi2, the DAC charge is 3.0 % above the input charge and the input offset is -2.39 mV (block runs at tt; the schematic gives 0.1 mV, 0.03 % and 0.005 mV). A conversion on the extraction would read about 3 % low, 1.4 % FS at +0.7 V.
     - The model carries the phi1 feed-through (int1_feed, -3.83 mV per volt at tt), so its fit leaves 34.5 uV rms instead of 1.12 mV. The layout is not changed: the cause, coupling from the bottom-plate tracks into the summing nodes, is the one that the glitch row meets (design notes, The extracted first integrator kicks X in phi1).
     - model_sndr prints param_a1_in, param_a1_dac, param_int1_offset_v and param_int1_feed at every corner on the extraction; no row measures the gain error, because the conversions run on the schematic (signoff/pending, extracted_conversions)
   * - P5
     - serious
     - The null-enable port was named NULL, which ngspice takes as its global node, so with any other top-level net name no slice left nulling.
     - Port renamed NULL_EN in int1, int1_slice and the layout label.
     - null_port at every corner, extracted int1 and a schematic slice
   * - P6
     - serious
     - The model held the DAC gain constant as slices left, while the drawn int1 loses up to 0.9 % of it, so against extracted conversions agreement was 0.247 % FS.
     - The model takes the DAC gain of each slice count from the block runs.
     - make extracted-agreement (0.0145 % FS at tt); model_sndr at every corner
   * - P7
     - minor
     - The noise row took the schematic's noise gain of 1.2; the extracted top plates give 1.38, and 17.04 uV at ss, 1.08 V, 70 C.
     - ota1 resized: wider tail, larger sources, sinks, cascodes and pair.
     - int1_noise_drawn at 1.08 V and 70 C: 13.56 to 13.87 uV (CI run of 07105f9)
   * - P8
     - serious
     - After the largest step at ss, 1.08 V, 70 C the high output crept into its cascode's triode region (0.078 %, 0.245 % with holds at 0.48 V).
     - Cascodes 8u/1.5u.
     - settling_low_hot: int1_step, extracted, tt and ss at 1.08 V, 70 C
   * - P9
     - minor
     - The documents did not say how long the held null needs after power-up; until it converges, settling misses at ss, 1.08 V, 70 C.
     - Datasheet and README state the start-up.
     - settling_held_low, listed
   * - P10
     - serious
     - The middle of each 80 um nulling device lay 23.1 um from a substrate tie, against the 20 um of the kit's latch-up rule LU.b, which the kit's deck checks only shape by shape.
     - A row of ties faces each nulling device.
     - make int1-ties in make test (dolmen/tie_reach.py)
   * - P11
     - serious
     - On this machine make time-deck took 139.8 CPU s with nothing else running, where the same circuits had taken 77.4 to 97.1 CPU s, so the slow conversion needed about 125 CPU min against its 110-minute limit, and CI as a whole more CPU time than 8 cores give in 7200 s (CI run of 38413d9).
     - Conversions at xtrtol=30 with KLU (same codes, 21 to 26 % less CPU time on full conversions), the block runs on the extracted int1 at trtol=30 with KLU, int1_glitch at trtol=30, and the slow conversion and the power pair at nice -10 (design notes, Conversions past their limit on a slower machine).
     - The clean-clone CI run of 305c6cc: exit 0 in 6351 s, every conversion through on its first try, the slow conversion within its limit; listed while CI exceeds 60 minutes (ci_time, cpu_budget)
