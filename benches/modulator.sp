Whole modulator at -3 dBFS, calibration off
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/quantizer.spice
.include cells/dac.spice
.include cells/ctsd_core.spice
.include cells/ctsd_modulator.spice
.include benches/include/iref_source.sp

.param fclk=20e6
.param tclk={1/fclk}
.param codes=512
.param settle=8
.param cycles=1
.param fin={cycles*fclk/codes}
.param amplitude={0.8*0.7079}
* first code of the record: supply ramp, reset, the controller's 72 start-up clocks (the input
* switches close at the last of them), then 8 codes
.param tedge={tclk/2}
.param vstart=0
.param tramp=0.5u
.param trelease=0.6u
.param startup=72
.param tstart={trelease + (startup + 1)*tclk}
.param tstop={tstart + (settle + codes + 1)*tclk}
.csparam tstart_cs={tstart}
.csparam tclk_cs={tclk}
.csparam codes_cs={codes}
.csparam settle_cs={settle}
.csparam cycles_cs={cycles}
.csparam vdd_cs={vdd}
.csparam tedge_cs={tedge}
.csparam tstop_cs={tstop}

* CALIBRATION LOGIC
.model calibration_logic d_cosim simulation="$ROOT/build/cosim/product/calibration_cosim.so"

.include benches/include/ip_stimulus.sp

* INPUT DRIVER
* buffer of the vcm pin; the sine is in phase with the first recorded code
Ecm drive_cm 0 vcm 0 1
Vinp inp_src drive_cm dc 0 sin(0 {amplitude/2} {fin} {tstart + settle*tclk})
Vinn inn_src drive_cm dc 0 sin(0 {-amplitude/2} {fin} {tstart + settle*tclk})
Rinp inp_src inp 100
Rinn inn_src inn 100

* CALIBRATION OFF
Rcal cal_en 0 1k

Xdut inp inn vcm iref clk rst_n cal_en q0 q1 q2 q3 q4 q5 q6 done vdd 0 ctsd_modulator

.include benches/include/whole_ip_options.sp

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(vcm) i(Vsupply)
tran 5n $&tstop_cs
meas tran supply_current avg i(Vsupply) from=$&tstart_cs to=$&tstop_cs
let power_mw = -supply_current * vdd_cs * 1000
echo "power_mw = $&power_mw"
wrdata record.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(vcm)
echo "$&tstart_cs $&tclk_cs $&codes_cs $&settle_cs $&cycles_cs $&vdd_cs $&tedge_cs" > timing.txt
quit
.endc
.end
