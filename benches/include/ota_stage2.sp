.subckt ota_stage2 drv rst ck vdd
* BIAS FROM THE IREF PIN
* ota1 and the DAC are not in this bench, so ib1 and the DAC's lines end at the bias block.
Xiref iref vdd 0 iref_source
Xbias iref vcm ib1 ib2 ibq vbn vbl vbc vsh vbp vbpc 0 vdd 0 bias

* SECOND INTEGRATOR
Vsupply supply 0 {vdd} $ own supply for the current
Rdp drv v1p 100 $ first integrator output
Rdn drv v1n 100
XI2 v1p v1n vg2p vg2n v2p v2n vcm ib2 rst supply 0 integrator2
L2p v2n vg2p 1e9 $ closes the loop at DC only
L2n v2p vg2n 1e9

* QUANTIZER
XQ v2p v2n ck ibq q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
.ends
