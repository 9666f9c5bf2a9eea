* Three-input dynamic comparator

* Logic gates on vdda
.subckt comparator_inverter in out vdda vss wn=0.42 wp=0.84
XP out in vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_inverter

.subckt comparator_nand2 a b out vdda vss wn=0.84 wp=0.84
XPA out a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nand2

.subckt comparator_nand3 a b c out vdda vss wn=1 wp=0.84
XPA out a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC out c vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nand3

.subckt comparator_nor2 a b out vdda vss wn=0.42 wp=1.68
XPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b mid vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nor2

.subckt comparator top_p top_n int1_p int1_n int2_p int2_n clk low_noise residue_off cmp_p cmp_n vdda vss

* Buffer the control inputs
Xclk1 clk clk_b vdda vss comparator_inverter
Xclk2 clk_b evaluate vdda vss comparator_inverter wn=1 wp=2
Xclk3 evaluate evaluate_b vdda vss comparator_inverter wn=1 wp=2
Xln1 low_noise ln_b vdda vss comparator_inverter
Xln2 ln_b ln vdda vss comparator_inverter
Xres1 residue_off residue_on vdda vss comparator_inverter
Xres2 residue_on test vdda vss comparator_inverter

* Stop the tail once either latch has decided
* Two inverters stand between each latch node and the gates whose load depends on the held
* decision, so that the previous decision does not unbalance the next one.
Xbuf_p1 latch_p nset_p_b vdda vss comparator_inverter
Xbuf_p2 nset_p_b nset_p_d vdda vss comparator_inverter
Xbuf_n1 latch_n nset_n_b vdda vss comparator_inverter
Xbuf_n2 nset_n_b nset_n_d vdda vss comparator_inverter
Xbufq_p1 latch_q_p qset_p_b vdda vss comparator_inverter
Xbufq_p2 qset_p_b qset_p vdda vss comparator_inverter
Xbufq_p3 qset_p qset_p_d vdda vss comparator_inverter
Xbufq_n1 latch_q_n qset_n_b vdda vss comparator_inverter
Xbufq_n2 qset_n_b qset_n vdda vss comparator_inverter
Xbufq_n3 qset_n qset_n_d vdda vss comparator_inverter
Xset_p nset_p_d qset_p_d set_p vdda vss comparator_nand2
Xset_n nset_n_d qset_n_d set_n vdda vss comparator_nand2
Xopen set_p set_n open vdda vss comparator_nor2
Xrun1 evaluate open run_b vdda vss comparator_nand2
Xrun2 run_b run vdda vss comparator_inverter wn=0.84 wp=1.68

* Drive the tail switches of each setting
* The fast fingers are off in the low-noise setting, so that all of its current goes to the
* wide fingers, which run nearer weak inversion.
Xgate0 run ln_b gate_sig vdda vss comparator_nand2
Xgate1 run ln_b residue_on gate_res vdda vss comparator_nand3 wn=1 wp=1
Xgate2 run ln gate_sig_ln vdda vss comparator_nand2
Xgate3 run ln residue_on gate_res_ln vdda vss comparator_nand3 wn=1.5 wp=1.5
Xgate4 run test gate_test vdda vss comparator_nand2
Xfast1 evaluate ln_b fast_b vdda vss comparator_nand2
Xfast2 fast_b fast vdda vss comparator_inverter wn=1 wp=2
Xlnsw ln_b ln_switch vdda vss comparator_inverter wn=1 wp=2

* Time the low-noise integration
* The ramp is discharged by a long nfet while clk is high in the low-noise setting. The time
* is shortest at ff and 125 C, where it sets the noise, and longest at ss and -40 C, where
* it sets the decision time.
Xtime1 evaluate ln timer_b vdda vss comparator_nand2
Xtime2 timer_b timer vdda vss comparator_inverter
XMramp_up ramp timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMramp_down ramp timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 13 ns at ff, 1.62 V and 125 C, 20 ns at ss, 1.62 V and -40 C
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xlate ramp timer_b late_slow vdda vss comparator_nor2 wp=0.42
* Sharpen the slow ramp crossing so that the latch tail and reset change together
Xlate1 late_slow late_x vdda vss comparator_inverter
Xlate2 late_x late vdda vss comparator_inverter
Xlate3 late late_b vdda vss comparator_inverter wn=1 wp=2

* Tail capacitor
* It is recharged while clk is low. Its droop during a low-noise decision lowers the tail
* current toward the end of the integration.
XMtail_charge tail evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_0 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1.7 pF each
XMtail_1 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_2 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_3 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_4 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_5 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_6 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_7 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_8 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_9 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_10 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_11 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_12 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_13 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_14 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_15 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_16 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_17 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_18 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_19 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_20 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_21 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_22 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_23 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_tail tail vss 30f $ estimated wire load

