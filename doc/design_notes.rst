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
   buffered sink gate lines are the next step. With the ladder scaled (below)
   the step is -1.25 to -2.03 mV (comparator bench, 30 samples at each
   corner, run build/dev/cmp).

Ladder scaled with v2
   At ff_hot v2 reached 0.62 V a side (modulator bench, chosen settings),
   well past the quantizer's range, and the bottom taps left the string sinks
   little room at ss_cold. The loop was made calmer (op-amp entries below),
   and v2 and the ladder were scaled by 0.85 together. The segments are now
   1.74 kOhm at the same 40 uA, so the thresholds are 0, +-0.136, +-0.272 and
   +-0.408 V, and each comparator meets its threshold with its inputs 208 mV
   under vcm instead of 240 mV.

Set-reset latch cost
   The NOR set-reset latch and its output inverter held 10 of the comparator's
   32 devices, and the seven comparators are about a fifth of the whole IP in
   every time step. Cross-coupled inverters set by ratioed pull-downs (2 um
   against 0.84 um) now hold the decision and drive q directly. That leaves 28
   devices and one gate less after each rising edge. q still settles within
   1.2 ns of the edge (comparator bench, every corner).

Comparator bench over its CPU share
   The comparator bench took 125 CPU-minutes for its 90 samples in CI, about
   61 s a sample at tt. Each sample ran 36 transients of 76 ns with a 0.5 ns
   step limit, and each trial set v2 with ``alterparam`` and ``reset``, which
   parses and expands the deck again (0.7 s). The bench now works as follows:

   - ``alter`` rewrites the two v2 sources, so the deck is parsed once.
   - Each trial runs from 1 ns before the forcing edge to 5 ns after the trial
     edge, with a 5 ns step limit and KLU.
   - A nodeset on q spares the set-reset latches gmin stepping in each
     operating point.
   - The first search of a threshold spans 20 mV around the preamplifier's
     null, taken from two operating points, and the second spans 5 mV around
     the first result. Both stay on the old 0.156 mV grid, and a search whose
     bound never moves shifts its window and runs again.

   A sample now takes 24 or 25 trials. The forcing level still holds for
   5 ns after the forcing edge, because the outer step came out 0.5 mV smaller
   when v2 moved 2 ns after it. On the first-cut cells the two benches gave:

   =========  ================  ===================  ==================
   Sample     offset_mv         outer_offset_mv      outer step (mV)
              old, new          old, new             old, new
   =========  ================  ===================  ==================
   tt 1       0.391, 0.469      9.688, 9.609         -4.84, -5.00
   tt 2       1.953, 1.953      2.500, 2.500         -4.84, -4.84
   tt 3       -1.172, -1.172    -2.578, -2.578       -4.69, -4.69
   ss_cold 1  0.234, 0.234      14.609, 14.609       -5.63, -5.63
   ff_hot 1   0.469, 0.547      4.531, 4.453         -4.53, -4.69
   =========  ================  ===================  ==================

   The offsets agree within half a grid step, and a step differs by one grid
   step where a single trial near a threshold flipped. On these cells the
   new bench took 18 to 24 s a sample against 38 to 56 s.

   The whole row (30 samples at each of three corners, schematic, run
   build/dev/cmp) then took 17.7 CPU-minutes, on three cores while six other
   whole-IP runs shared the machine, and 16.9 CPU-minutes in the CI run of
   the README, against the 15 aimed at.

Ladder current from the bias block
   The comparator bench copied a current of its own into the quantizer
   through an F source, 1.2 V over a res_high_po resistor 531 um long. It now
   takes ib_quant from the bias block, fed by an iref source at the iref
   pin, and the search and its figures are as before. The middle offset
   moved by 0.13 mV or less, but the outer one now carries the mismatch of
   the bias mirrors, because the outer threshold is three ladder steps of the string
   current times the segment resistance. Row figures, sigma of 30 samples
   (comparator bench, runs build/dev/before_comparator_full and
   build/dev/new_comparator_full):

   =========  ==================  ==================  ===============
   Corner     offset_mv           outer_offset_mv     delay_ns, worst
              before, after       before, after       before, after
   =========  ==================  ==================  ===============
   tt         3.99, 4.07          3.82, 6.61          1.09, 1.00
   ss_cold    4.17, 4.16          4.33, 8.09          1.81, 1.89
   ff_hot     3.81, 3.94          3.40, 5.48          0.79, 0.77
   =========  ==================  ==================  ===============

   The outer row now fails at tt and ss_cold (limit 6 mV). Its mean also
   moved, to 9.4 to 11.6 mV above the designed threshold (0.2 to 8.0 mV
   before), because ib_quant is larger than the bench's own current was.
   The PMOS master and outputs of the bias block (4 by 4 um) set most of the
   spread. Copies of the bench with all of them and XMPon grown at the same
   W/L gave 6.27 mV at 8 by 8 um and 5.74 mV at 12 by 12 um (ss_cold, 30
   samples, runs build/dev/exp_bias8_cmp and exp_bias12_cmp), so the mirrors
   are not the whole of it.

   The bias block was then changed. The reference diode and the NMOS
   mirrors from iref became single devices of 15 by 20 um in place of four
   copies of 3.75 by 20 um, which share one mismatch draw, and every PMOS
   mirror device (master, the five unit outputs and XMPon) went to L 16 um at
   the same W/L (16 by 16 um, XMPon 88.72 by 16 um), so that all of them keep
   one length. The cascodes are unchanged. The outer row then read 4.74, 5.37
   and 4.20 mV at tt, ss_cold and ff_hot (30 samples, runs
   build/dev/cmp_bias16 and a copy at ss_cold), 10.5 % inside the limit at
   ss_cold. At 12 by 12 um it read 5.61 mV at ss_cold (build/dev/cmp_bias12).
   A diode of 16 by 8 um in the ladder in place of 8 by 4 um gave 4.50 mV,
   but its length differs from the sinks', which moved the outer threshold
   by -46 mV, and with its width tuned at ss_cold it still moved by +4 to
   +24 mV over the corners, so the ladder keeps its diode. With the new
   bias block, ota2 at ss_cold read 123.0 MHz and 61.6 deg at 125 C, ota1
   110.8 MHz and 84.5 deg, the noise 31.3 uV and dac_match 0.029 % in two
   samples (runs build/dev/ota2_bias16, ota1_bias16, noise_bias16 and
   trim_bias16). The other rows were rerun in the CI run of the README.

   The row took 11.8 CPU-minutes for its 90 runs (two jobs) against 8.8 for
   the old bench, but the two ran under different loads on the machine.
   Side by side on one core each, 10 samples at tt took 48.8 CPU-seconds
   against 38.0 (+28 %) with 156 transients against 150 (runs
   build/dev/side_new_cmp and side_old_cmp). Each transient costs about a
   quarter more with the bias block's 51 elements beside the quantizer's
   260, which is over the 10 % that the row may grow, and it stays so.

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

Loop too lively at low RC
   At ff_hot, where RC is about 0.8 of nominal, v1 reached 0.48 V and v2
   0.62 V a side and the record read 74.6 dB (modulator bench, chosen
   settings, symmetric DAC drivers). ota2's loaded UGF was 101.8 MHz at
   125 C, and each op-amp lags the direct path by about a tenth of a clock
   there. An ideal model of the loop with that lag on both integrators gives
   the same swings, and with b = 0.80 in both integrators it grows without
   bound at RC 0.73. We made three changes:

   - b of the second integrator is 0.65 (C2 4.52 pF a side, R2 20.0 kOhm).
   - v2 is scaled by 0.85 with the ladder, so Rz2 is 13.46 kOhm and a stays
     0.79.
   - ota2's Miller capacitors went from 1.85 to 1.35 pF. Its loaded UGF at
     125 C is now 123.8 MHz or more, with 57.9 degrees of phase margin and
     52.1 degrees in the common-mode loop (ota2 bench, worst of the three
     corners).

   The lower b costs quantization noise at high RC. With b at 0.60 ss_cold
   read 72.5 dB and with 0.65 it read 73.9 dB, while at RC 0.73 the peaks of
   v1 and v2 went from 0.21 and 0.35 V to 0.23 and 0.34 V (xtrtol 70 in both
   pairs). Results with b at 0.65 (modulator bench, schematic, chosen
   settings):

   ===============================  ====  ==========  ======  ======
   Corner                           RC    sinc3 SNDR  v1 (V)  v2 (V)
   ===============================  ====  ==========  ======  ======
   tt                               1.00  84.4        0.125   0.256
   ss_cold                          1.23  73.5        0.097   0.244
   ff_hot                           0.80  82.9        0.212   0.316
   ss, -40 C, 1.7 V, res, cap low   0.73  85.6        0.255   0.330
   ff, 125 C, 1.7 V, res, cap high  1.33  76.1        0.105   0.236
   ===============================  ====  ==========  ======  ======

   The last two are crossed corners outside CI, run with the same bench.

