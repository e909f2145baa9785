Design notes
============

Each entry is a design failure met while building the first cut, with its
cause and its fix. Figures name the bench and corner that gave them.

Quantizer
---------

Preamp tail collapsed
   pfet_01v8 has a threshold of 0.95 to 1.1 V at L of 0.18 um or more, so the
   first preamp tail gave 3 uA instead of 40. Every analog PMOS of the
   quantizer is pfet_01v8_lvt.

Hysteresis and slow taps
   Each tap carries every comparator gate below it, and the first strings ran
   at 10 uA with 8 kOhm segments, which gave about 8 mV of hysteresis and 10 ns
   of tap settling. The strings now carry 40 uA through 2 kOhm segments.

Middle comparator hysteresis of 4 mV
   The first SR latch loaded the regenerative latch with a capacitance that
   depended on the stored bit. Equal inverters on both latch outputs ahead of a
   NOR SR latch brought the hysteresis under 0.16 mV (comparator bench, tt).

Outer offset over the limit at ss_cold
   With a 20 um2 input pair and 1 to 2 um2 loads the outer comparator's offset
   sigma was 6.27 mV at ss_cold over 30 samples (limit 6 mV), the middle one
   5.46 mV. The load devices' mismatch, amplified by the cross-coupled pair,
   was a large share. The input pair went to 30 um2 and the loads to four times
   their area at the same W/L, which gave 4.49 and 5.84 mV (comparator bench,
   ss_cold, 30 samples).

Outer threshold depends on history
   Near +0.48 V the n-string sink sits at the edge of saturation and disturbs
   the gate line that it shares with the p sink. The outer threshold is 3.6 to
   5.8 mV lower after a decision above it than after one below. The bench
   searches each threshold from both sides and reports the centre; separate or
   buffered sink gate lines are the next step.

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

DAC, return and bias
--------------------

Gate line at 0 V in the operating point
   The first pseudo-resistor of the gate-line filter, a PMOS with its gate on
   its source, conducted almost nothing, and an abstol option added on the way
   broke convergence. The option went, and the filter is now six long PMOS in
   weak inversion biased from a wide replica, about 4e9 to 1.4e10 ohm from -40
   to 125 C, so the corner sits well under 100 Hz.

Long devices refused at ss
   pfet_01v8 and nfet_01v8 with W of 0.42 um and L of 20 um stop ngspice at the
   ss corner ("Pclm is not positive"). Long devices use W of 0.6 um or more, and
   L stays at 20 um or less (the model bins end there).

Filter without effect
   The replica current was out by a factor of 1000, so the filter was only
   15 MOhm. A wide short replica and six long devices in series fixed it.

White noise on the filtered gate line
   Once the filter worked, the trim ladders' inner nodes coupled 17 nV/rtHz onto
   the high-impedance line through their gate capacitance. The ladders moved to
   their own unfiltered line (vbl), and the gate line's share of the input noise
   fell from about 42 to 4.4 uV (noise bench, tt, 125 C).

Trim not monotonic at ff_hot
   At 125 C the off-state leakage of the trim dump PMOS (L of 0.15 um) flowed
   into the cell. Those PMOS are now 1 um long.

Return cascode in triode
   Long-channel pfet_01v8 has a threshold near 1 V, which left the return
   cascode in triode with 0.1 V across its switch. The return uses lvt PMOS at
   W/L of 2, lvt switches and a retuned cascode line.

Noise integrated twice
   The first noise bench read over 5,000 uV because it took the square root of
   ngspice's integrated totals, which are already rms.

DAC array layout
----------------

The main current sources of the eight DAC cells are drawn by
``layout/dac_array.tcl`` in Magic from the kit's nfet_01v8 generator. Each
segment is one finger of W 5.4 um and L 20 um inside its own guard ring, and
each cell has four segments, one in every row of a 4 x 8 array, placed
point-symmetric about the array centre. A whole ring of 28 dummies surrounds
the array. Every segment has its source on the left and its drain on the
right, so the current flows the same way in all of them.

