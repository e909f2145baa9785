.subckt ladder v2p v2n ibias vbp p1 p2 p3 p4 p5 p6 n1 n2 n3 n4 n5 n6 vdd vss
* P STRING
XRP1 v2p p1 vss sky130_fd_pr__res_high_po w=1.41 l=6.324 $ 1.74 kOhm, scaled with v2 by 0.85
XRP2 p1 p2 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRP3 p2 p3 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRP4 p3 p4 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRP5 p4 p5 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRP6 p5 p6 vss sky130_fd_pr__res_high_po w=1.41 l=6.324

* N STRING
XRN1 v2n n1 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRN2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRN3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRN4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRN5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=6.324
XRN6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=6.324

* STRING SINKS
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP p6 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA, small gate to recover fast from kicks
XMSN n6 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* COMPARATOR BIAS
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* wire est.
Cw_ibias ibias vss 20f
Cw_vbp vbp vss 10f
.ends
