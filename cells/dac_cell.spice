.subckt dac_cell q f cal dump ck t0 t1 t2 t3 t4 t5 t6 src vbn vbl vbc vsh outp outn vdd vss
* INPUT BUFFERS
XMNcal calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNck ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPck ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MODE SELECT
XMNselq sel calb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPselq sel cal q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNself sel cal f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPself sel calb f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsel selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsel selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STEERING DECODE
* sp = sel and not dump, sn = not sel and not dump
XMPsp1 sp_m selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPsp2 sp dump sp_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNsp1 sp selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsp2 sp dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsn1 sn_m sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPsn2 sn dump sn_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNsn1 sn sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsn2 sn dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RETIMING LATCHES, TRANSPARENT WHILE CK LOW
* The p and n paths are the same circuit on complementary data, so a step up is the mirror image of a
* step down and the switching error of a cell does not depend on the direction of its step.
* The latched nodes are dynamic for the 25 ns of each high clock phase.
XMNlp lp ckb sp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPlp lp ck sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNyp yp lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPyp yp lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNln ln ckb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPln ln ck sn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNyn yn ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPyn yn ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNld ld ckb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPld ld ck dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNyd yd ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPyd yd ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LOW-SWING SWITCH DRIVERS
* Pull-downs are weak so that the rising gate leads the falling one (make before break).
XMPgp gp yp vsh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNgp gp yp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPgn gn yn vsh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNgn gn yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPgd gd yd vsh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNgd gd yd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE AND STEERING
XMcas x vbc src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswp outp gp x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswn outn gn x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswd vdd gd x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM LADDER
* Equal devices in an M-2M ladder split 0.6 uA in binary steps; the MSB legs are two in series for matching.
* The ladder has its own unfiltered gate line, because its inner nodes would couple noise into the filtered one.
XML6a lm6 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML6b lg6 vbl lm6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR6 ln5 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML5a lm5 vbl ln5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML5b lg5 vbl lm5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR5 ln4 vbl ln5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML4a lm4 vbl ln4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML4b lg4 vbl lm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR4 ln3 vbl ln4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML3a lm3 vbl ln3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML3b lg3 vbl lm3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3 ln2 vbl ln3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML2a lm2 vbl ln2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML2b lg2 vbl lm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2 ln1 vbl ln2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML1a lm1 vbl ln1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML1b lg1 vbl lm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1 ln0 vbl ln1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML0a lm0 vbl ln0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML0b lg0 vbl lm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLta lmt vbl ln0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLtb vdd vbl lmt vss sky130_fd_pr__nfet_01v8 w=0.84 l=18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRIM STEERING
* The trim inputs are static, so each drives its own complementary switch pair directly.
* The PMOS are 1 um long because their leakage at 125 C would flow into src and cancel the low bits.
XMTn0 src t0 lg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp0 vdd t0 lg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn1 src t1 lg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp1 vdd t1 lg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn2 src t2 lg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp2 vdd t2 lg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn3 src t3 lg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp3 vdd t3 lg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn4 src t4 lg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp4 vdd t4 lg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn5 src t5 lg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp5 vdd t5 lg5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTn6 src t6 lg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTp6 vdd t6 lg6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_x x vss 10f
* wire est.
.ends
