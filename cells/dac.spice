.subckt dac q0 q1 q2 q3 q4 q5 q6 ck cal dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7 ret_cal ret_swap ret_dump t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 vg1p vg1n vbn vbl vbc vsh vbp vbpc vdd vss
* SOURCE ARRAY
Xarray d0 d1 d2 d3 d4 d5 d6 d7 vbn vss dac_array

* UNIT CELLS
Xcell0 q0 vdd cal dump0 ck t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 d0 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell1 q1 vdd cal dump1 ck t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 d1 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell2 q2 vdd cal dump2 ck t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 d2 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell3 q3 vdd cal dump3 ck t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 d3 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell4 q4 vdd cal dump4 ck t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 d4 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell5 q5 vdd cal dump5 ck t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6 d5 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell
Xcell6 q6 vdd cal dump6 ck t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6 d6 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell

* REFERENCE CELL AT MID CODE
Xcell7 vss vss cal dump7 ck vss vss vss vss vss vss vdd d7 vbn vbl vbc vsh trd vg1p vg1n vdd vss dac_cell

* TRIM DUMP RAIL
* A replica switch and cascode hold trd 10 to 40 mV above each cell's src, so the dump switches conduct at
* ss and -40 C. It carries one unit of its own at two thirds of the cell's density, which the dumped trim
* current moves little.
XMtrw vdd vsh trd_x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrd trd_x vbc trd vss sky130_fd_pr__nfet_01v8_lvt w=8.55 l=1 ad=2.4795 as=2.4795 pd=17.68 ps=17.68
XMtrs trd vbl vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=20 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=4

* RETURN
Xreturn vg1p vg1n ret_cal ret_swap ret_dump vbp vbpc vdd vss cm_return

Cw_vg1p vg1p vss 40f
* wire est.
Cw_vg1n vg1n vss 40f
* wire est.
Cw_vbn vbn vss 100f
* wire est.
Cw_trd trd vss 60f
* wire est.
.ends