Benches on ideal bias and loads
   The op-amp benches fed both op-amps and the quantizer from ideal 10 uA
   sources, took vcm from an ideal source and loaded vg1p and vg1n with
   200 fF in place of the DAC. The bias block gives 8.31 uA at ss, 1.7 V and
   125 C and 11.96 uA at ff, 1.9 V and -40 C, so the ideal sources hid the
   slow corner. Each configuration now holds an iref source at the iref pin
   and the bias block, whose ib_ota1, ib_ota2 and ib_quant feed the op-amps
   and the quantizer and whose divider gives vcm. The ota1 bench also holds
   the whole DAC on vg1p and vg1n (the extracted array, the eight cells and
   the return). Its controls stand at the levels that the controller decodes
   in each state, every trim at mid code and the clock held low as before:

   ===========  ===  =============================  ==================
   Config.      cal  dump                           Return
   ===========  ===  =============================  ==================
   conversion   0    reference cell only            3.5 units a side
   calibration  1    all but cell 3 and reference   one unit a side
   reset        0    every cell                     dumped
   ===========  ===  =============================  ==================

   In conversion the cells hold code 4 (q0 to q3 high), the code nearest
   v2 at zero, so ota1 carries one unit of difference at DC. The reset
   configuration takes the levels of the controller's idle states, the
   only ones outside trimming in which the integrators are reset. The ota2
   bench has no DAC, and ib_ota1 and the DAC lines end at the bias block.

   Row figures, worst of -40 and 125 C, before (ideal sources, runs
   build/dev/before_ota_tt and before_ota_corners) and after (the bias
   block, the DAC and the ota2 sizing below, run build/dev/final_ota):

   ===================  ==============  ==============  ==============
   Row (limit)          tt              ss_cold         ff_hot
                        before, after   before, after   before, after
   ===================  ==============  ==============  ==============
   ota1_gain (50 dB)    56.25, 56.25    57.86, 57.97    52.44, 52.58
   ota1_ugf (60 MHz)    131.0, 121.6    167.4, 111.0    116.0, 135.1
   ota1_pm (55 deg)     71.3, 79.4      77.4, 84.5      64.6, 73.9
   ota1_cm_pm (45 deg)  66.1, 66.0      70.9, 69.9      59.6, 60.9
   ota2_ugf (100 MHz)   123.8, 142.0    123.8, 123.0    126.2, 166.0
   ota2_pm (45 deg)     62.4, 57.2      67.1, 61.6      57.9, 52.8
   ota2_cm_pm (45 deg)  58.7, 57.1      64.3, 62.2      52.1, 51.6
   ===================  ==============  ==============  ==============

   ota1's phase margin rose by 7 to 9 deg at every corner with the DAC in
   place of the 200 fF (the DAC's load on vg1 was not measured apart). Its
   UGF follows the bias current, 111.0 MHz at ss and 125 C. ota1_gain keeps
   2.6 dB over its limit at ff_hot and 125 C.

Operating points with the DAC present
   With three copies of the DAC and bias in one deck every operating point
   went through gmin stepping and took about 17 s, and an ota1 run took
   398 CPU-seconds at tt against 26 before (runs build/dev/new_ota1_tt_a and
   build/dev/before_ota1_tt). Nodesets from a converged point showed that
   Newton stalled on the metastable set-reset latches of the quantizer
   (q at 0.91 V) together with the loop nodes. The latches now start
   decided (q low) and the loop nodes at vdd/2, which removed the gmin
   stepping, and each configuration runs in its own deck, because the three
   together in one matrix took about five times as long as the three apart.
   The figures are unchanged to the printed digit, and the run takes 91
   CPU-seconds at tt (run build/dev/new_ota1_tt_c).

ota2 UGF on the bias block's current
   On 8.31 uA at ss and 125 C ota2's loaded UGF fell from 123.8 to
   100.5 MHz (ota2 bench, run build/dev/new_ota_corners), under the 110 MHz
   that a 10 % margin on the 100 MHz row asks for. A smaller Miller
   capacitor alone (1.10 pF) gave 113.8 MHz, and a 20 % larger input pair
   current 115.4 MHz, but each left the common-mode margin at ff_hot and
   125 C under 49.5 deg (47.9 and 46.6 deg, runs build/dev/exp_ota2A_run
   and exp_ota2B_run). We made three changes:

   - The Miller capacitors are 1.10 pF (1.35 pF before).
   - The output stage carries 400 uA a side (330 uA before), XM5 and XM6
     grown with it, which raises the second pole of both loops.
   - The common-mode sense capacitors are 200 fF (100 fF), whose lead
     offsets the faster common-mode loop.

   The supply current of ota2 grows by 0.13 to 0.15 mA (ota2 bench, tt,
   -40 and 125 C, runs build/dev/new_ota2_tt and final_ota), about 0.25 mW
   at 1.8 V, so the power row should read about 4.9 mW against its 6.5 mW.
   The modulator bench then read 4.93 mW and a sinc3 SNDR of 82.4 dB at tt
   (run build/dev/final_modulator_tt), against 4.67 mW and 82.7 dB in the
   CI run of the README. The modulator bench was not rerun at ss_cold and
   ff_hot, and the noise bench was not rerun because ota1 did not change.
   The two
   capacitor changes without the output stage would have cost no power, but
   left 50.5 and 50.1 deg of margin at ff_hot and 125 C, within 1 deg of
   49.5 deg (run build/dev/exp_ota2D_run).

Loop deck of the model on the same neighbours
   The model's loop deck is the ota1 bench's conversion configuration, so it
   now carries the bias block, the DAC and the resized ota2 as well, and
   its ideal vcm source went. Its comparator deck is the comparator bench,
   so the thresholds now come from the bias block's ib_quant. They lie 4 to
   5 % wide of the designed ladder steps (comp0 -20.5 mV and comp6
   +21.6 mV at ss_cold, sample 1), so ib_quant drives the strings harder
   than the bench's own copy did. Results with 2 samples (model bench,
   schematic with the extracted array):

   =========================  ==================  ==============
   Row (limit)                tt, before, after   ss_cold, after
   =========================  ==================  ==============
   sndr (68 dB)               74.09, 72.44        72.68
   sndr_uncalibrated (60 dB)  70.02, 68.93        67.51
   =========================  ==================  ==============

   Runs build/dev/before_model_tt, final_model_tt and final_model_ss_cold.
   The transistor records of the modulator bench already ran on the bias
   block's current, so only the model moved. The loop deck took 44 to 65
   CPU-seconds a sample against 3 before, most of it in gmin stepping. The
   op-amp benches' nodesets did not remove it there (run
   build/dev/final_model_tt_nodeset), so the deck was left as it was.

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

Noise over the limit at ss_cold
   The first cut read 35.8 uV at ss_cold and 125 C (noise bench), and the seven
   DAC cells and the return made most of it. Every share falls together with
   the impedance level of the first integrator, so we scaled it by 1/1.425:

   - Rin is 8.0 kOhm a side with the switch (7.92 kOhm of poly), C1 is seven
     28.18 um squares (11.2 pF) and Rz1 is 4.42 kOhm, so a and b stay.
   - The unit is 14.3 uA. The array devices are 5.4 by 20 um, four a cell, at
     the same overdrive, the gate-line diode grew alike, and the bias mirror
     gives it 55.4 uA from the same 10 uA at the iref pin.
   - The return sources are 22.86 um wide at the same length.

   The noise bench now reads 31.3, 29.0 and 27.1 uV at ss_cold, tt and ff_hot
   (worst of -40 and 125 C). The DAC loads each virtual ground with 200 fF in
   an AC measurement of the DAC alone with all cells on that side, which the
   ota1 bench now carries. Its worst figures are 52.4 dB, 115.6 MHz, 64.5 deg
   and 59.6 deg of common-mode margin, all at ff_hot and 125 C.

Trim ladder steps of 3 LSB
   An M-2M ladder of equal long devices does not split in exact halves in the
   kit's models. Each stage gave a ratio of 2.04, which is 2.3 LSB of DNL at the
   63 to 64 change without any mismatch (tt). Its MSB leg of 64 LSB would also
   need about 0.2 % matching, far more than a 15 um2 device gives. Matching of
   a small current source improves only with its length, so we made the trim
   as follows:

   - Bits 6 and 5 switch three equal units of 32 LSB as a thermometer code
     through series and parallel switch pairs, so no decoder is needed.
   - Each unit is two copies (m=2) of the bit 4 leg, four 0.99 by 20 um
     devices in series, so units and leg track over corners by construction.
   - Bits 3 to 0 come from an M-2M ladder below a three-device series element.
     Its series widths were tuned at tt, so that each split is one half and
     the ladder total equals the bit 4 leg. The split then stays within 1.5 %
     at ss_cold and ff_hot.

   The worst DNL over eight samples is 0.35, 0.48 and 0.32 LSB at tt, ss_cold
   and ff_hot (dac_trim bench). It sits at the unit changes (codes 31, 63
   and 95), where one unit's mismatch meets the rest. A cell holds 102 devices,
   of which 54 are trim sources and switches (36 before).

Trim range under 3 % at ss_cold
   The trim devices run at a lower overdrive than the array, so the range moved
   with the corner: 5.58 % of the unit at ss_cold and 6.45 % at ff_hot when it
   was 6.05 % at tt. The trim devices are 8 % wider, which gives 6.08, 6.55 and
   6.93 % (LSB of 0.048 to 0.055 %).

Dumped legs starved at ss and -40 C
   The first dump switches were PMOS of 0.84 by 0.35 um with their wells on the
   dump rail. At ss and -40 C their gate sees only the rail's 0.48 V, and a
   1 um wide one passes 25 nA at 30 mV. A dumped unit's drain fell to 0.03 V,
   the lower ladder's split changed with the dumped legs, measured codes lay up to
   0.23 LSB from the fitted legs, and the DNL read 1.05 LSB (dac_trim, ss_cold,
   sample 7). The dump switches are now 0.84 to 12 um wide by leg current. The
   rail comes from a replica switch and cascode that carry one unit of their
   own at two thirds of the cell's density. It sits 11, 14 and 42 mV above src
   at ss_cold, tt and ff_hot, and the fit residual fell under 0.002 LSB. A
   transient of the DAC alone at ss_cold (seed 7) that switched a cell from
   code 63 to 64 and back put the current within 0.24 nA (0.04 LSB) of its
   final value 200 ns after the step, and within 0.05 nA after 800 ns.

Floating middle nodes in the unit switches
   A series switch pair leaves its middle node floating when both switches are
   off, and the DC operating point of the trim deck then fell back to true gmin
   stepping at ss_cold. One small device on each pair ties the node (XMTak,
   XMTck) in exactly the states where the pair is off.

   The return's swap gates are ordinary NAND gates, and the middle node ga_m
   of one of them carries no current while the return is dumped. Unlike the
   trim pairs it drives nothing, so its level cannot move a current, and we
   give it a starting value in the dac_trim deck instead of a tie device
   (bench run time, below).

Operating points slow at ss and -40 C
   Every operating point of the trim deck needs gmin stepping at ss_cold, about
   300 iterations against 40 at tt, and a continued DC sweep needs it as well.
   The same deck converges directly at ss and 27 C or at tt and -40 C, and a
   reltol of 1e-5 or tighter made it fail outright. A dac_trim run took about
   50 s of CPU at ss_cold against 17 s at tt. The hard nodes were later found
   to be the array drains and the trim dump rail, and the bench now starts
   them near their solution (bench run time, below).

Six digits from echo
   ``echo $&vector`` prints six significant digits, 0.1 nA on a 14 uA cell or
   0.015 LSB, and ngspice's notes on stderr interleave with its output in a log.
   The trim deck prints its points with ``print`` into a file of its own.

Virtual grounds of the trim deck
   The dac_trim deck held vg1p and vg1n at vcm with an ideal amplifier, and
   fixed 0.7 V sources took the bias block's outputs for the op-amps and the
   quantizer. The deck now holds the virtual grounds with the first
   integrator in reset, as in calibration. Its reset switches are closed, so
   ota1 holds vg1p and vg1n through Rz1, and its input switches are open.
   Zero-volt sources between the DAC's outputs and vg1p and vg1n read the
   cell currents. ib_ota1, ib_ota2 and ib_quant feed ota1, the second
   integrator (also in reset) and the quantizer as they sit in the core. The
   quantizer's decisions go to nodes of their own, because the q sources
   steer the cells. The far ends of the input resistors go to the port
   driver at vcm through 100 ohm, as in the calibration bench, so that no
   node is left to gmin behind the open switches.

   The return stays dumped and the controls are those of the search before.
   The two cells of a pair sink about 30 uA, which ota1's output stage
   carries easily, and v1 moves by about 65 mV a side for a cell. The loop
   filter and the quantizer follow the DAC in the deck as in the core, so a
   seed still gives the bias and the DAC the same draws. In the calibration
   bench the idle cells' source nodes agree between the transient and this
   deck within 0.033 mV (draws_mv, against its 0.5 mV; tt, samples 1 and 2,
   run build/dev/cal_new2).

   From the kit's starting guess every point of the new deck fell back to
   gmin stepping, about 2500 iterations and 18 s a point at tt. The first
   integrator alone converged in 27 iterations from vcm, so the second
   integrator and the quantizer were the cause. The deck now starts these
   nodes near their solution:

   - the loop nodes 12 to 21 mV above vcm, and the op-amps' first-stage
     drains, common-mode loop and tails at values for each process;
   - the comparators' preamplifier outputs near the rails that the ladder
     taps drive them to, and the middle one at 0.88 V.

   With the first set alone, two of the first five samples at ss_cold still
   fell back to gmin stepping at every point (run build/dev/trim_new,
   stopped). With both, no point of the 24 samples below did.

   The same seeds before and after (8 samples a corner, runs
   build/dev/trim_old and build/dev/trim_new2):

   ========  ==================  ===============  ===============  ================
   Corner    spread_pct, worst   untrimmed_pct    dnl_lsb, worst   lsb_pct, both
             before, after       before, after    before, after
   ========  ==================  ===============  ===============  ================
   tt        0.0293, 0.0292      0.227, 0.227     0.357, 0.358     0.0514 to 0.0516
   ss_cold   0.0266, 0.0266      0.287, 0.287     0.405, 0.405     0.0477 to 0.0479
   ff_hot    0.0302, 0.0366      0.185, 0.187     0.332, 0.332     0.0545 to 0.0546
   ========  ==================  ===============  ===============  ================

   Every best code is unchanged at tt and ss_cold. At ff_hot 7 of the 56
   moved up by one code, and the spread of a sample moved by up to 0.014 %.
   There ota1 holds the virtual grounds about 18 mV under vcm and 3 mV apart
   (sample 1, reference cell steered), and at 125 C the cells' output
   conductance is highest. We take that to be the cause, though it was not
   isolated. dac_match stays at
   0.0366 % against its 0.08 %. The calibration bench on the new deck reads
   code_error_lsb of 0.368 and 0.686 LSB (tt, samples 1 and 2, run
   build/dev/cal_new2), against 0.36 and 0.69 LSB before (device bypass in
   the calibration bench, below).

