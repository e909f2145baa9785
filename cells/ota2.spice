.subckt ota2 inp inn outp outn vcm ibias vdd vss
* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA diode

* INPUT PAIR
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20
XM1 d1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 20 um2 a side for offset
XM2 d1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* FIRST STAGE LOADS
XM3 d1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM4 d1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMK1 d1n ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls d1 down when the pair starves
XMK2 d1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XM5 outp d1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.5 nf=8 ad=16.82 as=21.03 pd=118.3 ps=147.9 $ grown with XM7 at the same Vgs
XM6 outn d1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=116 l=0.5 nf=8 ad=16.82 as=21.03 pd=118.3 ps=147.9
XM7 outp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 $ 400 uA, second pole above the faster UGF
XM8 outn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

* MILLER COMPENSATION
XRCP d1n zp vss sky130_fd_pr__res_high_po w=1.41 l=3.14 $ zero offsets the pole of Rz and the VG load
XRCN d1p zn vss sky130_fd_pr__res_high_po w=1.41 l=3.14
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45 $ 1.10 pF, loaded UGF over 120 MHz at 125 C on 8.3 uA of bias
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45

* COMMON-MODE FEEDBACK
XRSP outp cms vss sky130_fd_pr__res_high_po w=1.41 l=346.17
XRSN outn cms vss sky130_fd_pr__res_high_po w=1.41 l=346.17
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, phase lead for the faster common-mode loop
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMCT ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XM9 cmc cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM10 cmd vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM12 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.5 l=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
XM13 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.5 l=1 ad=5.655 as=5.655 pd=39.58 ps=39.58

* WIRE LOADS
* wire est.
Cw_cmc cmc vss 10f
Cw_tail tail vss 5f
Cw_d1n d1n vss 3f
Cw_d1p d1p vss 3f
.ends
