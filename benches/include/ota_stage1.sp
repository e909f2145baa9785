.subckt ota_stage1 drv vcm sw_in rst ck vdd
* FIRST INTEGRATOR
Vsupply supply 0 {vdd} $ own supply for the current
Rdp drv inp 100
Rdn drv inn 100
Ib1 vdd ib1 10u
Cdacp vg1p 0 200f $ eight DAC cells, the return and their wiring, all cells on this side
Cdacn vg1n 0 200f
XI1 inp inn vg1p vg1n v1p v1n vcm ib1 sw_in rst supply 0 integrator1
L1p v1n vg1p 1e9 $ closes the loop at DC only
L1n v1p vg1n 1e9

* SECOND INTEGRATOR
Ib2 vdd ib2 10u
XI2 v1p v1n vg2p vg2n v2p v2n vcm ib2 0 vdd 0 integrator2
L2p v2n vg2p 1e9
L2n v2p vg2n 1e9

* QUANTIZER
Ibq vdd ibq 10u
XQ v2p v2n ck ibq q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
.ends
