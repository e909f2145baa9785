.subckt dac_cell q f cal dump ck t0 t1 t2 t3 t4 t5 t6 src vbn vbl vbc vsh outp outn vdd vss
* INPUT BUFFERS
XMNq qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPq qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNf fb f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPf fb f vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNcal calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNdump dumpb dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdump dumpb dump vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNck ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPck ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNcal2 cal2 calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPcal2 cal2 calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNck2 ck2 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPck2 ck2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MODE SELECT
XMNselq selb calb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPselq selb cal2 qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNself selb cal2 fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPself selb calb fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RETIMING LATCHES, TRANSPARENT WHILE CK LOW
XMNis la_s ckb selb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPis la_s ck2 selb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl1s sel la_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPl1s sel la_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNl2s selbl sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPl2s selbl sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNfs la_s ck2 selbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPfs la_s ckb selbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNid la_d ckb dumpb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPid la_d ck2 dumpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNl1d dmp la_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPl1d dmp la_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNl2d dmpb dmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPl2d dmpb dmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNfd la_d ck2 dmpb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPfd la_d ckb dmpb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOW-SWING SWITCH DRIVERS
* Pull-downs are weak so that the rising gate leads the falling one (make before break).
XMPagp gp_m selbl vsh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPbgp gp dmp gp_m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNagp gp selbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNbgp gp dmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPagn gn_m sel vsh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPbgn gn dmp gn_m vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNagn gn sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNbgn gn dmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPgd gd dmpb vsh vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNgd gd dmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