Return not held in the model's DAC deck
   The model bench reads the return's currents from the dac_trim deck with
   every cell dumped. With the first integrator in the deck, the return's
   50 uA a side in conversion pulled both virtual grounds to 1.47 V, because
   ota1 in reset holds them only through Rz1 and the reset switch, which has
   little overdrive there. return_p read 46.3 uA against 49.8 uA before (tt,
   sample 1, run build/dev/model_new). Cells 0 to 2 now sink from vg1p and
   cells 3 to 5 from vg1n while the return is read, and their own currents,
   read with the return dumped, are added. return_p, return_n, return_a and
   return_b then lie within 0.08 % of the old deck's, cell7_current and the
   leg currents within 0.3 nA, and every other parameter is the same (tt,
   samples 1 and 2, runs build/dev/model_old and build/dev/model_new2).
   dac_delay reads 0.428 and 0.424 ns against 0.421 and 0.418 ns.

   ======  ================  ================  =====================
   Sample  sndr_db           sndr_uncal_db     Runs
           before, after     before, after
   ======  ================  ================  =====================
   1       74.09, 73.76      70.54, 70.61      model_old, model_new2
   2       74.70, 74.27      70.02, 69.79      model_old, model_new2
   ======  ================  ================  =====================

   The sndr row of 68 dB is met. Sample 1 now misses the 74 dB stretch row,
   which 7 of 9 CI runs missed before (results of the model bench, below).

DAC and bias share of the noise dropped
   The noise bench printed the share of the DAC and bias (dac_bias_uv) from
   a second copy of them into ideal virtual grounds. A real neighbour would
   be the first integrator, whose own noise the share must leave out, so the
   copy and its figure went. The row reads 29.5 and 31.4 uV at ss_cold,
   -40 and 125 C (run build/dev/noise_new), and read 31.4 uV before.

Noise bench without its next stages
   The noise bench loaded ib_ota2 and ib_quant with NMOS diodes of its own,
   and nothing loaded v1. The second integrator (in reset, which closes it
   at DC and leaves R2 loading v1 as in conversion) and the quantizer (clock
   held low, latches started at zero) now take those currents. input_uv read
   28.9, 31.3 and 27.0 uV at tt, ss_cold and ff_hot at 125 C (runs
   build/dev/noise_next and noise_next2), against 28.9, 31.3 and 27.0 uV with
   the diodes in the two-core CI run of 97e92a5. The model bench's noise
   deck, which edits this deck, gave 27.4 uV at tt (build/dev/model_noise_next).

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

Calibration figure measured against itself
   The first calibration bench compared the SAR result with the same loop
   comparison stepped one code at a time, so it printed 0 in every run while
   the SAR codes lay -1 to +5 codes from the DC best codes. The check build
   now calibrates cells 0 and 6 after one start-up. It holds two copies of the
   product controller, the second released when the first is done, so the
   product RTL keeps its own sequence. The bench then takes DC points of both
   cells at their SAR codes in its DC deck and prints

   ``code_error_lsb = |I6(SAR6) - I0(SAR0)| / mean step``

   with the mean step from codes 0 and 127 of both cells. The common offset of
   the path, the rounding of the SAR and the DNL of the trim cancel in it.

   The calibration bench gave these figures. SAR less DC and v2 at the last
   read edge are given for cell 0, then cell 6.

   =======  ======  ==========  ===========  ===============
   Corner   Sample  Code error  SAR less DC  v2 at last read
   =======  ======  ==========  ===========  ===============
   tt       1       0.56 LSB    +2, +1       -2.2, 3.9 mV
   tt       2       0.84 LSB    -13, -14     -3.2, 6.7 mV
   ss_cold  1       0.28 LSB    +1, +1       -5.1, -0.4 mV
   ss_cold  2       0.38 LSB    -18, -17     -3.0, 0.05 mV
   ff_hot   1       0.63 LSB    +1, +2       -1.1, 6.9 mV
   ff_hot   2       0.23 LSB    -11, -11     -5.7, 5.4 mV
   =======  ======  ==========  ===========  ===============

   The SAR less DC difference is the common offset of the trim path, and it
   moves with the sample, not with the cell.

DC deck with the transient's draws
   The DC deck must see the same mismatch as the transient. The DAC and its
   bias come first in the core, and the DC deck instantiates the iref source,
   the bias and the DAC in the same order after the same header, so a seed
   gives both the same draws. Every run checks it: the source nodes of the five
   idle cells differ from each other by their own mismatch, by several mV, and
   those differences must agree within 0.5 mV between the decks. They agreed
   within 0.03 to 0.14 mV in the runs above.

Filtered gate line 100 mV low after start-up
   With the start-up cut to 16 clocks, the filter bypass opened while the
   filtered gate line was still 100 mV under vbl (whole modulator, tt). The
   cells then sank about 40 % less, the trim weighed more against them, and
   the SAR codes lay up to 15 codes from the DC best codes. A transient of the
   DAC and bias from power-up put the filtered line within 1 mV of its final
   value 4.0 to 4.6 us after the supply started, and within 0.1 mV only after
   8 us, because the trim legs' inner nodes settle at their own small currents.
   The bypass is now 8 um wide, which brings the 1 mV point to 3.2 to 4.0 us,
   and the controller keeps it on for 72 clocks after rst_n rises. The
   calibration bench releases rst_n 0.1 us after the supply ramp, so the line
   is 0.66 to 0.85 mV low when the bypass opens (0.3 to 0.4 % of the unit),
   and it then creeps up with the filter's time constant. Calibration does not
   see this, since the cells and the reference share the line, but the full
   scale does. A gate line of their own for the trim legs would remove the
   slow tail. Without the cells on vbl, the filtered line settled to 0.1 mV
   in 4 us (tt, 2 um bypass).

Interval of 20 clocks
   At 20 clocks, v2 moves about 5.7 mV for one trim LSB at the read edge
   (tt), against a comparator hysteresis under 0.16 mV. The interval is
   20 clocks, the lower end that the architecture allows, and a calibration run
   of two cells is about 505 clocks. Its transient took 19 to 21 CPU-minutes
   at each corner with the present simulator settings (bypass on), so a run
   stays under 15 minutes only once a clock costs 1.7 s or less. The DC deck
   adds 8 to 40 s. Without bypass, at reltol 1e-4, with the lighter DAC
   drivers and comparators, the six runs took 98.7 CPU-minutes, 16.5 a run,
   with all six sharing the 8 cores (run build/dev/cal_early). That is still
   over the 15 minutes aimed at for one run.

Calibration over 1 LSB at ff_hot
   With bypass off and reltol 1e-4, and the symmetric DAC drivers, the
   calibration bench reads 0.51 and 0.31 LSB at tt (run build/dev/cal_tt),
   0.45 and 0.70 LSB at ss_cold, but 1.24 and 1.00 LSB at ff_hot (run
   build/dev/cal_corners), against 1. A fit of v2 at each read edge to the DC
   current of the code tried (14 comparisons a run, one slope, one common
   offset, one step for cell 6) shows where it comes from. Cell 6 reads
   weaker in the loop than its DC current says, by 0.06 and 0.10 LSB at
   ss_cold, 0.15 and 0.25 LSB at tt and 0.64 and 0.83 LSB at ff_hot. A drift
   in time fits the first ff_hot sample four times worse than that step, so
   the error belongs to the cell and not to the time of its turn. The floor
   of the SAR already spends up to 1 LSB between two cells, so a cell error
   of about 0.7 LSB breaks the row.

   Two tests on the DAC and its bias alone, at ff_hot, sample 1, with ideal
   virtual grounds, narrowed the cause (runs build/dev/dyn):

   - Clocking the retiming latches leaves a steered cell's mean current
     within 1 pA of its DC value, so the latch nodes that float during the
     high clock phase are not the cause.
   - A cell steered from dump to its output for 20 clocks delivers about
     20 fC less than its DC current times the interval (2.4 LSB), cell 0
     20.7 fC and cell 6 19.4 fC. The cells differ there by only 0.15 LSB.

   So most of the cell error arises with the real virtual ground. The
   integrators left reset on the same edge that steered the cell, and the
   retiming latch turned the cell on half a clock later, inside the
   integral, while its turn-off came after the read edge. The charge of each
   cell's turn-on into the moving virtual ground was therefore integrated
   once per comparison, and it differs from cell to cell.

   The controller now steers the cell, the reference cell and the return
   units from the last two clocks of the reset on, so each turn-on charge
   goes into the reset switches, and the integral holds only the steady
   currents. With that change (run build/dev/cal_early, every corner, two
   samples each) the bench reads:

   =======  ==========  ==========  ==============================
   Corner   Sample 1    Sample 2    Cell 6 step of the fit (LSB)
   =======  ==========  ==========  ==============================
   tt       0.57        0.31        -0.01, -0.03
   ss_cold  0.38        0.70        0.04, -0.01
   ff_hot   0.76        0.01        -0.31, -0.12
   =======  ==========  ==========  ==============================

   The row is met at every corner. What remains of the cell step at ff_hot
   is under a third of an LSB; the rest of each figure is the floor of the
   two SAR searches.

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
   compared point by point. Bypass later proved to cost accuracy, and the
   whole-IP benches no longer use it (simulator settings, below).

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
   SAR code less the DC best code shows. Each leg now always conducts,
   steered between src and a dump rail held near src, so no drain swings
   when a bit changes (DAC, return and bias: trim ladder steps of 3 LSB).

DC reference too slow on the whole core
   The calibration bench first searched the DC best code on the whole core,
   with the integrators in reset and v1 read through Rz1. Each operating point
   needed true gmin stepping (24 s), and transient holds long enough for the
   trim legs cost 10 to 20 minutes a run. The search now runs the dac_trim
   search on the DAC and its bias, which now sit on the loop filter in reset
   (DAC, return and bias: virtual grounds of the trim deck). Both come first in the core, so with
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
   the filter. That run was made before the ota2 and comparator changes above.
   ``make modulator-3cycle`` repeats it: the present circuit reads 80.1 dB
   there (tt, run build/signoff/modulator.sim.modulator), so the plan's tone
   meets the 70 dB row too.

Second harmonic from the simulator and the DAC drivers
   The first corner runs read 74.2 dB at tt with a second harmonic near
   -66 dBc, which a nominal, fully differential circuit should cancel. Two
   causes were found.

   - The simulator. The decks ran with bypass and reltol 1e-3, which lets
     Newton stop with up to 0.9 mV of error on nodes near vcm. Without bypass
     and at reltol 1e-4 the same tt record read 83.0 dB (simulator settings,
     below).
   - The DAC cell's drivers. gn came one inverter after the retiming latch and
     gp two, so a step up broke before it made and a step down made before it
     broke. The charge that a cell delivers then depends on the direction of
     its step, an error in the number of cells that switch, which is even in
     the input. The p and n paths are now the same circuit (pass gate,
     inverter, low-swing inverter) on complementary data, so a step down is
     the mirror image of a step up.

   The test was the same record with the input negated. For a mirror-symmetric
   circuit the two sinc3-filtered outputs are mirror images, so half their sum
   holds only the even-order error and the noise. At the first cut's settings
   (bypass, reltol 1e-3, 8 settling codes, tt) the first-cut circuit left an
   even part 71.0 dB under the tone and a mean-code offset of -2.1e-4 of full
   scale. The same circuit with only the new DAC cell left 82.1 dB, under the
   noise of the odd part (78.6 dB), and -3.6e-6. Its record read 78.3 dB
   against 73.2 dB. With both fixes and the chosen settings the tt record left an even part
   86.9 dB under the tone, again under the odd noise (85.5 dB), and -2.5e-6.

   The ladder, the other candidate, is mirror-symmetric: comparator k meets
   its threshold with both inputs at the same tap depth, and comparator 6 - k
   is its mirror image with the inputs swapped.

