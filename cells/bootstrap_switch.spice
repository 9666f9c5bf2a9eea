* Bootstrapped sampling switch

.subckt bootstrap_switch in out sample vdda vss

* Buffer sample
XI1N sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N sample_d sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P sample_d sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pass in to out
XMS in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 kOhm beside the 1 kOhm source, 0.1 nA off at ff 125 C

* Hold vdda across the bootstrap capacitor, top plate on the boosted node
XCB boost bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, over 100 times the main-switch gate

* Charge the capacitor in hold
* The bottom plate is grounded only after ctl has risen, because grounding it while the switch
* still conducts would pull the input down and corrupt the sample.
XMPC boost gate vdda boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate on the switch gate keeps it off while boosted
XMNB1 bottom sample_b bottom_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens first at track start
XMNB2 bottom_mid ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ctl rises only after the gate has fallen

* Connect the capacitor across gate and input in track
XMB in gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPT gate ctl boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the gate pull-down wins at hold
XMXI ctl gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXS ctl sample_b bottom vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost, opens as soon as hold begins
XMXU ctl sample_d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Discharge the gate in hold
XMGP gate vdda gate_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps VDS within vdda, wide so gate_mid never runs ahead of gate
XMGO gate_mid sample_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGU gate_mid sample_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds gate_mid at vdda in track

* Add estimated wire loads
Cw_gate gate vss 1f $ estimated wire load
Cw_boost boost vss 2f $ estimated wire load
Cw_bottom bottom vss 4f $ estimated wire and MIM bottom-plate load

.ends bootstrap_switch