.. image:: plots/dac_array.png

The picture is made from the built GDS by ``make layout-plot``, with each
segment marked by its cell and each dummy by a dash.

Each row carries eight metal3 drain tracks over the gates, between two vss
shield tracks, and a vbn track above them. Every segment has the same metal2
drain stub across all eight tracks, with its via on its own cell's track, so
each track crosses the same metal in every column. The tracks end on eight
metal2 drain spines at the right, which lie between two vss shields. vss
reaches the rows from rails on both sides and a bus below, and vbn from
spines at both ends and a bus above. Each source is tied to its own guard
ring in local interconnect, which is the only substrate tap, so vss is the
one ground.

=========  =======  =========================
Port       Layer    Place
=========  =======  =========================
d0 to d7   metal2   top ends of the drain spines
vbn        metal3   middle of the bus above
vss        metal3   middle of the bus below
=========  =======  =========================

``signoff/dac_array.toml`` holds the array for DRC, LVS and extraction
(capacitance only). Its own rows come from ``layout/array_check.py``, which
extracts the devices and nets of the GDS with KLayout and reads the
capacitors of the extracted netlist. The centre is the middle of the active
segments' extent, so a swap of two segments cannot move it.

==================  ===========  ==============================================
Row                 Limit        Figure (built layout, extracted netlist)
==================  ===========  ==============================================
array_centroid      0.1 um       0 um, worst cell
array_orientation   0            0 segments in another orientation
array_dummies       0            0 of 28 ring places empty
array_drain_cap     1 %          0.46 % (229.7 to 230.8 fF)
DRC, LVS                         0 errors, match (60 devices extracted)
dac_match           0.08 %       0.0575 % (ff_hot, worst of 8 samples a corner)
==================  ===========  ==============================================

The dac_match figure was taken with the trim bench's current window widened
from 15 to 25 uA (next entry), on the extracted array with the schematic
cells, return and bias. The row stays pending in this configuration for that
reason, and because signoff judges a row whose bench holds undrawn cells on
its schematic item alone.

Unit current outside the trim bench's window
   With W 5.4 um and the bias whose gate diode is still sized for 10 uA
   units, the extracted units carry 14.6 to 15.0 uA at tt and 15.9 to
   16.2 uA at ff_hot. The dac_trim bench refuses any current above 15 uA, so
   sample 8 at tt gave no figure, and at ff_hot even the reference lies above
   the window, so all eight samples failed there. A copy of the bench with the
   window at 25 uA gave a worst spread of 0.0348 % at tt, 0.0222 % at
   ss_cold and 0.0575 % at ff_hot (8 samples each), and an untrimmed spread
   of 0.08 to 0.27 %. The window moves with the 14.3 uA unit, and until then
   dac_match on the drawn array stays pending.

Via1 on the generator's strips
   The generator's source, drain and gate strips in metal1 are 0.23 um wide,
   narrower than a via1 with its enclosure, and the first build had 1,216
   Magic DRC errors (via.5a). Each via1 now gets a metal1 pad that runs
   0.1 um past it along the strip.

Build error hidden by Magic
   A Tcl procedure named ``snap`` replaced Magic's own command of that name,
   which the generator calls, and the script stopped there while Magic still
   exited with 0. The build now removes the old GDS first, searches Magic's
   log for errors and requires a new GDS.

Drain load above the estimate
   The schematic carried 10 fF of estimated wire on each drain. The extracted
   drains carry 230 fF each, of which about 99 fF is coupling to each
   neighbouring drain track, since each pair runs side by side for four rows
   of 220 um. The spread between the eight drains is 0.46 %. Its effect on
   the switching of the cells has not been simulated on the whole modulator
   yet.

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

Whole modulator
---------------

Transient runs twice in batch mode
   A deck with a ``.tran`` line and a ``run`` command in its control block ran
   the transient twice under ``ngspice -b``, once for the control block and once
   for batch mode. The modulator and calibration decks now hold the analysis in
   the control block alone and end it with ``quit``.