Swing over budget at ff_hot
   At ff_hot, where RC sits near 0.8 of nominal, v1 peaked at 0.42 V and v2 at
   0.56 V a side from vcm (modulator bench, sign-off run), against the 0.45 V
   a side that the plan budgets. At the chosen settings the peaks were 0.48 and
   0.62 V. The loop and the quantizer changes under op-amps and integrators
   and under quantizer brought them to 0.21 and 0.32 V (82.9 dB).

One record at ff_hot after the op-amp and bias changes
   With ota2 resized for its UGF on the real bias and the bias block's
   mirrors grown, the main row read 74.6 dB at ff_hot in one record (run
   build/dev/mod_ff_bias16), against 82.9 dB before. To tell the two changes
   apart, the same record was run with each of them alone (copies of the
   tree, runs under /tmp, not kept):

   =================  ==============  ========  =========  =========
   ota2               Bias block      sinc3     v1 peak    v2 peak
                                      (dB)      (V)        (V)
   =================  ==============  ========  =========  =========
   before             before          82.9      0.27       0.34
   before             after           82.0      0.26       0.39
   after              before          88.4      0.22       0.35
   after              after           74.6      0.24       0.35
   =================  ==============  ========  =========  =========

   Neither change alone lowers the figure, and the swings stay inside the
   0.45 V budget, so we read the 74.6 dB as the scatter of one chaotic
   512-code record, which is wider at ff_hot than the 2.5 dB that the tt
   records showed. It is still 4.6 dB above the row's 70 dB. A median over
   several records or noise seeds was not run.

Simulator settings
   The whole-IP benches include ``benches/include/whole_ip_options.sp``:
   KLU, no bypass, reltol 1e-4, xtrtol 140 and, since the entry on step
   regrowth below, chgtol 1e-12. ngspice scales its time steps
   with trtol times reltol, while Newton stops at reltol, so a tight reltol
   with a raised trtol keeps the accuracy at a fraction of the cost. The tt
   record of the first-cut circuit (637 clocks, 64 settling codes) under
   each setting, bypass off:

   ===========================  ==========  ====  =======  ==========
   reltol, xtrtol               sinc3 SNDR  CPU   Points   Iterations
                                (dB)        (s)   a clock  a point
   ===========================  ==========  ====  =======  ==========
   1e-4, 7 (reference)          82.99       4036  199      3.8
   1e-4, 70                     82.64       1968  78       4.5
   1e-4, 140 (chosen)           82.46       1567  64       4.8
   1e-4, 300                    79.73       1301  50       4.8
   ===========================  ==========  ====  =======  ==========

   xtrtol 300 fell 3.3 dB under the reference and was not taken. The first
   cut's own settings (bypass, reltol 1e-3, xtrtol 7) read 74.2 dB in its
   sign-off run. The CPU times come from a machine shared with other runs,
   so they read high by up to about a quarter.

Cost of a clock
   At the first cut's settings one clock cost about 1.9 s of CPU at tt, and
   the chosen settings cost 2.5 s on the first-cut circuit (1,093 MOS, 64
   time points a clock, 4.8 Newton iterations a point, 8 ms an iteration,
   three quarters of it in device load). The points gather in the first 2 ns
   after each clock edge, 22 to 27 an edge, and the quiet part of a clock
   takes about 12 at the 5 ns step limit. Devices by block:

   ============================  =========  =====
   Block                         First cut  Now
   ============================  =========  =====
   DAC cells (8)                 672        608
   of which drivers and latches  352        288
   comparators (7)               224        196
   common-mode return            58         58
   bias                          39         39
   DAC array                     33         33
   op-amps, integrators          52         52
   clock buffer, ladder          15         9
   total                         1,093      995
   ============================  =========  =====

   The clock buffer lost its unused ckb driver and two stages, and each DAC
   cell needs one clock inverter instead of two. A larger step limit, a smooth
   clock source without breakpoints (which halved the points but doubled the
   Newton iterations) and bypass were tried and left out. The tt record now
   costs 1.7 s a clock at the chosen settings (56 points a clock, 4.6
   iterations a point, 6.6 ms an iteration), against the 1.0 s aimed at. The
   three corner runs took 15.5 to 18.6 CPU-minutes each, over the 15 minutes
   aimed at for the longest run. With the steered trim (94 devices a cell,
   1,142 MOS in the whole IP) and the 72 start-up clocks, a run of 606 clocks took 21.0 to 24.2 CPU-minutes,
   2.1 to 2.4 s a clock, with five runs sharing the 8 cores (runs
   build/dev/mod_tt, mod_ss_cold, mod_ff_hot). The same tt deck cut to 158
   clocks took 337 s (2.1 s a clock, 50 accepted points a clock, 4.8
   iterations a point, run build/dev/cpu_base), and 413 s with Gear
   integration in place of the trapezoidal rule, which rejected twice as
   many time points (run build/dev/cpu_gear), so Gear was left out. The
   whole tt record at reltol 3e-4 with xtrtol 47, which keeps the same step
   control, read 81.7 dB against 80.5 dB, with 50 accepted points a clock
   and 5.0 iterations a point, as many as at reltol 1e-4 (run
   build/dev/rel3, beside a CI run), so a looser reltol saves nothing here
   and reltol stays at 1e-4. Half the devices are static in conversion (the trim ladders and switches of the eight
   cells, the return's logic and the bias), and without bypass each one is
   evaluated at every iteration.

Step regrowth after the clock corners
   The time points of the tt record fall in a regular pattern: about six in
   the 0.2 ns ramp of each clock edge, then eleven more while the step doubles
   back to the 5 ns limit (record of run build/dev/opts/full_chg12). ngspice
   restarts at first order with a tenth of the last step after every corner
   of a pulse source, so most points of a clock are spent in regrowing the
   step and not on the circuit's own edges. Two changes cut that regrowth.
   A chgtol of 1e-12 in place of 1e-14 lets the step grow on the digital
   nodes of a few fF, and the bench's clock now has 1 ns edges, which the
   clock buffer sharpens. The same tt deck cut to 124 clocks (30 codes):

   ====================================  ======  ==========  ========
   Settings                              Points  Iterations  Rejected
   ====================================  ======  ==========  ========
   chgtol 1e-14, 0.2 ns edges (before)   6928    33249       687
   chgtol 1e-13                          5334    28011       361
   chgtol 1e-12                          4554    25568       17
   chgtol 1e-11                          4121    24393       3
   chgtol 1e-12, 0.5 ns edges            3951    23550       21
   chgtol 1e-12, 0.75 ns edges           3727    21193       13
   chgtol 1e-12, 1 ns edges (chosen)     3590    18709       4
   chgtol 1e-12, 1.25 ns edges           3480    18974       2
   chgtol 1e-12, 1.5 ns edges            4455    44310       232
   chgtol 1e-12, 2 ns edges              4153    42049       185
   ====================================  ======  ==========  ========

   With edges of 1.5 ns or more the step inside the ramp grows past the
   buffer's own switching, Newton fails and points are rejected, so the edge
   stays at 1 ns, clear of that cliff. The same 124 clocks at ss_cold took
   23046 iterations against 25398 with 0.2 ns edges, and at ff_hot 18772
   against 25898 (runs build/dev/opts/ss_cold_r1, ff_hot_r1 and the r0.2
   pair). Whole tt records, sinc3 SNDR in dB:

   ====================================  =======  ========
   Settings                              1 cycle  3 cycles
   ====================================  =======  ========
   chgtol 1e-14, 0.2 ns edges (before)   80.5     80.1
   chgtol 1e-12                          83.2     78.9
   chgtol 1e-11                          78.8     79.2
   chgtol 1e-12, 1 ns edges (chosen)     82.7     81.5
   ====================================  =======  ========

   The records are chaotic and one figure scatters by a dB or two between
   settings. chgtol 1e-12 read 2.7 dB above the earlier record at one cycle
   and 1.2 dB under it at three, 0.75 dB above on the mean of the two. chgtol
   1e-11 read lower in both and saved nothing more over a whole record
   (1043 s against 1058 s), so 1e-12 was taken.

   At ss_cold the one-cycle record fell from 81.4 to 76.4 dB. The same record
   under each setting, with the second and third harmonics fitted on the
   filtered codes and the residual without them (runs build/dev/opts/sc_*):

   ====================================  =====  ======  ======  ========
   Settings                              SNDR   H2      H3      Residual
                                         (dB)   (dBc)   (dBc)   (dB)
   ====================================  =====  ======  ======  ========
   chgtol 1e-14, 0.2 ns edges (before)   81.4   -91.7   -86.2   84.5
   chgtol 1e-12, 0.2 ns edges            73.4   -74.0   -78.3   74.6
   chgtol 1e-12, 0.5 ns edges            76.1   -92.9   -83.4   76.7
   chgtol 1e-14, 1 ns edges              76.9   -90.7   -81.0   78.5
   chgtol 1e-13, 1 ns edges              76.8   -85.0   -80.8   78.3
   chgtol 1e-12, 1 ns edges (chosen)     76.4   -84.9   -77.7   79.5
   ====================================  =====  ======  ======  ========

   With 1 ns edges the record is the same within 0.5 dB whatever the chgtol,
   while with 0.2 ns edges chgtol 1e-12 raised an even harmonic of the
   simulator's own to -74 dBc, so the sharp edges and the loose chgtol do not
   go together. The change with the edge alone (76.9 against 81.4 dB) is as
   large as the scatter of an ideal loop's record with the tone's phase (3 to
   5 dB), and the same ss_cold deck with 3 cycles in 512 codes read 80.7 dB.
   Single records cannot tell a draw of the chaotic loop from a real loss of
   a few dB with the slower edge, so the datasheet gives the bench's 1 ns
   edges as a condition, and the ss_cold figure keeps 4.4 dB over the 72 dB
   aimed at. The third harmonic near -80 dBc at ss_cold in every record with
   slower edges fits the input switches' low overdrive there (entry on the
   input switch at ss_cold). A step limit of 10 ns (5 %
   fewer iterations), xmu 0.45 (5 %), a looser abstol or vntol (under 3 %)
   and itl4 of 30 (slower) were left out. Denormal numbers are not the cost:
   the deck with the processor flushing them to zero, as a diagnostic, took
   5 % less time. A diagnostic copy without the trim legs and their switches
   (432 of the 1,142 MOS) took 127 s against 205 s beside the same load, so
   the static trim costs about as much as its share of the devices.

   The whole tt record now takes 153 iterations and 28 points a clock,
   against about 268 and 50 before. Its 618 clocks took 925 s, 1.5 s a
   clock and 9.8 ms an iteration, with six other runs on the 8 cores (run
   build/dev/opts/full_r1_c1). The cut deck of 124 clocks took 166 s alone on
   the machine, 8.9 ms an iteration and 1.3 s a clock (run
   build/dev/opts/alone_r1), so other runs add about a tenth, and a clock
   still costs more than the 1.0 s aimed at. A calibration run at tt took 10 minutes
   against 18 before (run build/dev/cal_new_tt, 0.36 and 0.69 LSB).

Start-up clocks
   The bench settled 64 codes before its record, while the sinc3 filter
   drops the first 117 codes of the record anyway. It now settles 8 codes
   after the controller's start-up, which saves 56 clocks a run.

Record before the input switches closed
   The controller's start-up grew from 32 to 72 clocks (calibration, below),
   while the modulator bench still began its record 40 clocks after reset.
   The first 30 codes then held the idle pattern with the input open, and tt
   read 58.9 dB (modulator bench, tt, the first run after the merge). The
   bench now takes its start from the controller's start-up count, and reset
   is released at 0.6 us, as in the calibration bench.

