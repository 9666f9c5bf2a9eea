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

.subckt comparator_nand4 a b c d out vdda vss wn=1.2 wp=0.84
XPA out a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC out c vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPD out d vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XND mid3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nand4

.subckt comparator_nor2 a b out vdda vss wn=0.42 wp=1.68
XPA mid a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b mid vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends comparator_nor2

.subckt comparator top_p top_n int1_p int1_n int2_p int2_n clk low_noise residue_off cmp_p cmp_n vdda vss

* Buffer the control inputs
* evaluate, evaluate_b, timer, late_x and run drive about 50 to 130 fF of wiring each in the
* drawn core, so their drivers are up to four times the minimum.
Xclk1 clk clk_b vdda vss comparator_inverter wn=0.84 wp=1.68
Xclk2 clk_b evaluate vdda vss comparator_inverter wn=2 wp=4
Xclk3 evaluate evaluate_b vdda vss comparator_inverter wn=2 wp=4
Xln1 low_noise ln_b vdda vss comparator_inverter
Xln2 ln_b ln vdda vss comparator_inverter
Xlnsw ln_b ln_switch vdda vss comparator_inverter wn=1 wp=2
Xres1 residue_off residue_on vdda vss comparator_inverter
Xres2 residue_on test vdda vss comparator_inverter

* Stop the tails once the latch has decided
* The NAND reads the latch outputs directly, since its load is the same on both sides and in
* every state at the start of a decision. The set-reset latch sits three inverters away, so that
* its state-dependent load never reaches the latch. The first inverter is minimum; the next two
* grow towards the set-reset latch, which takes about 0.3 ns off the decision at ss.
Xrun1 evaluate out_p out_n run_b vdda vss comparator_nand3 wn=1.5 wp=1
Xrun2 run_b run vdda vss comparator_inverter wn=2 wp=4
Xbuf_p1 out_p set_p_b vdda vss comparator_inverter
Xbuf_p2 set_p_b set_p vdda vss comparator_inverter wn=0.64 wp=1.28
Xbuf_p3 set_p set_p_d vdda vss comparator_inverter wn=1 wp=2
Xbuf_n1 out_n set_n_b vdda vss comparator_inverter
Xbuf_n2 set_n_b set_n vdda vss comparator_inverter wn=0.64 wp=1.28
Xbuf_n3 set_n set_n_d vdda vss comparator_inverter wn=1 wp=2

* Time the integration of the first stage
* The ramp falls from vdda through a long nfet from the start of evaluation. When it crosses the
* NOR threshold, late rises: the first stage's tails open, which freezes x, and the second stage
* starts. The low-noise setting adds the ramp's second capacitor. The delay grows with the
* nfet's falling mobility at 125 C, where the noise is judged, and is shortest at -40 C.
* The drawn ramp carries about as much wiring as capacitor, so the nfet and the low-noise
* capacitor are sized on the extracted core. A slower ramp lets x reach 0.8 V at ff and 125 C,
* where the tail runs dry and the first stage's gain collapses.
Xtime evaluate_b timer vdda vss comparator_inverter wn=1 wp=2
Xlate ramp evaluate_b late_slow vdda vss comparator_nor2 wp=0.42
Xlate1 late_slow late_x vdda vss comparator_inverter wn=1 wp=2
Xlate2 late_x late vdda vss comparator_inverter wn=1 wp=2
XMramp_up ramp timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMramp_down ramp timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 5.5 ns fast and 10 ns low-noise at tt, drawn
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
XMramp_ln ramp ln_b ramp_ln vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMramp_ln_charge ramp_ln ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCramp_ln ramp_ln vss sky130_fd_pr__cap_mim_m3_1 w=4.23 l=4.23 $ the low-noise window, between its noise and its decision time at ss, 1.62 V, 125 C

