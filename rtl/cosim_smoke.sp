Mode decoder cosimulation smoke test

* Decoder built by vlnggen, run from the build folder
.model decoder d_cosim simulation="./mode_decoder.so"

* Bridges at 3.3 V levels
.model to_digital adc_bridge(in_low=1.0 in_high=2.3)
.model to_analog dac_bridge(out_low=0 out_high=3.3)

* Clock, reset and load
vclk clk 0 PULSE(0 3.3 50n 1n 1n 49n 100n)
vrst rst_n 0 PWL(0 0 120n 0 121n 3.3)
vload load 0 PWL(0 0 220n 0 221n 3.3 320n 3.3 321n 0)

* Code 7 on path A only, raw off
* Code 7 sets every enable of the path, whatever their order, because the
* order within a path is for the modes bench to find, and a fault that
* swaps two enables must reach that bench through this build.
vhigh high 0 3.3
vlow low 0 0

* Inputs in port order, each bus MSB first
aadc [clk rst_n load high high high low high low low low low low low low]
+ [clk_d rst_n_d load_d code2_d code1_d code0_d path_on1_d path_on0_d raw_d
+  mode5_d mode4_d mode3_d mode2_d mode1_d mode0_d] to_digital

adecoder [clk_d rst_n_d load_d code2_d code1_d code0_d path_on1_d path_on0_d raw_d
+  mode5_d mode4_d mode3_d mode2_d mode1_d mode0_d]
+ [en_a2_d en_a1_d en_a0_d en_b2_d en_b1_d en_b0_d] decoder

adac [en_a2_d en_a1_d en_a0_d en_b2_d en_b1_d en_b0_d]
+ [en_a2 en_a1 en_a0 en_b2 en_b1 en_b0] to_analog

.control
tran 1n 600n

* Print the enables after the load
* The names differ from the nodes, since a meas named like a node hides it.
meas tran level_a0 find v(en_a0) at=550n
meas tran level_a1 find v(en_a1) at=550n
meas tran level_a2 find v(en_a2) at=550n
meas tran level_b0 find v(en_b0) at=550n
meas tran level_b1 find v(en_b1) at=550n
meas tran level_b2 find v(en_b2) at=550n
.endc

.end
