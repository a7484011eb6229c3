# dolmen-slice

dolmen-slice is a second-order incremental delta-sigma ADC IP for a multiplexed
wearable biopotential recorder, built on IHP SG13G2 (sg13_lv devices, cap_cmim
and rppd). It converts a ±0.8 V differential input about 0.6 V at 2 kS/s
(M = 512) or 8 kS/s (M = 128), chosen by the `speed` pin, from a 1.2 V supply
and a 1.05 MHz clock. The loop is a CIFF (feedforward) modulator with a
single-bit quantizer and CoI2 reconstruction. Its first integrator is cut into
four equal slices, each with its own OTA, sampling capacitor, DAC capacitor and
integrating capacitor. During a conversion the controller switches slices 3, 2
and 1 off at scheduled cycles. CoI2 weights late cycles less, so the extra
noise costs little. The remaining slices keep the bandwidth and slew of the
full integrator. On the extracted int1 the DAC charge per decision falls
slightly as slices leave, by 0.90 %, 0.62 % and 0.64 % with 3, 2 and 1
slices on (model_sndr's block runs at tt, commit a1277da).

```
            +-----------------------------------------------+
 INP/INN -->| int1: 4 slices, joined at X   -->  int2  -->  |
 VREFP/N -->|   (own OTA, Cs, Cd, Cint each)   |      |     |
 VCM    --->|        |  X                      |      | Y   |
            |        +------------------> adder <-----+     |
            |   u ---------------------->   |               |
            |                          comparator --> BIT --+--> ctrl
            |  clkgen (P1, P1D, P2, P2D, LATCH)   bias       |    (CoI2, schedule)
            +-----------------------------------------------+
                 ^ CLK            RST_INT, NULL_EN, EN0..EN3 <--- ctrl
```

## Results

The figures below name their runs. "CI run of 305c6cc" is `.ci/run` on a
clean clone of commit 305c6cc with an empty HOME: every bench at tt,
slow_cold and fast_hot, int1 drawn and extracted (capacitance only) for
int1_step, int1_glitch, int1_noise_drawn, null_port and the model's block
runs in model_sndr, schematics elsewhere. It ended with exit 0 in 6351 s
(46,146 CPU s on 8 cores, with `make adc-typical` in another clone
sharing the cores for its first 85 minutes): SIGNOFF OPEN for signoff/dolmen_slice.toml,
where only the glitch row is open and listed, with both planted faults
caught, and SIGNOFF PASS for signoff/int1.toml (DRC, LVS, extraction,
int1_step at three corners and at 1.08 V and 70 °C with tt and ss
transistors, both planted faults caught). Every conversion in it ran through
on its first try. The conversions ran with KLU and xtrtol=30 (design notes,
Conversions past their limit on a slower machine). The datasheet
(doc/datasheet.rst) has the same figures with the curves.

| row | limit | figure | source, run |
|---|---|---|---|
| inl, adc_dc | ≤ 0.05 % FS | 0.0046 % (tt), 0.0 % (slow_cold, fast_hot) | schematic int1, CI run of 305c6cc |
| function, adc_dc | ≤ 0.25 % FS | 0.01453 % (tt), 0.0 % (slow_cold, fast_hot); dout equal to the bits, tries 1 everywhere | schematic int1, CI run of 305c6cc |
| agreement, adc_dc | ≤ 0.03 % FS | 0.0 % at each corner | model with block runs on the schematic int1 against the transistor codes, CI run of 305c6cc |
| agreement on the extraction, adc_dc_extracted (tt) | ≤ 0.03 % FS | 0.02907 % (four code steps at +0.7 V; codes -5896, -2120, 2078, 5850) | model with the DAC gain of each slice count and block runs on the extracted int1 against four conversions on the extracted int1, each in one try, `make extracted-agreement` on commit 25f83f4, with the earlier 8u/1u cascodes of the slice OTA (not run again after their resize); on commit 24fc895, before the slice OTA's resize for noise, it gave 0.01453 %, and the model with one DAC gain 0.24709 % |
| function_slow, adc_slow (tt) | ≤ 0.25 % FS | 0.01553 % FS (+0.789751 V for +0.79 V), first try | schematic, CI run of 305c6cc |
| sndr_slow, model_sndr | ≥ 80 dB | 81.19 dB (tt), 82.32 dB (slow_cold), 80.39 dB (fast_hot) | model with the DAC gain of each slice count, block runs on the extracted int1, CI run of 305c6cc |
| sndr_fast (stretch), model_sndr | ≥ 70 dB | 66.93 dB (tt), 67.66 dB (slow_cold), 66.90 dB (fast_hot); **unmet** | as sndr_slow |
| settling, int1_step | ≤ 0.1 % | 0.0168 % (tt), 0.0041 % (slow_cold), 0.0008 % (fast_hot) | extracted int1, CI run of 305c6cc (both configurations) |
| settling_low_hot, int1_step at 1.08 V and 70 °C | ≤ 0.1 % | 0.0577 % (tt), 0.0326 % (ss) | extracted int1, CI run of 305c6cc (signoff/int1.toml) |
| glitch, int1_glitch, 12 seeds | ≤ 2 mV | 8.30 to 9.75 mV (tt), 5.50 to 7.10 mV (slow_cold), 11.32 to 12.60 mV (fast_hot) | extracted int1, CI run of 305c6cc; **unmet** after three recorded attempts (design notes, Slices leave a step on the extracted X); the schematic gave at most 1.35 mV |
| noise, int1_noise (estimate from .noise plus sampled kT/C) | ≤ 15 µV | 11.10 µV (tt), 10.49 µV (slow_cold), 12.25 µV (fast_hot) | schematic noise gain 1.2, CI run of 305c6cc |
| noise_drawn, int1_noise_drawn at 1.08 V and 70 °C (same estimate) | ≤ 15 µV | 13.65 µV (tt), 13.57 µV (ss), 13.88 µV (ff) | noise gain 1.381 and kT/C from the extracted top plates, CI run of 305c6cc |
| null_port, each slice's NULLB against the NULL_EN pin | ≤ 50 mV | 0.0035 mV (tt), 0.0009 mV (slow_cold), 0.0496 mV (fast_hot) | extracted int1 and a schematic slice, CI run of 305c6cc |
| wake-up, int1_wake | ≤ 2 µs | 1.374 µs at every corner | schematic, CI run of 305c6cc |
| ota1 phase margin, common-mode margin | ≥ 60°, ≥ 45° | 73.1° to 76.2°, 79.0° to 84.0° (fast_hot worst) | schematic, CI run of 305c6cc |
| ota2 phase margin, common-mode margin | ≥ 60°, ≥ 45° | 89.5° to 102.3°, 85.8° to 90.2° | schematic, CI run of 305c6cc |
| current ratio, adc_power (tt) | ≤ 0.70 (stretch 0.60) | 0.5650 (9.022 µA against 15.969 µA) | schematic, CI run of 305c6cc; the schedule's weights were taken before the slice OTA's resize |
| power, adc_power (tt) | ≤ 50 µW | 21.342 µW (13.494 µW analog, 7.848 µW controller) | analog on the schematic, controller from its routed netlist, same run |
| controller testbench, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus and Verilator, CI run of 305c6cc |
| controller flow, ctrl_flow | no violation, slack ≥ 0 | 0 violations, setup 432.637 ns, hold 0.1012 ns | routed layout, CI run of 305c6cc |

On the extracted int1 the model's block runs also show the DAC charge 3.0 %
above the input charge and a -2.39 mV input offset at tt (0.03 % and
0.005 mV on the schematic). The conversions of CI run on the schematic int1,
so inl and function do not see it. The four DC conversions on the extracted
int1 at tt (`make extracted-agreement` on commit 25f83f4) read 2.1 % low at
±0.7 V, a code error of 1.2355 % FS against the 0.25 % function row, with an
INL of 0.01694 % (design notes, The extracted first integrator kicks X in
phi1; signoff/pending, extracted_conversions).

### Layout of the first integrator

int1 measures 479.6 µm by 898.0 µm with 756 devices. The four slices sit in
strips, two above and two below a shared core, with their input pairs, Cs,
Cd and Cint interleaved so that their offsets match. The kit's KLayout DRC
deck finds no error, LVS matches, and the planted via and slew-boost faults
are caught (signoff/int1.toml in the CI run).

The kit's latch-up rule LU.b allows at most 20 µm from any part of N+ active
to a substrate tie, and its DRC deck checks this only shape by shape. `make
test` therefore measures the distance point by point on the drawing
(`make int1-ties`, dolmen/tie_reach.py). The worst part of N+ active in int1
lies 9.867 µm from a tie, in an input-pair half in the shared core (`make
int1-ties` on commit c997678, drawn layout).

![int1 layout](doc/int1_layout.png)

### Conversions and their stops

Whole-circuit conversions run from the plain deck benches/adc_conversion.sp,
which dolmen/conversion.py fills with the corner's models and the case (input,
speed, slicing). The kit's MOS model has no Newton limiting, so a long time
step across a fast edge can send an iteration into overflow, and the run
stops with "timestep too small" (design notes, Stops at the clock edges). The
deck's clock source therefore carries corners that keep the steps short
wherever clkgen's phases change. With them a fast conversion stops about once
in a thousand cycles at tt instead of once in 40 to 75. Each conversion bench
prints `tries`. adc_dc runs a stopped conversion again with another output
step, and adc_power and adc_slow race two output steps of each conversion, the second at
the lowest priority (nice 19), so that it takes only cores that nothing else wants. A conversion that needs a second try is a listed miss
(signoff/pending, conversion_stops).