* Gate the tails of both stages
Xgate_f run ln_b late_x gate_f_b vdda vss comparator_nand3 wn=1.5 wp=1.5
Xgate_res_f run ln_b late_x residue_on gate_res_f vdda vss comparator_nand4 wn=2.4 wp=1.68
Xgate_l run ln late_x gate_l_b vdda vss comparator_nand3 wn=1.5 wp=1.5
Xgate_res_l run ln late_x residue_on gate_res_l vdda vss comparator_nand4 wn=2.4 wp=1.68
Xgate_test run test late_x gate_test vdda vss comparator_nand3
Xgate2_f run late ln_b gate2_f_b vdda vss comparator_nand3 wn=1.5 wp=1.5
Xgate2_l run late ln gate2_l_b vdda vss comparator_nand3 wn=1.5 wp=1.5

* Tail capacitor of the first stage
* Recharged while clk is low. The low-noise setting adds the second bank, which its own device
* keeps at vdda while it is idle, so that joining it moves nothing.
XMtail_charge tail evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ recharges 40 pF within the reset half at ss, -40 C
XMtail_0 vss tail vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1.7 pF
XMtail_ln tail ln_b tail_ln vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_charge tail_ln ln vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail_ln_0 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_1 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_2 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_3 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_4 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_5 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_6 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_7 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_8 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_9 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_10 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_11 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_12 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_13 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_14 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_15 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_16 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_17 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_18 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_19 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_20 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtail_ln_21 vss tail_ln vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Signal pair, one unit
* Every unit is one finger a side on its group's common source, with one tail switch for the
* fast setting and one for the low-noise setting, so that the groups carry currents near the
* ratio 1 : 3 : 12 in both. The fingers are wide for gm/Id near 13 at 125 C in the low-noise
* setting, and their n-wells sit on vdda, which raises the pfet's threshold at ff and 125 C
* so that x can swing further before the fingers leave saturation.
XMsw_sig_0 cs1 gate_f_b tail tail sky130_fd_pr__pfet_01v8_hvt w=0.49 l=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 $ fast tail, about 6 uA a unit at tt, wider for the drawn cs1 (61 fF of wiring against 26 fF a unit on cs12)
XMsw_sig_0_ln cs1 gate_l_b tail tail sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.42 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ low-noise tail, about 60 uA a unit at tt; 1 % over a residue unit, for the noise at ff, 1.62 V, 125 C
XMp_sig_0 x_p top_p cs1 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_sig_0 x_n top_n cs1 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
* Extra tail switches for the signal pair alone, in test mode
XMsw_test_0 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_1 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_2 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_test_3 cs1 gate_test tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* First residue pair, three units
XMsw_int1_0 cs3 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ wider for the drawn cs3 (39 fF of wiring a unit)
XMsw_int1_0_ln cs3 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int1_0 x_p int1_p cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int1_0 x_n int1_n cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int1_1 cs3 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMsw_int1_1_ln cs3 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int1_1 x_p int1_p cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int1_1 x_n int1_n cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int1_2 cs3 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.45 l=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMsw_int1_2_ln cs3 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int1_2 x_p int1_p cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int1_2 x_n int1_n cs3 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32

* Second residue pair, twelve units
XMsw_int2_0 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_0_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_0 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_0 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_1 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_1_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_1 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_1 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_2 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_2_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_2 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_2 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_3 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_3_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_3 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_3 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_4 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_4_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_4 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_4 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_5 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_5_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_5 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_5 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_6 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_6_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_6 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_6 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_7 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_7_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_7 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_7 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_8 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_8_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_8 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_8 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_9 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_9_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_9 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_9 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_10 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_10_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_10 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_10 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMsw_int2_11 cs12 gate_res_f tail tail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_int2_11_ln cs12 gate_res_l tail tail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp_int2_11 x_p int2_p cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32
XMn_int2_11 x_n int2_n cs12 vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=2.32 ps=32

