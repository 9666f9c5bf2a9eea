* moistureadc analog top level
.subckt adc_analog vinp vinn vref vcm sample clk_cmp low_noise residue_off phi1 phi2 reset
+ up_p_8 up_p_7 up_p_6 up_p_5 up_p_4 up_p_3 up_p_2 up_p_1 up_p_0
+ dn_p_8 dn_p_7 dn_p_6 dn_p_5 dn_p_4 dn_p_3 dn_p_2 dn_p_1 dn_p_0
+ up_n_8 up_n_7 up_n_6 up_n_5 up_n_4 up_n_3 up_n_2 up_n_1 up_n_0
+ dn_n_8 dn_n_7 dn_n_6 dn_n_5 dn_n_4 dn_n_3 dn_n_2 dn_n_1 dn_n_0
+ cmp_p cmp_n vdda vss

* input samplers
xsample_p vinp top_p sample vdda vss bootstrap_switch
xsample_n vinn top_n sample vdda vss bootstrap_switch

* array halves
* Each half also takes the input on capacitor 5 while sampling, which brings the span to 1.2 V
xdac_p top_p vinp sample
+ up_p_8 up_p_7 up_p_6 up_p_5 up_p_4 up_p_3 up_p_2 up_p_1 up_p_0
+ dn_p_8 dn_p_7 dn_p_6 dn_p_5 dn_p_4 dn_p_3 dn_p_2 dn_p_1 dn_p_0
+ vref vcm vdda vss cdac
xdac_n top_n vinn sample
+ up_n_8 up_n_7 up_n_6 up_n_5 up_n_4 up_n_3 up_n_2 up_n_1 up_n_0
+ dn_n_8 dn_n_7 dn_n_6 dn_n_5 dn_n_4 dn_n_3 dn_n_2 dn_n_1 dn_n_0
+ vref vcm vdda vss cdac

* comparator and integrator
xcore top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset
+ cmp_p cmp_n vcm vdda vss core
.ends adc_analog
