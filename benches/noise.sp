first integrator input noise with the dac parked at code 7
* Input-referred noise from 100 Hz to 250 kHz is a .noise estimate, because ngspice devices are silent in a transient.
* The integrated totals of ngspice are already rms values.
.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/quantizer.spice
.include cells/dac.spice
.include benches/include/iref_source.sp

Vdd vdd 0 {vdd}

* BIAS FROM THE IREF PIN
Xiref iref vdd 0 iref_source
Xbias iref vcm ib_ota1 ib_ota2 ib_quant vbn vbl vbc vsh vbp vbpc fast vdd 0 bias
Vfast fast 0 0

* DIFFERENTIAL INPUT
* The DC servo centres v1 at the operating point; its time constant of 1e6 s leaves it open in band.
Vdiff vd 0 dc 0 ac 1
Gservo servo 0 v1p v1n 1u
Cservo servo 0 1
* The servo loop also has a false operating point with ota1 at a rail, which Newton found in one
* mismatch sample at ss, -40 C with low passives; a start at the centre avoids it.
.nodeset v(servo)=0 v(v1p)=0.9 v(v1n)=0.9
Ecmp np1 0 vcm 0 1
Voffp np2 np1 0.4
Eservop np3 np2 servo 0 1
Edp np4 np3 vd 0 0.5
Rsp np4 inp 100
Ecmn nn1 0 vcm 0 1
Voffn nn1 nn2 0.4
Eservon nn2 nn3 servo 0 1
Edn nn3 nn4 vd 0 0.5
Rsn nn4 inn 100

* FIRST INTEGRATOR AND DAC AT CODE 7
Xint inp inn vg1p vg1n v1p v1n vcm ib_ota1 vdd 0 vdd 0 integrator1
Xdac vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 vdd 0 0 0
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 0 0 0 0 0 vdd
+ vg1p vg1n vbn vbl vbc vsh vbp vbpc vdd 0 dac

* NEXT STAGES
* The second integrator sits in reset, which closes it at DC, and loads v1 through R2 as it does in
* conversion. The quantizer takes ib_quant with its clock held low.
Xint2 v1p v1n vg2p vg2n v2p v2n vcm ib_ota2 vdd vdd 0 integrator2
Vck ck 0 0
Xquant v2p v2n ck ib_quant q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0

.control
set num_threads=1
op
let v1 = v(v1p) - v(v1n)
echo "v1 at the operating point $&v1"
if abs(v1) > 0.05
  echo "error: v1 is not centred"
  quit 1
end

noise v(v1p, v1n) Vdiff dec 20 100 250k
setplot noise2
let input_uv = inoise_total * 1e6
echo "input_uv = $&input_uv"
.endc
.end
