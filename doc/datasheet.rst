dolmen-slice datasheet
======================

dolmen-slice is a second-order incremental delta-sigma ADC for a multiplexed
wearable biopotential recorder, built on IHP SG13G2 with sg13_lv devices,
cap_cmim capacitors and rppd resistors. It converts a ±0.8 V differential
input about 0.6 V in one of two modes, chosen by the ``speed`` pin: 8 kS/s
with 128 integration cycles (fast) or 2 kS/s with 512 (slow), from a 1.2 V
supply and a 1.05 MHz clock. Each conversion starts from reset, so every
output word belongs to one input sample and channels can be switched between
conversions.

The loop is a CIFF (feedforward) modulator with a single-bit quantizer, and
the controller forms the CoI2 output D = Σ (M − k)·v[k] over the M decisions.
The first integrator is cut into four equal slices, each with its own OTA,
sampling capacitor, DAC capacitor and integrating capacitor, joined at the
integrator output. During a conversion the controller switches slices 3, 2
and 1 off at scheduled cycles. CoI2 weights late cycles little, so the noise
that the late cycles gain costs little. The remaining slices keep the
bandwidth and slew of the full integrator. On the extracted int1 the DAC
charge per decision falls slightly as slices leave, by 0.90 %, 0.62 % and
0.64 % with 3, 2 and 1 slices on (model_sndr's block runs at tt, commit
a1277da). Slicing saves about 40 % of the first integrator's current.

Blocks
------

==========  ==================================================================
block       contents
==========  ==================================================================
int1        four slices, each a folded-cascode OTA with slew-rate enhancement,
            continuous-time CMFB and an offset-nulling pair on hold capacitors,
            Cs = 250 fF, Cd = 50 fF and Cint = 1 pF per side, bottom-plate
            transmission-gate switches and a series switch to X
int2        folded-cascode OTA, Cs2 = 80 fF and Cint2 = 400 fF per side
adder       passive switched-capacitor sum of u, x1 and x2 (1 : 8 : 20)
comparator  StrongARM latch and SR latch, strobed as phi1 falls
clkgen      non-overlapping phi1, phi1d, phi2, phi2d and the latch strobe
bias        one reference current per slice and per OTA from IBIAS
ctrl        conversion controller (rtl/ctrl.sv): reset and nulling sequence,
            cycle count, slice enables from the schedule, CoI2 sum
==========  ==================================================================

Pins
----

==============================  =========  ===================================================
pin (analog core, adc)          direction  function
==============================  =========  ===================================================
INP, INN                        in         input, ±0.8 V differential about VCM
VREFP, VREFN                    in         references, 1.0 V and 0.2 V
VCM                             in         common mode, 0.6 V
IBIAS                           in         1 µA sourced into the pin
CLK                             in         1.05 MHz, the high half is phi1
RST_INT, NULL_EN, EN0 to EN3    in         integrator reset, offset nulling, slice enables
BIT                             out        comparator decision
VDD1                            supply     first integrator alone
VDDA, VDDD, VSS                 supply     other analog blocks, clock generator and buffers, ground
==============================  =========  ===================================================

==============================  =========  ===================================================
pin (controller, ctrl)          direction  function
==============================  =========  ===================================================
clk, rst_n                      in         clock, asynchronous reset (active low)
speed                           in         0 fast (M = 128, 3 reset cycles), 1 slow (M = 512, 13)
slicing                         in         1 schedule running, 0 every slice on
bit                             in         comparator decision
int_reset, null_en, slice_en    out        to the analog core through its buffers
dout[18:0], drdy                out        D in two's complement, and its one-cycle strobe
==============================  =========  ===================================================

Operating conditions
--------------------

=====================  ===========================================
supply                 1.08 V to 1.32 V (1.2 V typical)
temperature            0 °C to 70 °C
clock                  1.05 MHz (952 ns)
input                  ±0.8 V differential, 1 kΩ source per side
references             1.0 V and 0.2 V, 100 Ω source each
=====================  ===========================================

The corners are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, resistors,
capacitors and HBTs at wcs) and fast_hot (ff, 1.32 V, 70 °C, bcs).

Operation
---------

