.subckt quantizer v2p v2n ck ibias q0 q1 q2 q3 q4 q5 q6 vdd vss
* LADDER
Xladder v2p v2n ibias vbp p1 p2 p3 p4 p5 p6 n1 n2 n3 n4 n5 n6 vdd vss ladder

* COMPARATORS
Xcomp0 v2p n6 ck vbp q0 vdd vss comparator
Xcomp1 p1 n5 ck vbp q1 vdd vss comparator
Xcomp2 p2 n4 ck vbp q2 vdd vss comparator
Xcomp3 p3 n3 ck vbp q3 vdd vss comparator
Xcomp4 p4 n2 ck vbp q4 vdd vss comparator
Xcomp5 p5 n1 ck vbp q5 vdd vss comparator
Xcomp6 p6 v2n ck vbp q6 vdd vss comparator

* WIRE LOADS
* wire est.
Cwp1 p1 vss 10f
Cwp2 p2 vss 10f
Cwp3 p3 vss 10f
Cwp4 p4 vss 10f
Cwp5 p5 vss 10f
Cwp6 p6 vss 10f
Cwn1 n1 vss 10f
Cwn2 n2 vss 10f
Cwn3 n3 vss 10f
Cwn4 n4 vss 10f
Cwn5 n5 vss 10f
Cwn6 n6 vss 10f
Cwvbp vbp vss 50f
Cwq0 q0 vss 20f
Cwq1 q1 vss 20f
Cwq2 q2 vss 20f
Cwq3 q3 vss 20f
Cwq4 q4 vss 20f
Cwq5 q5 vss 20f
Cwq6 q6 vss 20f
.ends