Input switch at ss_cold
   At ss_cold the input switches have 1 to 38 mV of overdrive (modulator
   bench, device operating points over 150 clocks), so their resistance
   follows the signal. The same ss_cold record with the switch gates driven
   from an ideal 2.5 V, as a diagnostic copy, read 76.3 dB against 72.5 dB.
   That record was made with the controller's 32 start-up clocks, while the
   filtered gate line still settled (calibration, below). With the 72 clocks
   and the first integrator at its present impedance level the same ss_cold
   record read 81.4 dB with the W = 40 um switch (run build/dev/mod_ss_cold)
   and 78.6 dB with one of 160 um, whose Ron is 45 ohm and flat within 10 %
   (run build/dev/sw160_ss_cold, a copy of the circuit). The records are
   chaotic and scatter by a dB or two (tt read 80.5 and 78.9 dB in the same
   pair), so the wider switch gave nothing measurable and the 40 um switch
   stays.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at four crossings of
the specification's ranges, outside CI: ss, 1.7 V, -40 C with res and cap low
(RC about 0.73); ff, 1.7 V, 125 C with res and cap high (RC about 1.33); and
sf and fs at 1.8 V, 27 C. The op-amp and noise benches run at -40 and 125 C
as their rows ask, and rows with samples take two, the fewest that signoff
takes. The modulator bench runs at the two RC ends. Figures from runs
build/crossings/blocks and build/crossings/modulator (schematic, with the
extracted DAC array), worst over the temperatures:

===============================  ========  ========  ========  ========
Figure                           ss, low   ff, high  sf        fs
                                 RC        RC
===============================  ========  ========  ========  ========
ota1 gain (dB), row 50           57.65     52.45     58.07     49.39
ota1 UGF (MHz), row 60           113.4     164.0     144.4     114.7
ota1 phase margin (deg), row 55  66.0      76.3      73.3      69.4
ota2 UGF (MHz), row 100          125.0     121.5     129.5     115.2
ota2 phase margin (deg), row 45  59.0      66.4      63.5      61.7
ota2 CM margin (deg), row 45     51.3      63.9      61.1      57.0
noise (uV), row 35               26.5      32.3      29.2      30.1
comparator sigma, middle (mV)    1.10      1.05      1.22      1.05
comparator sigma, outer (mV)     4.59      3.59      4.36      4.14
comparator delay (ns)            1.38      0.92      1.03      0.92
dac_match (%), row 0.08          0.023     0.025     0.028     0.030
worst DNL of the trim (LSB)      0.38      0.31      0.26      0.34
sinc3 SNDR (dB), row 70          83.0      73.5
peak v1, v2 (V a side)           0.25,     0.10,
                                 0.35      0.23
===============================  ========  ========  ========  ========

The comparator figures are sigmas of two samples, so they show only that the
quantizer works there; the offset rows themselves take 30. At ff with high
passives the middle threshold moves by 0.8 to 0.9 mV and the outer one by
-4.7 to -4.8 mV with the previous decision, against 0.3 and -2.0 mV or less at
the locked corners (outer threshold depends on history, above).

Listed misses at the crossings:

- ota1 gain is 49.39 dB at fs and 125 C, under the row's 50 dB. The fs corner
  weakens the PMOS loads while the hot NMOS pairs lose output resistance. The
  locked corners give 52.4 dB or more. Not mended here; longer second-stage
  devices would be the next step.

Failures met at the crossings and mended:

- The noise bench stopped in one mismatch sample at ss, -40 C with low
  passives: its operating point put ota1 at a rail (v1 at -1.63 V), a false
  solution of the bench's DC servo loop. The same deck with a nodeset at the
  centre read 26.7 uV, and the bench now carries that nodeset.

Bench run time
--------------

The comparator and dac_trim benches took about 45 of the 230 CPU-minutes of
a CI run. Both now simulate less for the same figures, to within the
convergence noise described in the last entry. Unless said
otherwise, a CPU figure below is the user and system time of ``signoff sim``
(ngspice, Python and signoff together) divided by the samples, with the old
and the new bench run side by side on one core each so that both saw the same
load. All runs are on the schematic, with the extracted DAC array where the
bench holds it.

Comparator searches in fixed windows
   Every sample ran 24 transients of 56 ns, because each of the four searches
   bisected a fixed window: 128 grid steps around the preamplifier's null,
   then 32 around the first result. Over the 90 samples of the row (run
   build/dev/cmp/row_base) the first result lay 6.3 grid steps (1.0 mV) from
   the null in standard deviation and 16 steps at most. The second search of
   the middle comparator ended within two steps of the first, and that of the
   outer comparator 8 to 13 steps higher.

   Each search now tries a guess, steps away from it in doubling steps until
   a trial decides the other way, and bisects between the last two trials.
   The first search starts at the null with a step of 4, the second at the
   first result (10 steps higher for the outer comparator) with a step of 1.
   Trials stay on the same grid, now counted as integers from the threshold.
   Both bounds of every result are simulated trials. In the old search a
   bound could be a window edge, and a threshold in the edge step of a window
   could shift the window down and up again until the run stopped.

   ==========================  ==============  ======================
   Run (schematic)             Transients      CPU
                               old, new        old, new
   ==========================  ==============  ======================
   tt, 4 samples               96, 60          10.1, 7.2 s a sample
   ss_cold, 4 samples          96, 66          11.9, 9.6 s a sample
   whole row, 3 x 30 samples   2160, 1424      14.8, 10.6 CPU-min
   ==========================  ==============  ======================

   Runs build/cpu/cmp_old_* and cmp_new_* (4 samples) and
   build/cpu/cmp_row_old1 and cmp_row_new1 (row). Alone on a loaded machine
   the new row took 13.9 CPU-minutes (run build/cpu/cmp_row_new, two jobs).

   offset_mv, outer_offset_mv and both hysteresis figures are unchanged in all
   90 samples. delay_ns moved in 7 of the 90, up by 0.9 to 17.6 ps, because it
   is the slowest changed decision among the trials that a search happens to
   run, and the delay is not monotonic near the threshold (ss_cold sample 13:
   1.341 ns two steps above the outer threshold, 1.283 ns one step above). The
   worst delay of each corner is unchanged (1.0947, 1.8081 and 0.7877 ns).

   Cheaper transients were measured on the two trials either side of the
   middle threshold (tt, sample 1) and not kept. trtol of 14 or reltol of
   2e-3 cut the transient iterations by 12 to 14 % but moved the delay from 0.904
   to 0.925 ns, gear integration flipped one decision, and a 10 ns step limit
   saved 0.6 %. Nodesets on the latch nodes raised the operating point from
   47 to 58 iterations.

dac_trim operating points in gmin stepping
   Every operating point of a dac_trim run starts from the kit's guess, and
   those that need more than 100 Newton iterations fall back to gmin stepping,
   which costs about 240 more. In sample 1 that was 10 of 45 points at tt, 23
   at ss_cold and none at ff_hot, and all 45 at the fs crossing. Nodesets on
   groups of nodes, taken from a converged point, showed where Newton stalls:

   - at ss_cold, the array drains (between the long array devices and the
     cascodes) and the trim dump rail. With the filter bypass closed, the eight
     array drains alone took eight of the first nine points under 100
     iterations, and 47 nodes (array drains, cascode drains, dump rail and
     bias lines) brought every point to 27 to 36;
   - at fs, the reference diode iref, or either return gate line;
   - at ff, 1.7 V and 125 C with high passives, the middle node ga_m of the
     return's swap gate, which carries no current while the return is dumped.

   The bench now works as follows:

   - Newton may take 400 iterations before gmin stepping. No point needed
     gmin stepping in the 12 samples below.
   - The four swept codes come before the bisection, whose second step always
     lands on code 32 or 96 and is taken from them. A run holds 41 points
     instead of 45, and each point is bit for bit the same as in the old order
     (tt and ss_cold, sample 1).
   - Nodesets start the eight array drains and the dump rail at 0.55 V, iref
     at 0.86 V and ga_m at 1.25 V. Over the three corners and the fs and ff
     crossings these nodes sit at 0.49 to 0.65, 0.81 to 0.90 and 1.05 to
     1.36 V. Every nodeset adds 5 to 10 million instructions to each point
     (callgrind, tt), so no other node is set.

   ========================  ========  ========  ========  ========
   Newton iterations of a    tt        ss_cold   ff_hot    fs
   run, sample 1
   ========================  ========  ========  ========  ========
   old bench                 4228      11272     1540      12472
   400 direct iterations     3280      5200      not run   not run
   and 41 points             2995      4710      1422      24696
   and the nodesets          1160      2392      1274      1096
   ========================  ========  ========  ========  ========

   The iterations come from runs in build/dev/trim. At fs, 400 direct
   iterations alone doubled the cost, since every point still ended in gmin
   stepping. Side by side over 4 samples (runs build/cpu/trim_old3_* and
   trim_new3_*) a sample took 30.1 against 21.6 s at tt, 53.1 against 22.6 s
   at ss_cold and 16.6 against 17.7 s at ff_hot. About 3 s of a sample is the
   parse of the kit's models and 4 s is spent outside ngspice, so ff_hot gains
   nothing. For the 48 samples of a CI run (two configurations, 8 samples at
   each of three corners) that is about 16.5 CPU-minutes instead of 26.6. The
   four crossings of ``make crossings`` now take 19 s a sample with no gmin
   stepping (run build/cpu/cross_trim).

   Two other starts were measured in build/dev/trim and not kept. Nodesets
   from the reference point need a second ngspice process, because a nodeset
   cannot be set from the control language, and with 47 of them a point cost
   as much CPU as a point without, so tt took 27.5 s against 21.8 s.
   Initial conditions on all 912 MOS devices from the reference point, set
   with ``alter``, gave 2678 iterations at tt against 3280 but 7398 at ss_cold
   against 5200.

dac_trim figures not reproducible to their last digits
   The new bench prints the same best codes and reference_ua as the old one in
   all 12 samples above, and lsb_pct and range_pct within three units of the
   sixth digit. spread_pct moved by up to 5.0e-5 % (ss_cold sample 1), dnl_lsb
   by up to 0.0011 LSB and fit_lsb by up to 0.0005 LSB. These digits are
   noise of the convergence, so no change of the convergence path could keep
   them:

   - At ss and -40 C the DAC gate line vbn, behind its 1e10 ohm filter, is
     left 14 to 84 nV above vbl by each point (sample 1), which moves both
     cells of that point by 2 to 8 pA. With the filter's bypass closed, the
     deck with 100 and with 400 direct iterations agreed within 1 fA there.
   - At tt the cell currents of two paths still differ by up to 2 pA, about
     the 1e-6 reltol of a 14 uA cell.
   - At tt the old deck printed spread_pct 0.0250545, and 0.0250589 when a
     ``rusage`` report was only added after each of its points.

   Read the bench's spread, DNL and fit figures to about 6e-5 %, 0.001 LSB
   and 0.0005 LSB. The bypass stays open in the bench, because closing it
   raised the iterations at tt (77 from the start against 26) and the row
   reads a spread of 0.02 to 0.03 % against its 0.08 %.

dac_trim with the loop filter in reset
   The first integrator, the second integrator and the quantizer add 253 MOS
   devices and 54 resistors and capacitors to the deck's 912 MOS devices. At
   tt the 41 points of sample 1 take 1227 Newton iterations against 1160, so
   the cost is in each iteration. Part of it is the 36 new
   nodesets, since each one added 5 to 10 million instructions to a point of
   the old deck (callgrind, above), but their share was not measured. The
   same 24 samples (8 at each of tt, ss_cold and ff_hot, two jobs) took
   345.7 CPU-seconds before and 796.1 after (runs build/dev/trim_old and
   build/dev/trim_new2), 14.4 against 33.2 s a sample. By corner, a sample
   took 13.6 against 31.8 s at tt, 17.2 against 38.5 s at ss_cold and 11.7
   against 28.5 s at ff_hot (wall time of each sample's folder, one thread
   each, the two runs one after the other on a shared machine). That is 2.2 to 2.4 times the old cost, over the 1.5 times that we
   aimed for, and about 15 CPU-minutes more for the 48 samples of a CI run.