* Signal pair, one unit
* Every unit has a fast finger that drives x and a low-noise finger that drives x_ln, each
* on its own common source and tail switch. The switches are long enough to hold the pairs
* near weak inversion but no longer, because the channel charge they pull from the common
* source when they close grows with the square of their length. The n-wells of the fingers
* sit on their common sources.
XMsw_sig_0 cs1 gate_sig tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast tail switch, one unit a finger pair; its length limits the current
XMsw_sig_0_ln cs1_ln gate_sig_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ low-noise tail switch
XMp_sig_0 x_p top_p cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast finger
XMn_sig_0 x_n top_n cs1 cs1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_sig_0_ln x_ln_p top_p cs1_ln cs1_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6 $ low-noise finger, wide for gm/Id near 14 at ff and 125 C
XMn_sig_0_ln x_ln_n top_n cs1_ln cs1_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
* Extra tail switch for the signal pair alone, used in test mode
XMsw_test_0 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_1 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_2 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_3 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First residue pair, three units
XMsw_int1_0 cs3 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int1_0_ln cs3_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int1_1 cs3 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int1_1_ln cs3_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int1_2 cs3 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int1_2_ln cs3_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMp_int1_0 x_p int1_p cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int1_0 x_n int1_n cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int1_1 x_p int1_p cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int1_1 x_n int1_n cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int1_2 x_p int1_p cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int1_2 x_n int1_n cs3 cs3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int1_0_ln x_ln_p int1_p cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int1_0_ln x_ln_n int1_n cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int1_1_ln x_ln_p int1_p cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int1_1_ln x_ln_n int1_n cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int1_2_ln x_ln_p int1_p cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int1_2_ln x_ln_n int1_n cs3_ln cs3_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6

* Second residue pair, twelve units
XMsw_int2_0 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_0_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_1 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_1_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_2 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_2_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_3 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_3_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_4 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_4_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_5 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_5_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_6 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_6_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_7 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_7_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_8 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_8_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_9 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_9_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_10 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_10_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMsw_int2_11 cs12 gate_res tail tail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_11_ln cs12_ln gate_res_ln tail tail sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMp_int2_0 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_0 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_1 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_1 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_2 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_2 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_3 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_3 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_4 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_4 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_5 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_5 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_6 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_6 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_7 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_7 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_8 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_8 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_9 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_9 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_10 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_10 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_11 x_p int2_p cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn_int2_11 x_n int2_n cs12 cs12 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_int2_0_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_0_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_1_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_1_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_2_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_2_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_3_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_3_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_4_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_4_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_5_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_5_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_6_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_6_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_7_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_7_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_8_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_8_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_9_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_9_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_10_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_10_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMp_int2_11_ln x_ln_p int2_p cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6
XMn_int2_11_ln x_ln_n int2_n cs12_ln cs12_ln sky130_fd_pr__pfet_01v8_lvt w=76 l=0.35 ad=22.04 as=22.04 pd=152.6 ps=152.6

* Integrating nodes
* The low-noise capacitors and fingers sit on x_ln, which joins x through its switch while
* low_noise is high. The timer, not the capacitors, ends that integration, so the
* capacitors only keep x low enough for the low-noise fingers to stay in saturation: they
* hold it below 0.45 V at ff, 1.62 V, 125 C and the low capacitor corner, plus 10 %.
XMreset_p x_p evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreset_n x_n evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln_p x_p ln_switch x_ln_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMln_n x_n ln_switch x_ln_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Keep x_ln at vss while it is cut off, so that leakage through the idle low-noise fingers
* does not charge it and kick the inputs through their overlap when it joins x again.
XMln_clear_p x_ln_p ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln_clear_n x_ln_n ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCln_p_0 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_1 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_2 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_3 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_4 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_5 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_6 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_7 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_8 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_9 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_10 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_11 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_p_12 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_0 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_1 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_2 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_3 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_4 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_5 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_6 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_7 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_8 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_9 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_10 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_11 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCln_n_12 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Slow the fast integration so that x stays below the common sources until the latch resolves
XCx_p x_p vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCx_n x_n vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cw_x_p x_p vss 20f $ estimated wire load
Cw_x_n x_n vss 20f $ estimated wire load
Cw_x_ln_p x_ln_p vss 40f $ estimated wire load
Cw_x_ln_n x_ln_n vss 40f $ estimated wire load
Cw_top_p top_p vss 15f $ estimated wire load
Cw_top_n top_n vss 15f $ estimated wire load
Cw_int1_p int1_p vss 15f $ estimated wire load
Cw_int1_n int1_n vss 15f $ estimated wire load
Cw_int2_p int2_p vss 25f $ estimated wire load
Cw_int2_n int2_n vss 25f $ estimated wire load

* Latch stage for the fast and test settings
* An nfet StrongARM on the integrating nodes with its own clocked tail. It resolves once x
* passes the nfet threshold, so the integration ends there.
XMlatch_tail latch_tail fast vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlatch_in_p drain_p x_n latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_in_n drain_n x_p latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_nx_p latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_nx_n latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_px_p latch_p latch_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_px_n latch_n latch_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_reset_p latch_p evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatch_reset_n latch_n evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatch_reset_dp drain_p evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatch_reset_dn drain_n evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Latch stage for the low-noise setting
* A pfet StrongARM fired by the timer. It works at any level of x, so the integration ends
* at the timer at every corner and x stays low enough to keep the low-noise fingers in
* saturation.
XMlatchq_tail latchq_tail late_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlatchq_in_p drainq_p x_p latchq_tail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_in_n drainq_n x_n latchq_tail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_px_p latch_q_p latch_q_n drainq_p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_px_n latch_q_n latch_q_p drainq_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_nx_p latch_q_p latch_q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_nx_n latch_q_n latch_q_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatchq_reset_p latch_q_p late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatchq_reset_n latch_q_n late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatchq_reset_dp drainq_p late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlatchq_reset_dn drainq_n late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Hold the decision through reset
Xsr_p set_n cmp_n cmp_p vdda vss comparator_nor2 wn=1 wp=2
Xsr_n set_p cmp_p cmp_n vdda vss comparator_nor2 wn=1 wp=2

.ends comparator
