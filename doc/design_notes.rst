Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and its fix. Figures name the bench and corner that gave them.

Op-amps and integrators
-----------------------

Op-amp stuck at the rails at DC
   The first operating point put both outputs at 0 V with the input pair
   starved. With VG following the output (reset with the input open) the
   common-mode path through the pair is positive. We gave the common-mode
   feedback the whole first-stage load and added a 2 uA pull-down on each
   first-stage node, so the pair cannot stay off.

Output common mode 45 mV off
   The CMFB diode-to-load current ratio did not match the pair current. The
   diode width was resized for an exact 122.5 uA to 50 uA ratio.

Input switch resistance above plan
   Body effect lifts the lvt threshold to 0.79 V at ss_cold with the source at
   0.85 V, so Ron is 219 ohm at -40 C (ota1 bench, ss_cold). The switch stays at
   the virtual-ground end, where its Vgs is fixed, so Ron is large but constant.
   It is counted in Rin: 11.32 kOhm of poly plus the switch gives 11.40 kOhm at
   tt.

Phase margin lost in calibration and reset
   Rz1 with the 0.42 pF on VG1 makes a pole near 60 MHz in the feedback path,
   which cost 53 degrees at 80 MHz (40 to 49 degrees of margin at 125 C). We
   raised Cc to 2.4 pF and set the nulling resistor near 1 kOhm, whose zero
   offsets that pole. Above 2 kOhm the loop gain flattens above 1 and the UGF is
   undefined.

Measure lines read as figures
   ngspice prints every measure as ``name = value``, which the sign-off tool
   takes as a figure. The op-amp bench sends its measures to a file and prints
   only its figures.

Loop-broken copies went stale
   The first op-amp benches held hand-made copies of the integrators with the
   probes inserted. The bench now builds its loop-broken netlists at run time
   from the cells themselves (``benches/ota_loop.py``), and fails unless the
   result differs from the cell only by the probes.

ota2 UGF under the real quantizer
   The real ladder sinks 40 uA a side from ota2's outputs, four times the
   first estimate, and the UGF at 125 C fell from 101.8 to 99.25 MHz (ota2
   bench, tt). Cc of ota2 was cut from 2.0 to 1.85 pF, which gives 103.5 MHz
   at tt and ff_hot, 125 C, with at least 66 degrees of phase margin.

Calibration logic in ngspice
----------------------------

d_cosim reads at most 31 bits of a vector
   The shim tests each output bit with ``1 << i`` on an int, so bits above 30
   read wrong. The 64 controller outputs leave in three vectors of 15, 28 and
   21 bits from one wrapper.

Two d_cosim instances crash ngspice
   A first fix ran three copies of the controller, one for each slice, in three
   d_cosim instances. ngspice crashed (signal 11) with any two instances, even
   of one library, while one instance ran cleanly. The wrapper now has three
   output vectors in one instance, and the Makefile checks the port order that
   vlnggen produces.
