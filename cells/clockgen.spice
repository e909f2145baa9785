.subckt clockgen clk ck vdd vss
* CK DRIVER
* seven comparators, eight DAC latches and their wiring, about 0.25 pF
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16

* wire est.
Cw_ck ck vss 150f
.ends
