.subckt ctsd_modulator inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd vss
* ANALOG CORE
Xcore inp inn vcm iref clk ck q0 q1 q2 q3 q4 q5 q6
+ sw_in int_rst cal ret_swap ret_dump fast dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6
+ vdd vss ctsd_core

* CALIBRATION LOGIC
acal_in [ck rst_n cal_en q3] [d_ck d_rst_n d_cal_en d_q3] calibration_input
alogic [d_ck d_rst_n d_cal_en d_q3]
+ [d_dump7 d_dump6 d_dump5 d_dump4 d_dump3 d_dump2 d_dump1 d_dump0
+  d_done d_fast d_ret_dump d_ret_swap d_cal d_int_rst d_sw_in
+  d_t3_6 d_t3_5 d_t3_4 d_t3_3 d_t3_2 d_t3_1 d_t3_0 d_t2_6 d_t2_5 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0
+  d_t1_6 d_t1_5 d_t1_4 d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_t0_6 d_t0_5 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+  d_t6_6 d_t6_5 d_t6_4 d_t6_3 d_t6_2 d_t6_1 d_t6_0 d_t5_6 d_t5_5 d_t5_4 d_t5_3 d_t5_2 d_t5_1 d_t5_0
+  d_t4_6 d_t4_5 d_t4_4 d_t4_3 d_t4_2 d_t4_1 d_t4_0]
+ calibration_logic
acal_out [d_sw_in d_int_rst d_cal d_ret_swap d_ret_dump d_fast d_done
+ d_dump0 d_dump1 d_dump2 d_dump3 d_dump4 d_dump5 d_dump6 d_dump7
+ d_t0_0 d_t0_1 d_t0_2 d_t0_3 d_t0_4 d_t0_5 d_t0_6 d_t1_0 d_t1_1 d_t1_2 d_t1_3 d_t1_4 d_t1_5 d_t1_6
+ d_t2_0 d_t2_1 d_t2_2 d_t2_3 d_t2_4 d_t2_5 d_t2_6 d_t3_0 d_t3_1 d_t3_2 d_t3_3 d_t3_4 d_t3_5 d_t3_6
+ d_t4_0 d_t4_1 d_t4_2 d_t4_3 d_t4_4 d_t4_5 d_t4_6 d_t5_0 d_t5_1 d_t5_2 d_t5_3 d_t5_4 d_t5_5 d_t5_6
+ d_t6_0 d_t6_1 d_t6_2 d_t6_3 d_t6_4 d_t6_5 d_t6_6]
+ [sw_in int_rst cal ret_swap ret_dump fast done
+ dump0 dump1 dump2 dump3 dump4 dump5 dump6 dump7
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t0_6 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t5_6
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t6_6] calibration_output
.model calibration_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model calibration_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n)
.ends
