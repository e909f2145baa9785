.subckt ota_stage1 drv sw_in rst cal ret_dump dump_idle dump_target dump_ref ck vdd
* BIAS FROM THE IREF PIN
Xiref iref vdd 0 iref_source
Xbias iref vcm ib1 ib2 ibq vbn vbl vbc vsh vbp vbpc 0 vdd 0 bias

* FIRST INTEGRATOR
Vsupply supply 0 {vdd} $ own supply for the current
Rdp drv inp 100
Rdn drv inn 100
XI1 inp inn vg1p vg1n v1p v1n vcm ib1 sw_in rst supply 0 integrator1
L1p v1n vg1p 1e9 $ closes the loop at DC only
L1n v1p vg1n 1e9

* DAC
* Code 4 (q0 to q3 high) is the nearest to v2 at zero, and it leaves one unit of difference that ota1
* carries at DC. Every trim sits at mid code. Cell 3 stands for the cell under calibration.
Xdac vdd vdd vdd vdd 0 0 0 ck cal
+ dump_idle dump_idle dump_idle dump_target dump_idle dump_idle dump_idle dump_ref
+ cal 0 ret_dump
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ vg1p vg1n vbn vbl vbc vsh vbp vbpc vdd 0 dac

* SECOND INTEGRATOR
XI2 v1p v1n vg2p vg2n v2p v2n vcm ib2 0 vdd 0 integrator2
L2p v2n vg2p 1e9
L2n v2p vg2n 1e9

* QUANTIZER
XQ v2p v2n ck ibq q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
.ends
