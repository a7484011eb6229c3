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
noise costs little, while the integrator gain, bandwidth and slew of every
remaining slice stay those of the full integrator.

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

RESULTS_TABLE

## Using it

The sign-off tool `signoff` is needed to judge the design (it is installed on
the project's machines; `signoff help` describes it). Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, signoff/pending.

Run the typical whole-circuit conversion (one fast conversion under the
schedule and one with every slice on, with current and power):

    make adc-typical

Run the tests (measurement code, controller testbench in Icarus and
Verilator):

    make test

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
| tests/ | tests of the measurement code |

Python packages are numpy, scipy and matplotlib, as the specification names
them, from requirements.txt.
