.subckt integrator1 inp inn vg1p vg1n v1p v1n vcm ibias sw_in rst vdd vss
* CONTROL BUFFERS
XMN1 sw_b sw_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 sw_b sw_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 sw_on sw_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 sw_on sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 rst_on rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 rst_on rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT RESISTORS
XRINP inp xp vss sky130_fd_pr__res_high_po w=1.41 l=33.18
XRINN inn xn vss sky130_fd_pr__res_high_po w=1.41 l=33.18
XSWP xp sw_on vg1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ W/L 267, Ron about 210 ohm at ss_cold
XSWN xn sw_on vg1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* FEEDBACK
XRZP v1n zp vss sky130_fd_pr__res_high_po w=1.41 l=17.99
XRZN v1p zn vss sky130_fd_pr__res_high_po w=1.41 l=17.99
XCP0 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP1 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP2 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP3 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP4 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP5 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCP6 zp vg1p sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN0 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN1 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN2 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN3 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN4 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN5 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XCN6 zn vg1n sky130_fd_pr__cap_mim_m3_1 w=28.18 l=28.18
XRSP zp rst_on vg1p vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRSN zn rst_on vg1n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* OP-AMP
XOTA vg1p vg1n v1p v1n vcm ibias vdd vss ota1

* wire est.
Cwvg1p vg1p vss 30f
Cwvg1n vg1n vss 30f
Cwv1p v1p vss 50f
Cwv1n v1n vss 50f
.ends
