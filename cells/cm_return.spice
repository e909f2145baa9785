.subckt cm_return vg1p vg1n ret_cal ret_swap ret_dump vbp vbpc vdd vss
* CONTROL
XMNcal calb ret_cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPcal calb ret_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNswap swapb ret_swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPswap swapb ret_swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNdump dumpb ret_dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdump dumpb ret_dump vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNswap2 swap2 swapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPswap2 swap2 swapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNdump2 dump2 dumpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdump2 dump2 dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNo1 enb calb no_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNo2 no_m dumpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPo1 enb calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPo2 enb dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNen en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPen en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1ga ga swapb ga_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2ga ga_m dumpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1ga ga swapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2ga ga dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1gb gb swap2 gb_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2gb gb_m dumpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1gb gb swap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2gb gb dumpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SOURCES
XMSa sa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCa xa vbpc sa vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSb sb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCb xb vbpc sb vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSc1 sc1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCc1 xc1 vbpc sc1 vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSc2 sc2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCc2 xc2 vbpc sc2 vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSc3 sc3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCc3 xc3 vbpc sc3 vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSc4 sc4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=8 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMCc4 xc4 vbpc sc4 vdd sky130_fd_pr__pfet_01v8_lvt w=22.86 l=0.5 ad=6.6294 as=6.6294 pd=46.3 ps=46.3
XMSh1 sh1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.43 l=8 ad=3.3147 as=3.3147 pd=23.44 ps=23.44
XMCh1 xh1 vbpc sh1 vdd sky130_fd_pr__pfet_01v8_lvt w=11.43 l=0.5 ad=3.3147 as=3.3147 pd=23.44 ps=23.44
XMSh2 sh2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.43 l=8 ad=3.3147 as=3.3147 pd=23.44 ps=23.44
XMCh2 xh2 vbpc sh2 vdd sky130_fd_pr__pfet_01v8_lvt w=11.43 l=0.5 ad=3.3147 as=3.3147 pd=23.44 ps=23.44

* STEERING
XMWap vg1p ga xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWan vg1n gb xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWad vss dumpb xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWbn vg1n ga xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWbp vg1p gb xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWbd vss dumpb xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc1 vg1p enb xc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc1d vss en xc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc2 vg1p enb xc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc2d vss en xc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWh1 vg1p enb xh1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWh1d vss en xh1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc3 vg1n enb xc3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc3d vss en xc3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc4 vg1n enb xc4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWc4d vss en xc4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWh2 vg1n enb xh2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWh2d vss en xh2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* wire est.
Cw_vbp vbp vss 20f
Cw_vbpc vbpc vss 20f
.ends