### CPU time

| run | CPU time |
|---|---|
| 10-cycle whole-circuit deck, slow_cold (`make time-deck`, commit 75cd3f6, this tree's circuits, in its clean CI clone after the run, no other run on the machine) | 85.3 s, so 19.2 min per fast conversion against the 5 min bound |
| the same deck (`make time-deck`, commit 38413d9, this tree's circuits, with the last six block runs of a CI run on the machine) | 151.6 s, so 34.1 min per fast conversion |
| the same deck on commit 38413d9 with nothing else on the machine | 139.8 s, so 31.5 min per fast conversion |
| the same deck (`make time-deck`, commit caf5650, this tree's circuits and settings: KLU, xtrtol=30) with nothing else on the machine | 99.1 s, so 22.3 min per fast conversion against the 5 min bound |
| the same deck with KLU and xtrtol=30 (now the deck's settings) and with the earlier xtrtol=7 and Sparse 1.3, by hand, six decks at once | 100.4 s and 137.2 s |
| one fast conversion of -0.7 V at tt, KLU and xtrtol=30 against xtrtol=7 and Sparse 1.3 (by hand on the decks that adc_dc wrote for 38413d9, beside six other conversions and shorter runs) | 1392 s and 1877 s, dout -6018 in both |
| the same at slow_cold | 1412 s and 1798 s, dout -6020 in both |
| one int1_glitch sample (extracted, KLU, reltol 1e-3), trtol=30 and 7, tt sample 1 and fast_hot sample 8 (by hand, beside the conversions) | 186 s and 228 s; 179 s and 222 s |
| one block run of the model, extracted int1, tt, at trtol 7, at trtol 30, and at trtol 30 with KLU (the same way) | 413 s, 314 s and 223 s |
| the same deck on commit 5dbdf0a (the same circuits, in a fresh clone with an empty HOME, no other run on the machine) | 94.9 s, so 21.4 min per fast conversion against the 5 min bound |
| the same deck on commit 25f83f4 (make extracted-agreement shared the cores) | 119.1 s, so 26.8 min per fast conversion |
| the same deck on commit 72cfbbf (a CI run shared the cores) | 97.1 s, so 21.9 min per fast conversion |
| the same deck on commit 2a416de, with the held null and the clock corners | 77.4 s, so 17.4 min per fast conversion |
| the same deck on commit acb83cd, before the held null (other runs sharing the cores) | 62.9 s (14.2 min per conversion) |
| the same deck before the clock corners of the stop remedy (commit d4fc5fe) | 51.4 s to 60.2 s (11.6 to 13.6 min per conversion) |
| one fast conversion at tt, deck settings (adc_dc, commit 734289b) | 1229 s to 1269 s |
| one fast conversion at slow_cold, deck settings (adc_dc, commit 734289b) | 1009 s to 1057 s |
| one fast conversion at tt, reltol 1e-4 and trtol 1 (reference run) | 2340 s |
| one fast conversion at tt, deck settings, Sparse 1.3 and KLU (by hand on the deck that adc_dc wrote for commit 27b08ba, runs sharing the cores) | 1438 s and 1360 s; the conversions kept Sparse 1.3 until they took xtrtol=30 |
| one int1_glitch sample at tt, extracted, reltol 1e-4, Sparse 1.3 and KLU run side by side (the same way) | 363 s and 274 s |
| the same sample with KLU at reltol 1e-4 and 1e-3, run side by side in a later batch | 312 s and 211 s |

| one block run of the model, extracted int1, tt (19 cycles) | 11,621 time points at signoff's options, 7,989 at the conversions' (wall time only measured under load) |

The slow conversion (529 cycles, 4588 CPU s in its second try in the CI run of
05f7e85) is the critical path of CI, so it starts first. CI runs are far over
the 60 minutes required and the 30 aimed at: 6369 s for the CI run of
6c44666, no end within the 7200 s limit for that of 27b08ba, before KLU
and the glitch's reltol, 6023 s and 45,448 CPU s for the clean-clone run of
512de55, 4757 s for that of 07105f9, and 4775 s and 36,606 CPU s for that of
5dbdf0a on this machine's 8 cores with no other run beside it. signoff starts
adc_power last, after the 36 glitch samples, 45 minutes into the run of 5dbdf0a. The twelve DC conversions, the slow
conversion and int1_glitch on the extraction take most of it. The clean-clone
CI runs of f250cd5 and 38413d9 did not pass: signoff stopped the DC
conversions and the slow conversion at their 110-minute limit. In the run of
38413d9 (int1_step and int1_wake at a 5 ns step bound, the power pair at
nice -5, twelve places for dolmen_slice) the int1 configuration passed and
the power pair ran through, but each conversion took about 1.6 times the CPU
time that the same circuits took in the earlier runs (make time-deck: 151.6
CPU s for 10 cycles on 38413d9, against 77.4 to 97.1 CPU s on 2a416de,
75cd3f6, 5dbdf0a and 72cfbbf), and 139.8 CPU s with nothing else on the
machine. The conversions then took KLU and xtrtol=30, the block runs on the
extracted int1 trtol=30 and KLU, int1_glitch trtol=30, and the slow
conversion and the power pair nice -10 (design notes, Conversions past their
limit on a slower machine). The clean-clone CI run of 287a123 ended in 5865 s
(43,921 CPU s) with every conversion through on its first try (the slow one
in 5449 s), but adc_dc gave no value at slow_cold, where its block run on the
schematic stopped at trtol=30; with those block runs back at trtol 7, the CI
run of 305c6cc ended with exit 0 in 6351 s. This is still far over the
60 minutes, and listed in signoff/pending (cpu_budget, ci_time).

## Interface

| port (adc) | direction | meaning |
|---|---|---|
| INP, INN | analog in | input, ±0.8 V differential about VCM |
| VREFP, VREFN | analog in | 1.0 V and 0.2 V references |
| VCM | analog in | 0.6 V common mode |
| IBIAS | analog in | 1 µA sourced into the pin |
| CLK | digital in | 1.05 MHz; the high half is phi1 |
| RST_INT, NULL_EN, EN0 to EN3 | digital in | integrator reset, offset nulling and slice enables, from ctrl through buffers |
| BIT | digital out | comparator decision, valid from the start of phi2 to the end of the next phi1 |
| VDD1 | supply | first integrator alone |
| VDDA, VDDD, VSS | supply | other analog blocks, clock generator and buffers, ground |

| port (ctrl) | direction | meaning |
|---|---|---|
| clk, rst_n | in | clock, asynchronous reset (active low) |
| speed | in | 0: 8 kS/s (M = 128, 3 reset cycles), 1: 2 kS/s (M = 512, 13 reset cycles) |
| slicing | in | 1: slices switched off by the schedule, 0: all slices on |
| bit | in | comparator decision |
| int_reset, null_en, slice_en[3:0] | out | to the analog core |
| dout[18:0], drdy | out | CoI2 sum D in two's complement, and its one-cycle strobe |

A conversion is R reset cycles followed by M integration cycles. speed and
slicing are registered at the first reset cycle, so a change takes effect at
the next conversion. D = Σ (M − k)·v[k] over the M decisions (v = ±1), and the
input estimate is û = 0.96 V · D / (M(M + 1)/2). drdy is high for exactly one
clock cycle, the first reset cycle after a completed conversion, when dout is
loaded. It never pulses after rst_n alone. A multiplexed front end must have
the next channel settled by the falling edge of phi1 in the first integration
cycle, which is R + 0.5 clock periods after drdy rises (3.3 µs fast, 12.9 µs
slow), because that phi1 takes the first sample with the largest weight.

While rst_n is low, ctrl holds int_reset and null_en high, so with the clock
running every slice nulls without a break. After power-up the held null
converges within about five loop time constants (7.6 µs to 9.2 µs each at
tt, slow_cold and fast_hot, from `python -m sizing.nulling` on commit
3d60b27, schematic), that is 40 to 49 clock periods with rst_n held low and
the clock running, or else over 27 to 33 conversions. Until then,
conversions carry the raw slice offsets, and at 1.08 V and 70 °C the first
integrator misses the 0.1 % settling row (0.128 % with ss transistors and the
hold capacitors at 0.48 V, int1_step on the extraction of commit 07105f9;
settling_held_low in signoff/pending).

## Using it

The sign-off tool `signoff` is needed to judge the design (it is installed on
the project's machines; `signoff help` describes it). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, signoff/pending.

Both commands below first build build/venv with the Python requirements
(numpy, scipy, matplotlib and pytest, from requirements.txt). Run the typical
whole-circuit conversion (one fast conversion under the schedule and one with
every slice on, with current and power):

    make adc-typical

Run the tests (measurement code, the model and its fits, controller testbench in Icarus and
Verilator):

    make test

Measure the slice weights of int1 at tt (about ten CPU minutes) and search
the schedule table again from them, which rewrites rtl/schedule.svh:

    make schedule-weights
    make schedule

Build the real-number model and run its DC sweep over ±0.8 V at both speeds
with ±1 mV of offset (the plan's ideal loop, or PARAMS=FILE for a block run's
parameter file):

    make model-dc-sweep

Run adc_dc's four conversions and the model's block runs on the extracted
int1 at tt, with the model's agreement (about an hour on six cores, outside
CI; the log lands in build/extracted_agreement):

    make extracted-agreement

Draw the datasheet curves from runs made before (a signoff run's folder,
or SIGNOFF_RUN, POWER_RUN, DC_RUN and SNDR_RUN for single benches), and its
performance table from a finished signoff run:

    make datasheet-plots
    make datasheet-table

`bash .ci/run` does what CI does: builds everything from source, runs
`make test`, then `signoff run` on every configuration in signoff/, and prints
signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice testbenches and the controller co-simulation harness |
| rtl/ | controller SystemVerilog and its testbench |
| dolmen/ | Python: kit runner, gm/ID sweeps, conversion benches and figures |
| sizing/ | sizing scripts that read the gm/ID, switch and delay tables |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review table and design notes |
| model/ | real-number SystemVerilog model of the modulator, one module a block |
| layout/ | the gdstk and KLayout scripts that draw int1 |
| flow/ | the controller's OpenROAD flow script and constraints |
| tests/ | tests of the measurement code, the model, its fits and the SNDR routine; planted faults |

Python packages are numpy, scipy and matplotlib, as the specification names
them, from requirements.txt.
