.subckt bias iref vcm ib_ota1 ib_ota2 ib_quant vbn vbl vbc vsh vbp vbpc fast vdd vss
* REFERENCE DIODE AND NMOS MIRRORS
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one device, so its whole area counts against the master's mismatch
XMNpm vbpm iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNpc vbpmc iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNrm vbp iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMNrc vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PMOS MASTER
XMPm pm_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 256 um2, because the ladder current sets the outer thresholds
XMPmc vbpm vbpmc pm_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPcb vbpmc vbpmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODED OUTPUTS
XMPo1 o1_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPo1c ib_ota1 vbpmc o1_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPo2 o2_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPo2c ib_ota2 vbpmc o2_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPo3 o3_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPo3c ib_quant vbpmc o3_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPon on_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88.72 l=16 ad=25.73 as=25.73 pd=178.0 ps=178.0 $ 55.4 uA, four units less their trim share
XMPonc vbl vbpmc on_x vdd sky130_fd_pr__pfet_01v8_lvt w=22.18 l=1 ad=6.4322 as=6.4322 pd=44.94 ps=44.94
XMPoc oc_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPocc vbc vbpmc oc_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPos os_x vbpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPosc vsh vbpmc os_x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC GATE LINE
XMgate vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=16
XMNfast fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPfast fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Pseudo-resistor of six long PMOS in weak inversion, biased by a wide replica at 0.15 uA.
* Near 1e10 ohm at every temperature, so the corner with the gate capacitance is well under 100 Hz.
* Wells sit on the diode side, so no junction leaks from the filtered line.
XMNrepa rep_m iref vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNrepb vg_pr iref rep_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMrep vg_pr vg_pr vbl vbl sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMfilt0 pr1 vg_pr vbl vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilt1 pr2 vg_pr pr1 vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilt2 pr3 vg_pr pr2 vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilt3 pr4 vg_pr pr3 vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilt4 pr5 vg_pr pr4 vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilt5 vbn vg_pr pr5 vbl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbypass vbn fastb vbl vbl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCgate vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* CASCODE GATE AND SWITCH RAIL
XMcasb vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMsh2 vsh vsh vsh_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsh1 vsh_m vsh_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCsh vsh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* RETURN GATE LINES
XMPr r_x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPrc vbp vbpc r_x vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPrb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM DIVIDER
XRcm1 vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=300
XRcm2 vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=300
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
* wire est.
Cw_ib_ota1 ib_ota1 vss 20f
Cw_ib_ota2 ib_ota2 vss 20f
Cw_ib_quant ib_quant vss 20f
Cw_vcm vcm vss 50f
Cw_vbc vbc vss 30f
Cw_vbp vbp vss 30f
Cw_vbpc vbpc vss 30f
.ends
