.subckt dac_cell q f cal dump ck t0 t1 t2 t3 t4 t5 t6 src vbn vbl vbc vsh trd outp outn vdd vss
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
XMcas x vbc src vss sky130_fd_pr__nfet_01v8_lvt w=5.7 l=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMswp outp gp x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswn outn gn x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMswd vdd gd x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM SOURCES
* Bits 6 and 5 switch three equal units as a thermometer code, bits 3 to 0 come from an M-2M ladder.
* Each unit is two copies of the bit 4 leg, and four devices in series give both the length that
* matching needs at 0.1 to 0.2 uA.
XMUAa ua vbl ua_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUAb ua_1 vbl ua_2 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUAc ua_2 vbl ua_3 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUAd ua_3 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUBa ub vbl ub_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUBb ub_1 vbl ub_2 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUBc ub_2 vbl ub_3 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUBd ub_3 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUCa uc vbl uc_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUCb uc_1 vbl uc_2 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUCc uc_2 vbl uc_3 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XMUCd uc_3 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 m=2
XML4a lg4 vbl l4_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML4b l4_1 vbl l4_2 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML4c l4_2 vbl l4_3 vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML4d l4_3 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.99 l=20 ad=0.2871 as=0.2871 pd=2.56 ps=2.56

* The series widths set the ladder total equal to the bit 4 leg and each split to one half at tt.
XMRTa ln3 vbl rt_1 vss sky130_fd_pr__nfet_01v8 w=0.885 l=18 ad=0.2566 as=0.2566 pd=2.35 ps=2.35
XMRTb rt_1 vbl rt_2 vss sky130_fd_pr__nfet_01v8 w=0.885 l=18 ad=0.2566 as=0.2566 pd=2.35 ps=2.35
XMRTc rt_2 vbl vss vss sky130_fd_pr__nfet_01v8 w=0.885 l=18 ad=0.2566 as=0.2566 pd=2.35 ps=2.35
XML3a lg3 vbl l3_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML3b l3_1 vbl ln3 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XMR3 ln2 vbl ln3 vss sky130_fd_pr__nfet_01v8 w=1.02 l=18 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XML2a lg2 vbl l2_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML2b l2_1 vbl ln2 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XMR2 ln1 vbl ln2 vss sky130_fd_pr__nfet_01v8 w=0.995 l=18 ad=0.2885 as=0.2885 pd=2.57 ps=2.57
XML1a lg1 vbl l1_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML1b l1_1 vbl ln1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XMR1 ln0 vbl ln1 vss sky130_fd_pr__nfet_01v8 w=0.955 l=18 ad=0.2769 as=0.2769 pd=2.49 ps=2.49
XML0a lg0 vbl l0_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XML0b l0_1 vbl ln0 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XMLTa trd vbl lt_1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XMLTb lt_1 vbl ln0 vss sky130_fd_pr__nfet_01v8 w=0.99 l=18 ad=0.2871 as=0.2871 pd=2.56 ps=2.56

* TRIM STEERING
* Every leg always conducts, into src or into trd, which sits near src, so no leg drain swings when a
* bit changes. The dump PMOS have their wells on trd and grow with the leg current, because their gate
* sees only trd, about 0.5 V at -40 C.
XMT4n lg4 t4 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4p lg4 t4 trd trd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT3n lg3 t3 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3p lg3 t3 trd trd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2n lg2 t2 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2p lg2 t2 trd trd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1n lg1 t1 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1p lg1 t1 trd trd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT0n lg0 t0 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0p lg0 t0 trd trd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Unit a is on with bit 6 or bit 5, unit b with bit 6 and unit c with both. XMTak and XMTck tie the middle
* nodes of the series pairs when both sides are off, which would otherwise float at DC.
XMTan6 ua t6 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTan5 ua t5 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTap6 ua t6 ua_p trd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTap5 ua_p t5 trd trd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMTak ua_p t5 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTbn ub t6 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTbp ub t6 trd trd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTcn6 uc t6 uc_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTcn5 uc_n t5 src vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTcp6 uc t6 trd trd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTcp5 uc t5 trd trd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTck uc_n t5 trd trd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Cw_x x vss 10f
* wire est.
Cw_src src vss 20f
* wire est.
.ends