Device bypass in the calibration bench
   The six calibration runs were the largest share of CI (about 80
   CPU-minutes) before the model and agreement benches came. Device bypass at
   reltol 1e-4 skips the static trim legs and switches, which are a third of
   the whole IP's MOS devices. We ran the calibration bench both ways on the
   same seeds (tt and ss_cold, samples 1 and 2; runs build/dev/b8/cal_ref,
   cal_ref_ss and, with bypass, build/cal_byp and cal_byp_ss of a copy):

   - every one of the 56 comparisons gave the same decision, so the SAR codes
     and code_error_lsb (0.36, 0.69, 0.38 and 0.35 LSB) are the same;
   - v2 at the read edges moved by 0.27 mV at most, against about 4.3 mV a
     trim step at tt;
   - a run took about a quarter less time (tt sample 1: 8.6 against 11.4
     minutes of wall time, side by side).

   The modulator deck keeps bypass off. The same test there gave 82.7 dB at
   tt either way, but 74.5 against 76.4 dB at ss_cold, with the second
   harmonic of the sinc3 record at -74 against -86 dBc (runs
   build/dev/b8/fbyp_ss and fref_ss, 512 codes). The 30-code deck showed that
   a later ``.option bypass=1`` line overrides the shared options file (the
   same 18,860 iterations as a deck with bypass in that file).

Short start-up of the calibration bench
   The calibration bench spent 84 of its 476 clocks on the supply ramp and
   the product's 72 start-up clocks, which the modulator bench already runs
   at every corner. Its check build of the controller now has a start-up of
   4 clocks, the supply is at its value in the operating point and rst_n
   rises at 0.1 us, as in the agreement bench, which found that the
   integrators must be held at mid supply while the operating point is solved
   (agreement of model and transistors, below). A run holds 398 clocks.

   Against the runs with bypass above (tt and ss_cold, samples 1 and 2; run
   build/dev/b8/cal_short), three samples ended on the same codes with the
   same code_error_lsb. In ss_cold sample 1, cell 0 ended on 85 instead of 84,
   one step up on its last bit, where v2 at the read edge was 0.8 mV, a fifth
   of a step, so code_error_lsb read 0.59 instead of 0.38 LSB.

CI over its CPU budget
   With the model, agreement, logic and flow benches in it, CI must stay within
   240 CPU-minutes so that a 2-core machine ends it within 120 minutes. The CI
   run of 93491f6 took 308.0 CPU-minutes and 59 minutes of wall time on 8
   cores, so the budget is not met. The agreement row took 115 of them (97 in
   its 15 transients of 294.5 clocks at 1.16 to 1.50 s a clock, 17 in the
   model bench's block simulations that each run repeats), the calibration
   runs about 56 and the modulator runs about 45. What was tried:

   - Device bypass in the calibration and agreement decks (entries above and
     in the agreement section), about a quarter off each of their runs.
   - A start-up of 4 clocks from a settled operating point in both decks, 16
     and 21 % fewer clocks a run.
   - Four runs at a time in place of eight, on the belief that eight runs
     share the memory bus badly (a second CI run on 165009f with ``-j 4``,
     stopped after its agreement runs).
     The agreement's transients took 334 to 367 s at tt and 383 to 387 s at
     ss_cold, against 365 to 372 and 406 to 440 s with eight at a time, 6
     to 8 % less, while the wall time grew. CI keeps signoff's own
     parallelism.

   Not tried yet: an agreement model side that runs only what a DC mean
   needs (the loop deck and the cells at mid code, about 10 s in place of
   about 70 s a run), and fewer devices in the static trim legs of the DAC
   cells, which are 432 of the 1,142 MOS devices of the whole IP (a
   diagnostic copy without them took 127 against 205 s, entry on the step
   regrowth after the clock corners). Both were tried later (CI on two
   cores, below).

CI on two cores
---------------

CI must end within 120 minutes on the project's 2-core machine kind, and we
aim at 100, so it may cost about 180 CPU-minutes (half of them plus about 10
minutes of tail). The CI run of cd1cdd1 took 289.5. Unless said otherwise, a
CPU figure below is user and system time of ngspice or of the bench's child
processes, taken with up to six other runs on the 8 cores, which moves a
figure by about 10 % from one run to the next. A whole-IP clock of the
agreement deck cost 0.68 and 0.61 s in two runs of the same transient (tt,
vin 0.6, runs build/dev/agr_before_tt06 and agr_after_tt06, before and after
the change of its model side), against 1.16 to 1.50 s in the CI run, where
eight runs shared the machine.

Agreement model side at mid code
   Each of the 15 agreement runs repeated the model bench's DAC deck, whose
   trim searches take ten DC points a pair of cells to fit the nine trim
   legs of each. With calibration off the model reads every cell at mid code
   only, so the bench now has a DAC deck of its own: the model bench's deck
   with one DC point per pair of cells at code 64 in place of the searches.
   The cell's current there is written as its leg 0 and the other legs as
   zero. The reference cell, the return points and the switching-delay
   transient stay. That transient had a step limit of 0.02 ns, 600 points
   on the whole DAC, and took 9 of the deck's 17 s at tt, so its limit is
   now 0.1 ns. The loop and comparator decks are the model bench's own.

   We ran the model side alone from the header and netlist of signoff's own
   agreement runs, old and new, for the five inputs (runs
   build/dev/side/old_tt, new2_tt, old_ss, new_ss, old_ff and new_ff):

   ========  ==============  ==============  ====================================
   Corner    DAC deck (s)    Model side (s)  Mean codes of the model, vin -0.6
             old, new        old, new        to 0.6, old and new alike
   ========  ==============  ==============  ====================================
   tt        22.0, 10.5      33.0, 26.1      1.43359 2.46875 3.50000 4.53125
                                             5.56641
   ss_cold   32.2, 11.3      45.4, 24.0      1.46484 2.48438 3.50000 4.51562
                                             5.53516
   ff_hot    17.8, 7.6       30.8, 18.1      1.43750 2.46875 3.50000 4.53125
                                             5.56641
   ========  ==============  ==============  ====================================

   The cell currents at code 64 agree with the fitted legs' sum to 1e-6 of
   the current. dac_delay moved from 424.9 to 428.9 ps at tt, from 572.0
   to 573.6 ps at ss_cold and from 342.6 to 347.2 ps at ff_hot. The
   comparator deck took 8.3 and 12.5 s at tt for the same work, which is
   the load's share. In the bench itself the
   model side took 36 s before and 18.9 s after (tt, vin 0.6), and 18.7 s at
   ss_cold, vin 0.6, where error_pct read 0.1116 %, the worst of the CI run
   (build/dev/agr_after_ss06). The whole row at tt (build/dev/agr_after_tt)
   gave the transistors' means of the earlier run with bypass and the
   model's above, so 0.000 to 0.056 % as in CI. At ss_cold
   (build/dev/agr_after_ss) the row read 0.000 to 0.112 % and at ff_hot
   (build/dev/agr_after_ff) 0.056 to 0.112 %, also as in CI. The model side
   of a run took 18 to 26 s in these 15 runs.

Single long trim devices have no model
   The trim's series stacks (four nfet_01v8 of L 20 um in the units and the
   bit 4 leg, two or three of L 18 um in the ladder) were to become single
   devices of the whole length, 152 fewer of the whole IP's 1,142 MOS. The
   models that signoff includes are the kit's combined continuous set, whose
   nfet_01v8 bins end at L 20.2 um, and ngspice stops on a device of L 80 um
   ("could not find a valid modelname", build/dev/bins). The bins to L 100
   um are in the kit's older per-corner files, which no bench loads. A
   single device of L 20 um with a stack's W/L has a third (ladder pairs)
   to a sixteenth (units, where W would be 0.25 um, under the 0.42 um
   minimum) of its area, so 1.7 to 4 times its sigma. Every stack already
   has the fewest devices of L 20.2 um or less that make its length (80, 54
   and 36 um), so the stacks stay, and the dac_trim and modulator benches
   were not rerun.

   In the continuous set the threshold shift of nfet_01v8 is drawn with a
   sigma of sw_mm_vth0 / sqrt(l w mult), times geometry factors that lie
   within 0.5 % of one another for L 20 and L 80 um at W 0.99 um. A single
   device of the stack's area would have kept its sigma.

Simulator settings on a short record
   Settings were compared on the agreement deck cut to 100 clocks (tt, vin
   0.6, with bypass, build/dev/opts). Transient iterations and time points
   do not depend on the load, so they are the figures to compare:

   ===========================  ==========  ========  ========  ===========
   Settings                     Transient   Accepted  Rejected  CPU (s)
                                iterations  points    points
   ===========================  ==========  ========  ========  ===========
   agreement deck               16247       2895      4         72.2, 66.4
   vntol 1e-5                   15993       2893      3         65.2
   abstol 1e-10                 15999       2891      2         63.4
   vntol 1e-5, abstol 1e-10     15693       2899      4         62.8
   step limit 10 ns             15319       2599      14        61.1
   step limit 25 ns             15685       2605      21        69.9
   gear integration             17371       3093      91        74.1
   ===========================  ==========  ========  ========  ===========

   A clock holds 29 time points, 16.5 of them within 2 ns of the two clock
   edges. The other 12 are mostly set by the 5 ns step limit of ``tran
   5n``, but they converge in few iterations, so a limit of 10 ns took 10 %
   of the points and 6 % of the iterations. On the whole record (tt, vin
   0.6, the two decks side by side, build/dev/tmax) it gave the same mean
   code of 5.56641 with 44,735 iterations against 47,348 and 53 rejected
   steps against 9, in 189.6 against 190.2 s, so it saves no CPU.
   Tolerances saved 2 % of the iterations at most, and gear integration
   rejected 91 steps. The whole-IP settings stay, and the other four inputs
   were not run with the 10 ns limit.

The two-core run
   CI pinned to two cores (``taskset -c 0,1 bash .ci/run``, fresh clone of
   97e92a5, empty HOME) took 93.5 minutes and 180.6 CPU-minutes, with the
   benches on their real neighbours and the new bias block. Its agreement
   runs stopped in the model side, because agreement.py found the model
   bench's DAC deck by a heading (``* RETURN, ALL CELLS DUMPED``) that the
   deck had renamed when the return's measurement moved to three cells a
   side. Both benches now share the heading as a constant of the model bench,
   and a unit test builds the mid-code deck without any simulation. The
   transistor side had already run, 0.63 s a clock. The table by bench is
   in the README (Run time).

Calibration logic
-----------------

The controller (``rtl/calibration.sv`` and ``rtl/cal_compare.sv``, product
parameters) is checked by two Icarus benches that ``benches/logic.py`` runs as
the logic bench, and is taken through the kit's stock OpenROAD flow by
``flow/flow.py``. Neither bench has a process corner, so both run once.

The reset test (``tests/rtl/calibration_reset_tb.sv``) lets the controller run
three clocks from an unknown state and then asserts rst_n for two clocks, off
the clock edges, at each of these points:

- power-up, and 30 clocks into the start-up;
- inside the interval of bit 3 of cell 0, and in the reset phase of cell 4;
- on the clock after the last read of cell 0, and in the finishing step;
- in conversion after a calibration;
- during the start-up and in conversion with cal_en low.

