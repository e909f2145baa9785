.subckt iref_source iref vdd vss
* BANDGAP STAND-IN
Vbg bg vss 1.2
Vsense bg rs 0
XRref rs vss vss sky130_fd_pr__res_high_po w=1.41 l=520

* OUTPUT MIRROR
Fout vdd iref Vsense 1
Rout vdd iref 1e10
.ends