* Join the common sources through reset, and after late in the fast setting
* A large input pulls cs1 down through the finger on the lower top plate. After late in the fast
* setting the join drains cs12 with it, so that cs3 would start the next decision higher and its
* pair would outweigh the signal pair. Joined through reset, the three start every decision that
* follows another from one level, so that each decision keeps its weights. In the sampling phase
* the lower plate's finger drains cs1 faster than the join refills it, so decision 1 starts with
* cs1 lower. Once late has opened the tails, the common sources still hold charge that goes on
* into x. A large input holds the lower top plate's finger in triode, so cs1 rides on that
* side's x, and cs12 alone would lift the other side faster and erase the lead (ff, 1.98 V,
* 125 C). Joined, cs12's charge reaches x mostly through that finger, on the side that already
* leads. The fast setting takes the large inputs; in the low-noise setting, whose residues are
* small, the join after late cut the first stage's gain, so there it closes through reset alone.
* The join stays open in test mode, where cs3 and cs12 are never recharged. The gates pass about
* 0.9 V, where a minimum transmission gate barely conducts at ss, -40 C, 1.62 V. The join opens up
* to 2 ns after the tails start (low-noise setting, ss_cold), and the weights include that overlap.
Xjoin_ln ln_b evaluate_b join_ln vdda vss comparator_nor2 wn=0.42 wp=0.84 $ high while a low-noise decision runs
Xjoin_en residue_off join_ln join_en vdda vss comparator_nor2 wn=1.5 wp=3 $ drives the long net down to the tail rows
Xjoin join_en gate_res_f join_b vdda vss comparator_nand2 wn=0.84 wp=0.84 $ beside the tail rows; gate_res_f is high whenever the fast residue tails are off
XMjoin cs1 join_b cs12 tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 6 kOhm at ss, -40 C, 1.62 V
XMjoin3 cs3 join_b cs12 tail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small on join_b; settles cs3 within the reset half at ss, -40 C

* Integrating nodes of the first stage
* x is reset to vss. The low-noise capacitors sit on x_ln, which is clamped to vss while idle
* and joins x through its switch in the low-noise setting.
XMreset_p x_p evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln_p x_p ln_switch x_ln_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMln_clear_p x_ln_p ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_n x_n evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln_n x_n ln_switch x_ln_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMln_clear_n x_ln_n ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCx_ln_p_0 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 7.5 pF a side with the switch and wire
XCx_ln_p_1 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_2 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_3 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_4 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_5 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_6 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_7 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_p_8 x_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_0 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_1 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_2 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_3 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_4 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_5 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_6 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_7 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCx_ln_n_8 x_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Second stage: a pfet pair on x that charges d from vss
* It starts when late rises, on the x that the first stage left. The pair is large for its
* offset, which reaches the signal pair through the first stage's gain of about 0.27.
XM2_tail_f s2 gate2_f_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2_tail_ln s2 gate2_l_b vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2_p d_p x_p s2 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.75 ad=13.92 as=13.92 pd=3.48 ps=18
XM2_n d_n x_n s2 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.75 ad=13.92 as=13.92 pd=3.48 ps=18
XMd_reset_p d_p evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd_ln_p d_p ln_switch d_ln_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd_ln_clear_p d_ln_p ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCd_ln_p d_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMd_reset_n d_n evaluate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd_ln_n d_n ln_switch d_ln_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd_ln_clear_n d_ln_n ln_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCd_ln_n d_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Latch: an nfet StrongARM on d
* The side whose d is higher pulls its e and then its out down first. e carries a small
* capacitor, because the rising d otherwise lifts it above vdda through the input pair's
* overlap before the pair conducts. The low-noise setting adds e_ln.
XM3_tail s3 evaluate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_p e_p d_p s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_p out_p out_n e_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5_p out_p out_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6_p out_p evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7_p e_p evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCe_p e_p vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMe_ln_p e_p ln_b e_ln_p vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe_ln_charge_p e_ln_p ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe_ln_p e_ln_p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XM3_n e_n d_n s3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4_n out_n out_p e_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5_n out_n out_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6_n out_n evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7_n e_n evaluate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCe_n e_n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMe_ln_n e_n ln_b e_ln_n vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe_ln_charge_n e_ln_n ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe_ln_n e_ln_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Hold the decision through reset
* out_p falls first when top_p is above top_n.
Xsr_p set_n_d cmp_n cmp_p vdda vss comparator_nor2 wn=2 wp=4 $ twice the minimum NOR: the later output rises through two pfets
Xsr_n set_p_d cmp_p cmp_n vdda vss comparator_nor2 wn=2 wp=4

.ends comparator