Every one of the 64 output bits is sampled on each falling edge and 1 ns after
each edge of rst_n, from the first assertion on. reset_unknowns counts the bits
that are x or z. While rst_n is low the outputs must also hold their reset
values (every trim at 64, every cell and the return dumped, integrators in
reset, filter bypass on), and a wrong value adds to failures. A sequence that
stalls stops the test with ``$fatal``, so the bench fails.

The bench around the model (``tests/rtl/calibration_model_tb.sv``) connects the
controller to ``ctsd_loop`` by name, with q_mid on q[3], and runs three cases.
``benches/logic.py`` writes each case's parameter file with block values rounded
from the model bench's parameters at tt (sample 1, run build/dev/model_tt) and a
seeded mismatch of every cell at mid code:

=========  ======  =====================================================
Case       cal_en  Cell mismatch at mid code
=========  ======  =====================================================
spread     1       -2.5 % and +2.5 % on cells 0 and 1, the rest drawn
                   within +-2.5 % (seed 11)
outside    1       +4 % on cell 0, -3.5 % on cell 3, -4 % on cell 6,
                   the rest drawn within +-2.5 % (seed 12)
cal_off    0       drawn within +-2.5 % (seed 13)
=========  ======  =====================================================

Each leg of the trim carries up to 0.08 LSB of error, so the trim stays
monotonic. The file sets both op-amp offsets and every comparator offset to
zero and the two return units equal, so the common offset of the trim path is
zero in these cases. The best code of a cell is then the code whose
``cell_current`` lies nearest ``cell_current(7, 0)``, the reference.

On every falling edge after the release the bench checks:

- no output bit is unknown, and done never falls once it has risen;
- the filter bypass is on for exactly the 72 start-up clocks, with the inputs
  open, the integrators in reset and every cell and the return dumped;
- during calibration the inputs stay open, at most one cell is steered, and
  with no cell steered the integrators are in reset and the reference and the
  return are dumped;
- each steering window holds one cell, the reference and the return for 22
  clocks, the first 2 with the integrators still in reset and the next 20
  free, with ret_swap high from clock 5 to clock 14 of the interval;
- at least 2 clocks of reset with everything dumped come before each window;
- the windows take the cells in order 0 to 6, seven each, and each window's
  trial code is the code read so far with the trial bit set;
- each read (q[3] after the edge that closes the window) keeps or clears the
  trial bit, and no other cell's code moves;
- in conversion the inputs conduct, the integrators are free, only the
  reference is dumped, and the trims do not move for 100 clocks.

At the end every cell's code must equal the code that its reads give and lie
within one code of its best code. A cell whose best code is 0 or 127 because
its target lies outside the trim range must end exactly there. With cal_en
low every code must stay at 64 and conversion must follow the start-up
directly. Runs of ``signoff sim signoff/modulator.toml logic`` (tt, model
``ctsd_loop`` on the bench's parameters) gave:

=======  ========================  ========================
Cell     spread: code (best)       outside: code (best)
=======  ========================  ========================
0        117 (117)                 0 (0), outside
1        10 (11)                   43 (44)
2        12 (13)                   29 (30)
3        91 (91)                   127 (127), outside
4        68 (68)                   51 (51)
5        109 (110)                 66 (67)
6        20 (20)                   127 (127), outside
=======  ========================  ========================

failures = 0 and reset_unknowns = 0, with 5650 samples in the reset test. The
SAR ends on the last code that reads weaker, so it lands on the best code or
one below it. The logic bench takes about 9 s of CPU, most of it in the model
under Icarus.

The planted fault (``tests/faults/cal_interval_late.patch``) makes the
interval counter stop one clock late. The bench reports one failure for each of
the 49 windows in the two calibrating cases (failures = 98), while the final
codes and the reset test still pass.

The flow (``flow/config.mk``, ``flow/constraint.sdc``, ``flow/flow.py``) runs
the stock sky130hd flow from synthesis to the final GDS and its KLayout DRC in
a run folder under build/ or $SIGNOFF_DIR. The constraints are:

=======================  ==================================================
Item                     Setting
=======================  ==================================================
clk                      50 ns, uncertainty 0.25 ns setup and 0.1 ns hold
derate                   0.95 early, 1.05 late, cells and wires
q_mid, cal_en            valid from 5 ns after the rising edge, held 0.5 ns
outputs                  required 3 ns before the falling edge
rst_n                    false path (below)
corners                  slow ss_n40C_1v60, fast ff_n40C_1v95
=======================  ==================================================

rst_n is not timed. On the first edge after its release only the lowest bit of
the start-up counter changes, so a release that reaches some registers one
edge late lengthens the start-up by a clock. ``signoff sim
signoff/modulator.toml flow`` (run build/signoff/modulator.sim.flow) gave:

============================  ==========
Figure                        Value
============================  ==========
violations (route DRC,        0
antennas, slew, capacitance,
fanout, KLayout DRC)
setup slack, slow / fast      16.37 / 20.29 ns
hold slack, slow / fast       0.098 / 0.144 ns
cells, less fill and taps     465
CPU of the flow               373 s
============================  ==========

Slack comes from ``report_checks`` on the final database with its extracted
parasitics, one corner at a time, the worst over the path groups.

report_worst_slack has no corner option
   The first corner report called ``report_worst_slack -corner`` and the final
   step stopped with STA-0562. This OpenSTA names its corners scenes, so the
   report now runs ``report_checks -path_delay max|min -scenes CORNER -format
   slack_only`` after the flow's final report.

Slow library at the hot end
   The first runs used ss_100C_1v60 as the slow corner. On the same routed
   design ss_n40C_1v60 gave 16.09 against 16.61 ns of setup slack and 0.11
   against 0.26 ns of removal slack, because these cells are slower cold at
   1.6 V. The slow corner is now the cold library.

Delay cells on the hold paths
   With rst_n timed at 0.5 to 5 ns after the edge, 0.25 ns of uncertainty in
   every check and a hold margin of 0.2 ns, the flow inserted 84 delay cells
   for hold. The false path on rst_n removed 13 of them. The others sat on
   register paths with 0.09 ns of hold slack at the fast corner before repair.
   The hold uncertainty now leaves out the jitter, which a check on one edge
   does not see, and the margin is 0.1 ns. That left 19 delay cells beside the
   64 port buffers.

Pin access twice
   Global and detailed routing each run the router's pin access, about 80 s of
   CPU for the 95 unique instances, and the detailed route takes about 150 s
   more. Together they are about 80 % of the flow's CPU. Removing the power
   grid shortened pin access only from 91 to 73 s.

Logic bench values of its own
   The logic bench first held round values of its own (RC2 of 62 ns against
   91 ns measured, a trim LSB of 4.7 nA against 7.3 nA and a reference of
   10 uA against 14.3 uA), while its configuration said that it ran on the
   model's typical parameters. It now takes every block value from the model
   bench's tt parameters, rounded (ota1's fitted second pole of 31.6 GHz,
   the top of the fit grid, included as it stands). The three cases still end
   with failures 0 and reset_unknowns 0 (run build/dev/logic), and the planted
   fault ``cal_interval_late.patch`` still fails the bench with 98 failures
   (a copy of the tree with the patch applied, run by ``signoff sim``).

Loop model
----------

The long records use a real-number model of the whole loop in
SystemVerilog (``model/ctsd_loop.sv``), run with the product calibration
controller by ``model/model_tb.sv``. The model bench (``benches/model.py``)
first simulates the blocks at the corner and seed of its run, writes every
parameter with the simulation that set it, and then runs the model eight
times: calibrated and uncalibrated, each at the measured RC and at 0.8, 1.0
and 1.2 of nominal. Each record is 65,536 codes of a -3 dBFS tone of 127
cycles (38.8 kHz), and SNDR is taken in 250 kHz with a Blackman-Harris
window.

The model holds the loop as six states, differential throughout: the
voltage across C1 and C2 and two poles of each op-amp. Each op-amp is
A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)) with its input offset, and both
virtual grounds are solved at every instant from the input, the DAC and the
feedback branch through Rz and C. The reset switches hold both capacitors
at zero. Each DAC cell sinks its trimmed current from the side its
retiming latch chose at the falling edge, after the measured switching
delay. The return sources 3.5 units a side in conversion and one unit a
side in calibration, swapped with ret_swap. Each comparator decides on the
rising edge against its ladder threshold plus its own offset and drives q
after its own delay. The input noise is a seeded sequence, one Gaussian
value a clock, at the .noise density.

Between events the loop is linear with constant inputs, so the model steps
it exactly with exp(A t) and its integral. A is read from the equations
column by column, and the propagators are kept for each interval and mode,
since the same intervals recur every clock. A 65,536-code record takes
about 1.3 s.

==================  ===========================================================
Parameters          Block simulation
==================  ===========================================================
r_in                loop deck: Rin, its switch and the 100 Ohm source, from vg1
                    over the source current at 10 kHz
r_z1, c_1, r_2,     loop deck: copies of the integrators' own resistors and
r_z2, c_2, rc_1,    capacitors, read from the cells, AC at 10 kHz; rc is RC over
rc_2                its tt, 27 C value
ota1_*, ota2_*      loop deck: ota1 in its integrator, loop broken at its output
                    as in the ota1 bench, gain vg to v of both op-amps fitted;
                    offsets from the operating point
cell0_leg0 to       dac_trim deck: the leg currents of each cell fitted to its
cell6_leg8,         search points, the reference cell, the return with all cells
cell7_current,      dumped, and a transient of cell 0 switched by its code
return_p to _b,
dac_delay
comp0 to comp6      comparator deck: the comparator bench's search, run for all
offset and delay    seven comparators from below
noise_density       noise deck: the noise bench's first sweep in five points a
                    decade, taken as white over the band
==================  ===========================================================

The RC cases keep the measured resistors, since the DAC current follows
them through iref, and scale both capacitors so that each RC is the given
share of nominal.

Checks of the model
   With ideal cells, no offsets, no noise and op-amps of 2 GHz gain-bandwidth
   (``tests/cases/model_ideal.txt``) the model reads 81.6, 76.9 and 72.6 dB
   at RC 0.8, 1.0 and 1.2, against the 73 to 83 dB that the plan gives for
   its ideal loop. The 72.6 dB at RC 1.2 reflects b2 = 0.65, which the loop
   took after the plan. The same model with the parameters of tt without
   mismatch, calibration off and the modulator bench's record (1 cycle in
   512 codes after 8, sinc3) reads 81.7, 79.3 and 80.5 dB with three noise
   seeds, against 82.7 dB for the transistors (main row, tt). With 3
   cycles it reads 80.2 dB against 80.1 to 81.5 dB for the transistors. Its
   peaks of v1 and v2 are 0.12 and 0.24 V a side against 0.13 and 0.26 V.

Op-amp fit with two poles
   A fit of two poles to the gain of ota1 failed at ss_cold and ff_hot, 38 %
   off the measured gain or with a pole in the right half plane. The nulling
   resistor puts a zero near 80 to 180 MHz, and the gain of ota1 then stays
   near 1.3 to 1.8 from 100 to 300 MHz at ss_cold. The fit now has a zero,
   searches the zero and the second pole on a grid, takes A0 and the first
   pole from a linear fit for each pair, and stops where the gain falls to
   1.5, which covers the closed-loop bandwidth of the direct path. It lies
   within 2 to 4 % of the measured gain from 1 MHz up at every corner.

Runge-Kutta too slow
   A fourth-order Runge-Kutta step of 0.25 ns, and less where the op-amp
   poles asked for it, took 32 s of CPU for one record. The exact step
   takes 1.25 s and gave the same codes.

Noise deck cost
   The noise bench's deck took 64 s a run under signoff at tt. Without the
   bench's start-up file (``ng_nomodcheck``, ``ngbehavior=hsa``) ngspice
   spends 25 s in subcircuit expansion, and its operating point needs true
   gmin stepping (5 to 10 s, twice, since the .noise analysis finds its own
   operating point again). The model bench runs it with the dac_trim start-up
   file, without the DAC-alone copy, and with one sweep of five points a
   decade. The separate operating point and its centring check are left out,
   and the gain from input to v1 at 100 Hz is checked instead.

