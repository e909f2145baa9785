.subckt ota_stage2 drv vcm rst ck vdd
* SECOND INTEGRATOR
Vsupply supply 0 {vdd} $ own supply for the current
Rdp drv v1p 100 $ first integrator output
Rdn drv v1n 100
Ib2 vdd ib2 10u
XI2 v1p v1n vg2p vg2n v2p v2n vcm ib2 rst supply 0 integrator2
L2p v2n vg2p 1e9 $ closes the loop at DC only
L2n v2p vg2n 1e9

* QUANTIZER
Ibq vdd ibq 10u
XQ v2p v2n ck ibq q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
.ends