A conversion is R reset cycles followed by M integration cycles (131 cycles
fast, 525 slow). speed and slicing are registered at the first reset cycle,
so a change takes effect at the next conversion. In the reset cycles every
slice is on, each slice OTA nulls its offset onto its hold capacitors with
the slice isolated, and the integrators are shorted. dout is loaded and drdy
is high for one clock cycle at the first reset cycle after a completed
conversion. The input estimate is û = 0.96 V · D / (M(M + 1)/2), so the code
step is 0.23 mV at fast speed and 14.6 µV at slow speed.

While rst_n is low, ctrl holds int_reset and null_en high, so with the clock
running every slice nulls without a break. After power-up the held null
converges within about five loop time constants (7.6 µs to 9.2 µs each at
tt, slow_cold and fast_hot, from ``python -m sizing.nulling`` on commit
3d60b27, schematic), that is 40 to 49 clock periods with rst_n held low and
the clock running, or else over 27 to 33 conversions. Until then,
conversions carry the raw slice offsets, and at 1.08 V and 70 °C the first
integrator misses the 0.1 % settling row (0.128 % with ss transistors and the
hold capacitors at 0.48 V, int1_step on the extraction of commit 07105f9;
settling_held_low in signoff/pending).

A multiplexed front end must have the next channel settled by the falling
edge of phi1 in the first integration cycle, R + 0.5 clock periods after
drdy rises (3.3 µs fast, 12.9 µs slow), because that phi1 takes the sample
with the largest weight.

Slicing schedule
----------------

Slices 3, 2 and 1 leave at integration cycles k1, k2 and k3, and slice 0
stays on. The table comes from an exhaustive search over every schedule
(``make schedule``), which keeps the least mean first-integrator current
while the CoI2-weighted noise rises at most 15 % above its all-on value. Its
per-slice current and noise come from block runs of int1 at tt (``make
schedule-weights``, schematic), taken before the slice OTA was resized for
noise and not taken again since.

=====  ===============  ===============================  ==================
speed  k1, k2, k3       predicted current ratio           noise rise
=====  ===============  ===============================  ==================
fast   15, 45, 78       0.563                            15.0 %
slow   72, 177, 299     0.562                            15.0 %
=====  ===============  ===============================  ==================

The current ratio is the mean first-integrator (VDD1) current of a fast
conversion under the schedule against one with every slice on, reset cycles
included; adc_power measures it on transistors at tt (see Performance).

Performance
-----------

Each cell is the worst value at that corner: over the 12 mismatch seeds of
the glitch row, and of the whole-circuit figures at tt alone where the
specification sets them there. The source column says what was simulated:
the schematic, the extracted first integrator (capacitance only) with every
other block as its schematic, or the real-number model with its parameters
from block runs on the named netlist at that corner. The run is named above
the table. Rows that miss are listed with their cause in the project's open
items, and the glitch row misses on the extraction. ``make datasheet-table``
writes the same table from a finished signoff run (its spec/values.csv).

The figures come from the clean-clone CI run of commit 305c6cc (.ci/run with
an empty HOME, SIGNOFF OPEN for signoff/dolmen_slice.toml with the glitch row
open, SIGNOFF PASS for signoff/int1.toml), except where a cell names another
run.

=====================  ===========  ============  ============  ============  ==================================
row (bench)            limit        tt            slow_cold     fast_hot      source
=====================  ===========  ============  ============  ============  ==================================
inl (adc_dc)           <= 0.05 %FS  0.0046        0.0           0.0           schematic int1
function (adc_dc)      <= 0.25 %FS  0.01453       0.0           0.0           schematic int1
agreement (adc_dc)     <= 0.03 %FS  0.0           0.0           0.0           model, block runs on the schematic
function_slow          <= 0.25 %FS  0.01553       not run       not run       schematic int1, tt only by the specification
agreement, extracted   <= 0.03 %FS  0.02907 [4]_  not run       not run       model against the extracted int1
sndr_slow              >= 80 dB     81.19         82.32         80.39         model, block runs on the extracted
sndr_fast (stretch)    >= 70 dB     66.93 unmet   67.66 unmet   66.90 unmet   model, block runs on the extracted
settling (int1_step)   <= 0.1 %     0.0168        0.0041        0.0008        extracted int1
settling, 1.08 V 70 C  <= 0.1 %     0.0577 [6]_   0.0326 [6]_   not run       extracted int1
glitch, 12 seeds       <= 2 mV      9.75 unmet    7.10 unmet    12.60 unmet   extracted int1
noise (int1_noise)     <= 15 uV     11.10         10.49         12.25         schematic, estimate
noise_drawn, 1.08 V    <= 15 uV     13.65 [5]_    13.57 [5]_    13.88 [5]_    extracted top plates, estimate
wakeup (int1_wake)     <= 2 us      1.374         1.374         1.374         schematic
ota1 phase margin      >= 60 deg    73.75         76.23         73.09         schematic
ota1 CM margin         >= 45 deg    81.30         83.97         78.97         schematic
ota2 phase margin      >= 60 deg    90.27         102.28        89.48         schematic
ota2 CM margin         >= 45 deg    88.55         85.76         90.25         schematic
current_ratio          <= 0.70      0.5650 [3]_   not run       not run       schematic
power                  <= 50 uW     21.342 [3]_   not run       not run       schematic and routed controller
null_port              <= 50 mV     0.0035        0.0009        0.0496        extracted int1 and a schematic slice
ctrl_sim failures      0            0             (no corner)                 RTL
ctrl_flow violations   0            0             (no corner)                 routed layout; setup 432.6 ns, hold 0.101 ns at the flow's corners
=====================  ===========  ============  ============  ============  ==================================