Icarus and unpacked arrays
   Icarus 13 takes no unpacked array as a task argument or return value, and
   no whole-array assignment, so the model's matrices are module arrays
   copied element by element.

Results of the model bench
   The sndr row (3 corners, 3 samples, schematic with the extracted DAC
   array, run build/dev/full_model) reads, in dB:

   ========  ===========  =============  ===========  ==============
   Corner    Measured RC  sndr_db        Worst case   sndr_uncal_db
   ========  ===========  =============  ===========  ==============
   tt        1.00         73.2 to 74.0   RC 1.2       67.3 to 70.3
   ss_cold   1.24         73.5 to 73.9   measured RC  66.0 to 68.9
   ff_hot    0.81         72.6 to 74.4   RC 1.2       69.5 to 71.4
   ========  ===========  =============  ===========  ==============

   The row of 68 dB is met everywhere. The stretch row of 74 dB is missed
   in 7 of 9 runs, by up to 1.4 dB, and the loop's quantization noise at
   high RC is the cause: the ideal loop itself reads 72.6 dB at RC 1.2. The
   uncalibrated stretch row of 60 dB is met. Calibration in the model ends
   every cell within one code of its best code after the common offset of
   the trim path, which moved all seven codes by 6 to 11 codes together
   (op-amp offsets of up to 4 mV in these samples).

   The planted fault (``tests/faults/rz2_short.patch``, Rz2 drawn at the
   length of Rz1) reads 41.7 and 42.0 dB at tt in two samples.

   The nine runs took 667 CPU-seconds, 74 s a run. One run at ss_cold alone
   took 100 s: 4 s for the loop deck, 44 s for the DAC deck, 26 s for the
   comparators, 16 s for the noise and 9 s for the eight records, which is
   over the 90 s aimed at.

Agreement of model and transistors
----------------------------------

The agreement bench (``benches/agreement.py``) holds the whole modulator as
the modulator bench does, with calibration off and a DC input of vin times
0.8 V differential about vcm through the 100 Ohm driver. Once the controller
closes the input switches, the bench drops 32 codes and takes the next 256.
The loop model then runs at the same input with the parameters of the model
bench's loop and comparator decks at the same corner and the DAC cells
measured at mid code (CI on two cores, below), and the bench prints

``error_pct = 100 |mean code of transistors - mean code of model| / 7``

beside both means and the CPU time of each side. The model runs without its
input noise, because the ngspice transient carries no device noise. Both
records start alike: integrators in reset and the input open until the
controller converts, then the same 32 codes dropped.

A mean of 256 codes moves in steps of 1/256 code (0.056 % of full scale), and
two records whose code sequences diverge can differ by a few steps before
any model error. At tt and vin 0.6 the two records agree in only 138 of
their 256 codes.

The row's runs gave the figures below (schematic, with the extracted DAC
array). The tt runs (build/dev/row_all) used the model's first cut, and the
ss_cold and ff_hot runs (build/dev/row_corners) its later op-amp fit (entry
on the model parameters at ss_cold). CPU times are user and system seconds
of the bench's child processes (ngspice and the model), with two runs of
ours at a time and up to six other runs on the 8 cores.

=======  ====  ===========  =========  =========  ===========  =====  ===========
Corner   vin   Mean code    Mean code  error_pct  Transistors  s a    Model side
               transistors  model      (% FS)     CPU (s)      clock  CPU (s)
=======  ====  ===========  =========  =========  ===========  =====  ===========
tt       -0.6  1.43359      1.43359    0.000      445          1.51   65
tt       -0.3  2.46875      2.46875    0.000      440          1.50   67
tt        0.0  3.50000      3.50000    0.000      449          1.52   77
tt        0.3  4.53125      4.53125    0.000      450          1.53   74
tt        0.6  5.56641      5.56641    0.000      464          1.58   83
ss_cold  -0.6  1.45312      1.46484    0.167      453          1.54   61
ss_cold  -0.3  2.47656      2.48438    0.112      436          1.48   65
ss_cold   0.0  3.49609      3.50000    0.056      418          1.42   70
ss_cold   0.3  4.52344      4.51562    0.112      413          1.40   67
ss_cold   0.6  5.54688      5.53516    0.167      468          1.59   78
ff_hot   -0.6  1.43359      1.43750    0.056      377          1.28   63
ff_hot   -0.3  2.46484      2.46875    0.056      466          1.58   72
ff_hot    0.0  3.50391      3.50000    0.056      461          1.57   72
ff_hot    0.3  4.53125      4.53125    0.000      461          1.57   76
ff_hot    0.6  5.57031      5.56641    0.056      450          1.53   61
=======  ====  ===========  =========  =========  ===========  =====  ===========

The row is met at every corner, with 0.167 % of full scale at worst
(ss_cold, vin -0.6 and 0.6). With the merged model the tt model side gave
the same five means again (build/dev/tt_recheck).

Gate line kicked at start-up
   In the operating point every output of the controller is low, because
   d_cosim reports an output only when it changes. The integrators are then
   out of reset with the input open and all eight cells steered, so both
   integrators rail, vg1p falls to 0.24 V and the array drains to 0 to
   0.22 V, with the array devices in triode. When the controller's first
   outputs arrive (1.1 ns), the array recovers and kicks the filtered gate
   line vbn up by 22 mV. With 4 start-up clocks vbn was still 2.9 mV above
   vbl when the filter bypass opened, about 1.4 % of the unit current, and
   with 40 clocks it took 1.4 us to come within 0.01 mV (tt, diagnostic
   decks in build/dev/diag and build/dev/diag40).

   The bench now holds the virtual grounds and outputs of both integrators
   at vdd/2 with ``.ic`` while the operating point is solved. The array
   stays in saturation, vbn moves by less than 0.2 mV when the controller's
   outputs arrive, and it ends within 0.04 mV of its operating point once
   the bypass opens after 4 start-up clocks (tt, build/dev/diagic). The
   same deck ends 0.03 mV above it at ss_cold and 0.14 mV under it at
   ff_hot, under 0.1 % of the unit current (build/dev/diagic_corners).

Short start-up against the product's
   The bench builds the product controller with a start-up of 4 clocks
   (``benches/rtl/agreement_cosim.v``, made by ``make cosim``) and starts
   with the supply at its value in the operating point, rst_n rising at
   0.1 us. A run then holds 294.5 clocks against 372.5 with the product's
   supply ramp and 72 start-up clocks, and took 46,688 Newton iterations
   against 59,212 (tt, vin 0.6). The same deck with the product's start-up
   (the bench's ``FULL_START``, which ``--full-start-up`` runs on the
   transistors alone) gave a mean code of 5.5703 against 5.5664,
   one step of 1/256 apart. The product's start-up leaves the gate line
   0.66 to 0.85 mV low (calibration logic, filtered gate line 100 mV low
   after start-up), which would raise this mean by about 0.008 code, so
   the two agree within that and the divergence of the sequences.

Model parameters failed at ss_cold
   With the model's first cut every ss_cold run stopped in the block
   simulations ("ota1 fit is 37.7 % off the measured gain"), after its
   transient. The model bench now fits the op-amp with its zero on a grid,
   and the same runs pass (build/dev/row_corners).

Transistor gain 0.5 % above the model's at ss_cold
   At ss_cold the transistors' mean lies further from mid-scale than the
   model's at all four non-zero inputs, by 0.008 to 0.012 code, which is
   0.5 to 0.8 % of the distance. With r_in of 9.01 kOhm and a mean unit of
   13.07 uA at code 64 the model gives 2.037 codes from mid-scale at vin
   0.6, and the transistors 2.047. The gate line is not the cause (entry
   on the kick at start-up). Both of these model figures are taken at DC or
   small signal, so the charge that a cell delivers when it switches between
   the virtual grounds, and the large-signal resistance of the input
   switches at their low overdrive there, are the candidates. Neither was
   measured, and the row holds with 0.167 %.

Device bypass and the mean code
   Looser simulator settings were first tried on 40 codes at tt and vin 0.3,
   with the deck's earlier start-up of 32 clocks and no ``.ic`` (runs
   build/dev/exp/short_*). Every row has reltol 1e-4, xtrtol 140, chgtol
   1e-12 and no bypass unless it says otherwise.

   ==================================  ========  ==========  ========  ==========
   Settings                            Mean of   Transient   Accepted  ms an
                                       40 codes  iterations  points    iteration
   ==================================  ========  ==========  ========  ==========
   whole-IP settings                   4.525     17152       3092      8.7
   reltol 1e-3, xtrtol 14              4.525     16201       3086      9.7
   xtrtol 300                          4.525     16515       2986      8.6
   chgtol 1e-11                        4.525     16499       2984      8.7
   bypass                              4.750     17740       3100      6.9
   bypass, reltol 1e-3, xtrtol 14      4.750     16998       3099      6.8
   bypass, vntol 1e-9                  4.725     17497       3087      5.5
   bypass, vntol 1e-9, abstol 1e-15    4.725     17573       3083      6.5
   ==================================  ========  ==========  ========  ==========

   The time points are set by the clock source's breakpoints and the step's
   regrowth after each of them, not by the truncation error, so reltol,
   xtrtol and chgtol change the iterations by 6 % at most. Bypass cuts the
   time of an iteration by a fifth or more. With bypass the 40-code mean
   moved by 0.20 to 0.23 code, but a mean of 40 codes also moves by that
   much when two code sequences merely diverge, because the end states of
   the integrators differ by a code or more over 40 codes. The test was
   therefore repeated on the bench's own 256 codes at all five inputs at tt
   (run build/agb of a copy with bypass, against build/dev/row_all):

   ====  =============  ===========  ==============
   vin   Without        With         CPU of the
         bypass         bypass       transient (s)
   ====  =============  ===========  ==============
   -0.6  1.43359        1.42969      286
   -0.3  2.46875        2.46875      283
    0.0  3.50000        3.50000      314
    0.3  4.53125        4.53516      307
    0.6  5.56641        5.56641      311
   ====  =============  ===========  ==============

   Every mean is within one step of 1/256 code (0.056 % of full scale), the
   resolution of the figure, so the bench runs with bypass. Its transient
   took 0.96 to 1.07 s a clock there, against 1.50 to 1.58 s in the row's
   runs without it (three runs of this test at a time against two).
   The calibration bench found bypass equally harmless for its comparisons
   (device bypass in the calibration bench), while the modulator bench keeps
   it off for its distortion.

Cost over its share
   A run holds 294.5 clocks of the whole IP and the model bench's block
   simulations. The transient took 350 s at tt and vin 0.6 beside one other
   run of ours (1.19 s a clock, build/dev/exp/short4_0.6), and 377 to 468 s
   in the row's runs (1.28 to 1.59 s a clock). The block simulations took
   55 to 83 s (loop deck 2 s, DAC deck 31 s, comparators 12 s and the noise
   deck 9 s at tt), and the model's record under 0.01 s.

   The 15 runs of the row came to 128 CPU-minutes without bypass (results
   table), against the 50 aimed at. What was done and measured:

   - The short start-up saved 21 % of the iterations of a run (entry
     above).
   - reltol, xtrtol and chgtol saved 6 % of the iterations at most.
   - Device bypass, taken later, cuts the transient by about a quarter
     (entry above), and the model side now skips the .noise deck, whose
     only parameter this bench sets to zero.

   The 288 clocks of settling codes and record are fixed, so the row
   reaches 50 CPU-minutes only at about 0.6 s a clock. A larger step limit
   was tried later and saved no CPU (CI on two cores, simulator settings on
   a short record). The block simulations are the same for the five
   inputs of a corner, but benches share no results, so each run repeats
   them. The row's cost in CI is given in the README.
