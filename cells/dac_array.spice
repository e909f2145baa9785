.subckt dac_array d0 d1 d2 d3 d4 d5 d6 d7 vbn vss
* CELLS 0 TO 6 AND THE REFERENCE 7, FOUR SEGMENTS EACH
XM0a d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM0b d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM0c d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM0d d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 1
XM1a d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM1b d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM1c d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM1d d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 2
XM2a d2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM2b d2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM2c d2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM2d d2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 3
XM3a d3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM3b d3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM3c d3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM3d d3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 4
XM4a d4 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM4b d4 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM4c d4 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM4d d4 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 5
XM5a d5 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM5b d5 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM5c d5 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM5d d5 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 6
XM6a d6 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM6b d6 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM6c d6 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM6d d6 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* CELL 7
XM7a d7 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM7b d7 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM7c d7 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38
XM7d d7 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38

* DUMMY RING
XMDUM vss vss vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=28

* WIRE LOADS
* wire est.
Cw_d0 d0 vss 10f
Cw_d1 d1 vss 10f
Cw_d2 d2 vss 10f
Cw_d3 d3 vss 10f
Cw_d4 d4 vss 10f
Cw_d5 d5 vss 10f
Cw_d6 d6 vss 10f
Cw_d7 d7 vss 10f
.ends
