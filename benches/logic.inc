* SAR logic in the converter's benches
* The logic runs in Icarus through d_cosim. Its pins cross bridges with real edges, and every
* control line reaches the analog top level through 1 kOhm, as it would from a logic cell.
* The including deck sets the parameters test_level (0 or vdd) and reset_release (s).

.model sar d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/sar_cosim.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* clock at 8 MHz, 1 ns edges through 50 Ohm
v_clk clk_source 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
r_clk clk_source clk 50

* rst_n and test pins through 1 kOhm
v_rst_n rst_n_source 0 pwl(0 0 {reset_release} 0 {reset_release + 2e-10} {vdd})
r_rst_n rst_n_source rst_n 1k
v_test test_source 0 {test_level}
r_test test_source test 1k

* bridges and logic
abridge_in [clk rst_n test cmp_p cmp_n] [clk_d rst_n_d test_d cmp_p_d cmp_n_d] to_logic
asar [clk_d rst_n_d test_d cmp_p_d cmp_n_d]
+ [sample_d clk_cmp_d low_noise_d phi1_d phi2_d reset_d residue_off_d up_p_8_d up_p_7_d up_p_6_d
+ up_p_5_d up_p_4_d up_p_3_d up_p_2_d up_p_1_d up_p_0_d dn_p_8_d dn_p_7_d dn_p_6_d dn_p_5_d dn_p_4_d
+ dn_p_3_d dn_p_2_d dn_p_1_d dn_p_0_d up_n_8_d up_n_7_d up_n_6_d up_n_5_d up_n_4_d up_n_3_d up_n_2_d
+ up_n_1_d up_n_0_d dn_n_8_d dn_n_7_d dn_n_6_d dn_n_5_d dn_n_4_d dn_n_3_d dn_n_2_d dn_n_1_d dn_n_0_d
+ dout_8_d dout_7_d dout_6_d dout_5_d dout_4_d dout_3_d dout_2_d dout_1_d dout_0_d dvalid_d] sar
abridge_out [sample_d clk_cmp_d low_noise_d phi1_d phi2_d reset_d residue_off_d up_p_8_d up_p_7_d
+ up_p_6_d up_p_5_d up_p_4_d up_p_3_d up_p_2_d up_p_1_d up_p_0_d dn_p_8_d dn_p_7_d dn_p_6_d dn_p_5_d
+ dn_p_4_d dn_p_3_d dn_p_2_d dn_p_1_d dn_p_0_d up_n_8_d up_n_7_d up_n_6_d up_n_5_d up_n_4_d up_n_3_d
+ up_n_2_d up_n_1_d up_n_0_d dn_n_8_d dn_n_7_d dn_n_6_d dn_n_5_d dn_n_4_d dn_n_3_d dn_n_2_d dn_n_1_d
+ dn_n_0_d dout_8_d dout_7_d dout_6_d dout_5_d dout_4_d dout_3_d dout_2_d dout_1_d dout_0_d dvalid_d]
+ [sample_bridge clk_cmp_bridge low_noise_bridge phi1_bridge phi2_bridge reset_bridge
+ residue_off_bridge up_p_8_bridge up_p_7_bridge up_p_6_bridge up_p_5_bridge up_p_4_bridge
+ up_p_3_bridge up_p_2_bridge up_p_1_bridge up_p_0_bridge dn_p_8_bridge dn_p_7_bridge dn_p_6_bridge
+ dn_p_5_bridge dn_p_4_bridge dn_p_3_bridge dn_p_2_bridge dn_p_1_bridge dn_p_0_bridge up_n_8_bridge
+ up_n_7_bridge up_n_6_bridge up_n_5_bridge up_n_4_bridge up_n_3_bridge up_n_2_bridge up_n_1_bridge
+ up_n_0_bridge dn_n_8_bridge dn_n_7_bridge dn_n_6_bridge dn_n_5_bridge dn_n_4_bridge dn_n_3_bridge
+ dn_n_2_bridge dn_n_1_bridge dn_n_0_bridge dout_8_bridge dout_7_bridge dout_6_bridge dout_5_bridge
+ dout_4_bridge dout_3_bridge dout_2_bridge dout_1_bridge dout_0_bridge dvalid_bridge] from_logic

* control lines into the analog top level
r_sample sample_bridge sample 1k
r_clk_cmp clk_cmp_bridge clk_cmp 1k
r_low_noise low_noise_bridge low_noise 1k
r_phi1 phi1_bridge phi1 1k
r_phi2 phi2_bridge phi2 1k
r_reset reset_bridge reset 1k
r_residue_off residue_off_bridge residue_off 1k
r_up_p_8 up_p_8_bridge up_p_8 1k
r_up_p_7 up_p_7_bridge up_p_7 1k
r_up_p_6 up_p_6_bridge up_p_6 1k
r_up_p_5 up_p_5_bridge up_p_5 1k
r_up_p_4 up_p_4_bridge up_p_4 1k
r_up_p_3 up_p_3_bridge up_p_3 1k
r_up_p_2 up_p_2_bridge up_p_2 1k
r_up_p_1 up_p_1_bridge up_p_1 1k
r_up_p_0 up_p_0_bridge up_p_0 1k
r_dn_p_8 dn_p_8_bridge dn_p_8 1k
r_dn_p_7 dn_p_7_bridge dn_p_7 1k
r_dn_p_6 dn_p_6_bridge dn_p_6 1k
r_dn_p_5 dn_p_5_bridge dn_p_5 1k
r_dn_p_4 dn_p_4_bridge dn_p_4 1k
r_dn_p_3 dn_p_3_bridge dn_p_3 1k
r_dn_p_2 dn_p_2_bridge dn_p_2 1k
r_dn_p_1 dn_p_1_bridge dn_p_1 1k
r_dn_p_0 dn_p_0_bridge dn_p_0 1k
r_up_n_8 up_n_8_bridge up_n_8 1k
r_up_n_7 up_n_7_bridge up_n_7 1k
r_up_n_6 up_n_6_bridge up_n_6 1k
r_up_n_5 up_n_5_bridge up_n_5 1k
r_up_n_4 up_n_4_bridge up_n_4 1k
r_up_n_3 up_n_3_bridge up_n_3 1k
r_up_n_2 up_n_2_bridge up_n_2 1k
r_up_n_1 up_n_1_bridge up_n_1 1k
r_up_n_0 up_n_0_bridge up_n_0 1k
r_dn_n_8 dn_n_8_bridge dn_n_8 1k
r_dn_n_7 dn_n_7_bridge dn_n_7 1k
r_dn_n_6 dn_n_6_bridge dn_n_6 1k
r_dn_n_5 dn_n_5_bridge dn_n_5 1k
r_dn_n_4 dn_n_4_bridge dn_n_4 1k
r_dn_n_3 dn_n_3_bridge dn_n_3 1k
r_dn_n_2 dn_n_2_bridge dn_n_2 1k
r_dn_n_1 dn_n_1_bridge dn_n_1 1k
r_dn_n_0 dn_n_0_bridge dn_n_0 1k

* logic input pins on the comparator outputs (estimate)
ccmp_p cmp_p 0 5f
ccmp_n cmp_n 0 5f
