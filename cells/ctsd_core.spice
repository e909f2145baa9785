.subckt ctsd_core inp inn vcm iref clk ck q0 q1 q2 q3 q4 q5 q6
+ sw_in int_rst cal ret_swap ret_dump fast dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6
+ vdd vss
* BIAS
Xbias iref vcm ib_ota1 ib_ota2 ib_quant vbn vbl vbc vsh vbp vbpc fast vdd vss bias

* DAC
Xdac q0 q1 q2 q3 q4 q5 q6 ck cal dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7
+ cal ret_swap ret_dump
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6
+ vg1p vg1n vbn vbl vbc vsh vbp vbpc vdd vss dac

* LOOP FILTER
Xint1 inp inn vg1p vg1n v1p v1n vcm ib_ota1 sw_in int_rst vdd vss integrator1
Xint2 v1p v1n vg2p vg2n v2p v2n vcm ib_ota2 int_rst vdd vss integrator2

* QUANTIZER
Xquant v2p v2n ck ib_quant q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer

* CLOCK
Xclock clk ck vdd vss clockgen
.ends
