.subckt integrator2 v1p v1n vg2p vg2n v2p v2n vcm ibias rst vdd vss
* CONTROL BUFFERS
XMN3 rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 rst_on rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 rst_on rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT RESISTORS
XRINP v1p vg2p vss sky130_fd_pr__res_high_po w=1.41 l=85.64
XRINN v1n vg2n vss sky130_fd_pr__res_high_po w=1.41 l=85.64

* FEEDBACK
XRZP v2n zp vss sky130_fd_pr__res_high_po w=1.41 l=57.13 $ a = 0.79 with v2 scaled by 0.85
XRZN v2p zn vss sky130_fd_pr__res_high_po w=1.41 l=57.13
XCP0 zp vg2p sky130_fd_pr__cap_mim_m3_1 w=33.60 l=33.60 $ b = 0.65, calmer at low RC than 0.80
XCP1 zp vg2p sky130_fd_pr__cap_mim_m3_1 w=33.60 l=33.60
XCN0 zn vg2n sky130_fd_pr__cap_mim_m3_1 w=33.60 l=33.60
XCN1 zn vg2n sky130_fd_pr__cap_mim_m3_1 w=33.60 l=33.60
XRSP zp rst_on vg2p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRSN zn rst_on vg2n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* OP-AMP
XOTA vg2p vg2n v2p v2n vcm ibias vdd vss ota2

* wire est.
Cwvg2p vg2p vss 30f
Cwvg2n vg2n vss 30f
Cwv2p v2p vss 50f
Cwv2n v2n vss 50f
.ends
