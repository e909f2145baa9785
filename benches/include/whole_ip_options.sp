* SIMULATOR SETTINGS FOR THE WHOLE IP
* Bypass and a reltol of 1e-3 left a second harmonic near -66 dBc in the transistor records, so
* bypass stays off and reltol is 1e-4. Time steps follow trtol * reltol, so xtrtol of 140 gives the
* steps of trtol 14 at reltol 1e-3 (ngspice cuts trtol to 1 when XSPICE devices are present). A chgtol
* of 1e-12 lets the steps grow on the small digital nodes, which cut the points a clock by a third.
.option klu bypass=0 reltol=1e-4 chgtol=1e-12
.option xtrtol=140
