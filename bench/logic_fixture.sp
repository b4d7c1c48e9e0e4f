* The logic's outputs come 10 ns after the clock (d_cosim delay). Each deck names the logic's build
* as the model lf_shim: the Icarus build (ivlng, build/rtl/notch_shim.vvp), with the largest time
* step at that delay, or the bridge reports time reversals; or the Verilator build
* (build/rtl/notch_shim_vl.so), which has no time of its own and evaluates the logic at each input
* change, so the step is free.

* ---- clock: d_nand ring, 5 ns each way; a deck may drive clkrun low to stop it ----
vclken clken_a 0 pwl(0 0 10n 0 11n 1)
aclken [clken_a] [clken] lf_abr1
aclkrun clkrun lf_pullup
aclk [clken clkrun clk] clk lf_ring
.model lf_ring d_nand rise_delay=5n fall_delay=5n input_load=0
.model lf_pullup d_pullup load=0

* ---- host's rst_n and conv ----
ahost [rstn_a conv_a] [rstn_d conv_d] lf_abrd

* ---- logic and host counter: one d_cosim instance (its model lf_shim in the deck) ----
ashim [clk rstn_d conv_d trip_d pulse_d bgood_d]
+ [cal_d trim4_d trim3_d trim2_d trim1_d trim0_d run_d start_d ready_d err_d
+  tc4_d tc3_d tc2_d tc1_d tc0_d
+  hc11_d hc10_d hc9_d hc8_d hc7_d hc6_d hc5_d hc4_d hc3_d hc2_d hc1_d hc0_d
+  nc3_d nc2_d nc1_d nc0_d] lf_shim

* ---- logic outputs: dac_bridge, then a kit buffer on vddd ----
adrv [cal_d trim0_d trim1_d trim2_d trim3_d trim4_d run_d start_d]
+    [cal_b trim0_b trim1_b trim2_b trim3_b trim4_b run_b start_b] lf_dbr
xbcal   cal   cal_b   vddd 0 sg13g2_buf_1
xbtrim0 trim0 trim0_b vddd 0 sg13g2_buf_1
xbtrim1 trim1 trim1_b vddd 0 sg13g2_buf_1
xbtrim2 trim2 trim2_b vddd 0 sg13g2_buf_1
xbtrim3 trim3 trim3_b vddd 0 sg13g2_buf_1
xbtrim4 trim4 trim4_b vddd 0 sg13g2_buf_1
xbrun   run   run_b   vddd 0 sg13g2_buf_1
xbstart start start_b vddd 0 sg13g2_buf_1

* ---- IP outputs: receiving kit cell on vddd, 20 fF of wire, adc_bridge ----
xrtrip  trip_l  trip  vddd 0 sg13g2_buf_1
xrpulse pulse_l pulse vddd 0 sg13g2_buf_1
xrbgood bgood_l bgood vddd 0 sg13g2_buf_1
cwtrip  trip  0 20f
cwpulse pulse 0 20f
cwbgood bgood 0 20f
aback [trip_l pulse_l bgood_l] [trip_d pulse_d bgood_d] lf_abrd

* ---- read-outs for .control ----
aread [ready_d err_d tc4_d tc3_d tc2_d tc1_d tc0_d
+      hc11_d hc10_d hc9_d hc8_d hc7_d hc6_d hc5_d hc4_d hc3_d hc2_d hc1_d hc0_d
+      nc3_d nc2_d nc1_d nc0_d]
+     [ready err tc4 tc3 tc2 tc1 tc0
+      hc11 hc10 hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0
+      nc3 nc2 nc1 nc0] lf_dread

* ---- bridge models: one adc threshold, so no x reaches Icarus ----
.model lf_abr1 adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.model lf_abrd adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model lf_dbr dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1e-15
+ t_rise=200p t_fall=200p
.model lf_dread dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15
+ t_rise=1n t_fall=1n
