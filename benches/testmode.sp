moistureadc test mode: 8 DC levels through the plain 9-bit SAR
* TEST is high from reset, so the residue pairs are off, the integrator is held at VCM and every
* decision is a fast one. The levels run from -0.9 to +0.9 of the 1.2 V full scale, one a frame,
* and change in the guard cycle before the frame that samples them. The post step reads the
* codes and input levels from testmode.dat.

.include $ROOT/cells/adc_analog.spice

* supplies, vref and vcm through 100 Ohm
vvdda vdda 0 {vdd}
vvref vref_source 0 1.2
rvref vref_source vref 100
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* logic, test high
.param test_level={vdd} reset_release=531.25n
.include $ROOT/benches/logic.inc

* DC levels through 1 kOhm each side
v_inp inp_drive 0 pwl( 0 0.060000 2750n 0.060000 2751n 0.214286 4750n 0.214286 4751n 0.368571
+ 6750n 0.368571 6751n 0.522857 8750n 0.522857 8751n 0.677143 10750n 0.677143 10751n 0.831429
+ 12750n 0.831429 12751n 0.985714 14750n 0.985714 14751n 1.140000)
r_inp inp_drive vinp 1k
v_inn inn_drive 0 pwl( 0 1.140000 2750n 1.140000 2751n 0.985714 4750n 0.985714 4751n 0.831429
+ 6750n 0.831429 6751n 0.677143 8750n 0.677143 8751n 0.522857 10750n 0.522857 10751n 0.368571
+ 12750n 0.368571 12751n 0.214286 14750n 0.214286 14751n 0.060000)
r_inn inn_drive vinn 1k

xadc vinp vinn vref vcm sample clk_cmp low_noise residue_off phi1 phi2 reset
+ up_p_8 up_p_7 up_p_6 up_p_5 up_p_4 up_p_3 up_p_2 up_p_1 up_p_0
+ dn_p_8 dn_p_7 dn_p_6 dn_p_5 dn_p_4 dn_p_3 dn_p_2 dn_p_1 dn_p_0
+ up_n_8 up_n_7 up_n_6 up_n_5 up_n_4 up_n_3 up_n_2 up_n_1 up_n_0
+ dn_n_8 dn_n_7 dn_n_6 dn_n_5 dn_n_4 dn_n_3 dn_n_2 dn_n_1 dn_n_0
+ cmp_p cmp_n vdda 0 adc_analog

.save v(sample_bridge) v(dvalid_bridge) v(residue_off_bridge) v(inp_drive) v(inn_drive)
+ v(dout_8_bridge) v(dout_7_bridge) v(dout_6_bridge) v(dout_5_bridge) v(dout_4_bridge)
+ v(dout_3_bridge) v(dout_2_bridge) v(dout_1_bridge) v(dout_0_bridge)

.control
tran 0.1n 17062.5n
linearize 1n
wrdata testmode.dat v(sample_bridge) v(dvalid_bridge) v(residue_off_bridge) v(inp_drive) v(inn_drive)
+ v(dout_8_bridge) v(dout_7_bridge) v(dout_6_bridge) v(dout_5_bridge) v(dout_4_bridge)
+ v(dout_3_bridge) v(dout_2_bridge) v(dout_1_bridge) v(dout_0_bridge)
.endc
.end