Four seconds a clock
   The first whole-modulator transient took 4.8 s of CPU a clock (about 1,100
   MOS devices, 5 Newton iterations a point, 130 points a clock). ngspice cuts
   trtol from 7 to 1 whenever XSPICE devices are present, which doubles the time
   points. The decks set ``xtrtol=7`` for the d_cosim instance, with
   ``bypass=1`` and KLU, which brought the cost to about 1.9 s a clock (tt).
   The chaotic code sequence differs from the strict run, so the two were not
   compared point by point.

Floating done pin at DC
   The DC reference search of the calibration bench left the ``done`` pin with
   only a capacitor on it, so every operating point failed over to a transient
   operating point. A 1 MOhm load fixes it.

Slow trim legs
   A transient sweep of the trim code on the whole core gave non-monotonic
   readings when each code was held for 100 ns. The trim legs swing from vdd
   to about 0.55 V when switched in and carry only nanoamperes, so they take
   microseconds to settle. The same settling acts within the calibration's
   4-clock reset and biases every comparison after a trim change, which the
   SAR code less the DC best code shows. Dumping the legs into a node near the
   cell's source node, through a small cascode, is the next step; it should
   also remove the 2 LSB step at the 63 to 64 code change.

DC reference too slow on the whole core
   The calibration bench first searched the DC best code on the whole core,
   with the integrators in reset and v1 read through Rz1. Each operating point
   needed true gmin stepping (24 s), and transient holds long enough for the
   trim legs cost 10 to 20 minutes a run. The search now runs the dac_trim
   search on the DAC and its bias alone. Both come first in the core, so with
   the same seed their mismatch draws are the same as in the transient: the
   bias lines of the two decks agreed within 1e-9 V in an operating point
   with mismatch (seed 1, tt), and the whole core agreed with the core inside
   the full modulator within 1 uV at every node, while the same core without
   mismatch differed from them by up to 1.8 V at the comparator outputs.

Tone of the modulator bench
   The plan's tone, 3 cycles in 512 codes (117 kHz), puts the third harmonic
   at 352 kHz, where the sinc3 filter attenuates it 24 dB more than the tone.
   The bench now runs 1 cycle (39 kHz), so harmonics 2 to 6 are in band. With
   3 cycles the same circuit read 65.5 dB at tt with every harmonic under
   -76 dBc, so that record is limited by noise, and its tone is 2.4 dB down in
   the filter. That run was made before the ota2 and comparator changes above;
   ``make modulator-3cycle`` repeats it, and it stays on the pending list.

Second harmonic limits the sinc3 SNDR
   A fit of harmonics 2 and 3 beside the tone leaves 85 dB or more of SNR in
   the 1-cycle records, so the residual is mostly second harmonic: -71.6 dBc at
   tt, -65.4 dBc at ss_cold and -65.0 dBc at ff_hot (modulator bench, first
   corner runs, no mismatch). A nominal, fully differential circuit should
   cancel even orders, so a p/n asymmetry is at work. A regression on the
   number of cells that switch each clock explains only 1.5 to 2.5 dB of it, so
   it is not mainly the asymmetric switching of the DAC cells. The record of
   512 codes is too short to separate more causes; the long records of the
   model are the way to find it. Candidates still open: the DAC cell's
   retiming latch, whose two outputs reach the p and n steering drivers through
   different numbers of inverters, and the ladder, where comparator k compares
   tap k of the p string with tap 6 - k of the n string.

Swing over budget at ff_hot
   At ff_hot, where RC sits near 0.8 of nominal, v1 peaked at 0.42 V and v2 at
   0.56 V a side from vcm (modulator bench, sign-off run), against the 0.45 V
   a side that the plan budgets. ota2's output stage compresses there, which
   fits the lowest SNDR of the three corners (67.2 dB); at tt the peaks are
   0.13 and 0.33 V. Scaling v2 down at low RC, or more swing in ota2, is the
   next step.