.. [3] 9.022 uA scheduled against 15.969 uA all on; 13.494 uW analog and 7.848 uW controller. The schedule's weights were taken before the slice OTA was resized (Slicing schedule).
.. [4] The model with the DAC gain of each slice count and block runs on the extracted int1 against four fast conversions on the extracted int1 (``make extracted-agreement`` on commit 25f83f4: codes -5896, -2120, 2078 and 5850, each in one try). That run had the earlier 8u/1u cascodes in the slice OTA and was not repeated after their resize. On commit 24fc895, before the slice OTA's resize for noise, it gave 0.01453, and the model with one DAC gain 0.24709.
.. [5] noise_drawn runs int1_noise at 1.08 V and 70 °C with the tt, ss and ff transistors of each column, with the noise gain (1.381) and kT/C of the extracted Cs top plates.
.. [6] settling_low_hot of signoff/int1.toml: int1_step at 1.08 V and 70 °C with the tt and ss transistors (and wcs passives for ss).

Model and block runs
~~~~~~~~~~~~~~~~~~~~

The real-number model (model/, Verilator) runs the loop equations around the
controller's own RTL. Its parameters come from block runs of int1, int2, the
adder and the comparator at the corner, with the loop opened at the bit (see
the design notes, Real-number model). On the extracted int1 the block runs
show a DAC charge 3.0 % above the input charge and a -2.39 mV input offset
at tt, where the schematic shows 0.03 % and 0.005 mV, and the DAC charge
per decision falls by 0.62 % to 0.90 % once slices leave. The model takes
the DAC gain of each slice count from the run with slices leaving. Four fast
conversions through the drawn int1 at tt read 2.1 % low at +/-0.7 V (code
error 1.2355 % FS, INL 0.01694 %, ``make extracted-agreement`` on commit
25f83f4). The whole-circuit conversions of the table run on the schematic
int1, so its inl and function figures do not include this.

Curves
------

The curves are drawn by ``make datasheet-plots`` (dolmen/datasheet.py) from
the runs named under each.

.. figure:: curve_spectra.png

   Model spectra of a -6 dBFS sine at both speeds, schedule running, 256
   conversions with the sine in bin 13, parameters from the block runs on
   the extracted int1 at tt (``signoff sim signoff/dolmen_slice.toml
   model_sndr`` on commit d6c088d, which gave 81.37 dB and 67.12 dB at tt).

.. figure:: curve_dc.png

   DC transfer error: the four adc_dc conversions on transistors at tt
   (schematic int1, ``signoff sim`` on commit 14c35d1), and the model's sweep
   over +/-0.8 V with the plan's ideal loop (``make model-dc-sweep``). The
   four-point INL is in the table.

.. figure:: curve_current.png

   First-integrator current per clock cycle through a fast conversion, all
   slices on and schedule running, at tt (``make adc-typical``, schematic,
   ``signoff sim ... adc_power --corner tt`` on commit dc15eb9: 8.854 uA against 15.647 uA, ratio 0.5658).

.. figure:: int1_layout.png

   Layout of the first integrator, 479.6 um by 898.0 um, four slices
   interleaved about a shared core (``make int1-picture``).
