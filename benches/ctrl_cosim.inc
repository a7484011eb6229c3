* ctrl co-simulated in Icarus, with inputs CLK RST_N SPEED SLICING BIT and supply VDDD

.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=0.5n
* One threshold, because a ramp through an unknown band gives a clock two posedges (0 to x to 1).
.model ctrl_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} input_load=1f t_rise=0.5n t_fall=0.5n

* Inputs and the controller
ACTRLIN [CLK RST_N SPEED SLICING BIT] [ctrl_clk ctrl_rst_n ctrl_speed ctrl_slicing ctrl_bit] ctrl_in
* d_cosim lists each vector port from its top bit down, as in ctrl_cosim.
ACTRL [ctrl_bit ctrl_slicing ctrl_speed ctrl_rst_n ctrl_clk]
+ [ctrl_drdy ctrl_d18 ctrl_d17 ctrl_d16 ctrl_d15 ctrl_d14 ctrl_d13 ctrl_d12 ctrl_d11 ctrl_d10
+ ctrl_d9 ctrl_d8 ctrl_d7 ctrl_d6 ctrl_d5 ctrl_d4 ctrl_d3 ctrl_d2 ctrl_d1 ctrl_d0
+ ctrl_en3 ctrl_en2 ctrl_en1 ctrl_en0 ctrl_null ctrl_rst] ctrl_logic

* Core-side outputs through transistor buffers
ACTRLOUT [ctrl_rst ctrl_null ctrl_en0 ctrl_en1 ctrl_en2 ctrl_en3]
+ [rst_raw null_raw en0_raw en1_raw en2_raw en3_raw] ctrl_out
XBRST rst_raw RST VDDD 0 ctrlbuf
XBNULL null_raw NULL_EN VDDD 0 ctrlbuf
XBEN0 en0_raw EN0 VDDD 0 ctrlbuf
XBEN1 en1_raw EN1 VDDD 0 ctrlbuf
XBEN2 en2_raw EN2 VDDD 0 ctrlbuf
XBEN3 en3_raw EN3 VDDD 0 ctrlbuf

* Wiring across the core
XCWRST RST 0 cparasitic c=40f
XCWNULL NULL_EN 0 cparasitic c=40f
XCWEN0 EN0 0 cparasitic c=20f
XCWEN1 EN1 0 cparasitic c=20f
XCWEN2 EN2 0 cparasitic c=20f
XCWEN3 EN3 0 cparasitic c=20f

* Result for the bench to read
ACTRLD [ctrl_d0 ctrl_d1 ctrl_d2 ctrl_d3 ctrl_d4 ctrl_d5 ctrl_d6 ctrl_d7 ctrl_d8 ctrl_d9
+ ctrl_d10 ctrl_d11 ctrl_d12 ctrl_d13 ctrl_d14 ctrl_d15 ctrl_d16 ctrl_d17 ctrl_d18 ctrl_drdy]
+ [D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 DRDY] ctrl_out
