Design review
=============

The plan was reviewed by reading, before any circuit existed, against the
specification alone. Each fault below came with a worked failing case. A second
reading of the plan later added two cases, listed at the end. The last column
names the row or run of this project that covers the fault. Every row named
there was run again in the CI run that the README names under Results, which
gives its figure, and met there; a run outside CI is named where it stands.

Serious faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Op-amp lag on the direct path. At 60 MHz each op-amp lags 4.7 ns; at
       RC 0.8 (ff_hot) SQNR fell to 49 to 70 dB and v1 reached 1 V a side.
     - high
     - b lowered from 0.87 to 0.80; both op-amps aim at 100 MHz loaded UGF at
       125 C; the model takes the measured lags.
     - ``main`` at ff_hot; ``ota1_ugf``; ``ota2_ugf``; ``sndr`` (model, at
       every corner with RC at 0.8, 1.0 and 1.2 of nominal).
   * - DAC flicker noise. Units sized for 0.4% matching carry 26 to 46 uV of
       in-band flicker, worst at -40 C.
     - high
     - Units sized for flicker (about 300 um2, L of 15 um or more); noise
       budgeted at both temperature ends.
     - ``noise`` at -40 C and 125 C.
   * - Shared gate-line noise adds coherently over the seven cells; a bench
       with the cells parked symmetrically hides it (37 uV at 125 C).
     - medium
     - Gate line from a four-unit diode; the noise bench parks the DAC at code
       7 with the matching DC input.
     - ``noise``, which holds the whole bias block from the iref pin.
   * - Outer comparators at ss_cold. Taps at vcm +-0.343 V put an NMOS tail
       below ground at -40 C.
     - high
     - Two ladder strings hung from v2p and v2n, so each comparator sees taps
       near one level; the outer comparator has its own row.
     - ``comparator_offset``, ``comparator_offset_outer``, ``main`` at
       ss_cold.
   * - Swing measured at the samples. The direct path adds the DAC steps
       between samples, so v2 peaked at 0.68 V a side at RC 0.8.
     - medium
     - Swing budgeted on the continuous waveform; v1 and v2 scaled to 0.56 V
       differential a unit.
     - Peak v1 and v2 printed by the modulator bench (continuous waveform).
   * - Input and reset switches at ss_cold. An nfet_01v8 switch at 0.85 V has
       under 0.1 V of overdrive at -40 C, giving HD3 near -50 dBc.
     - medium
     - nfet_01v8_lvt switches with W/L of 100 or more; lvt input pairs.
     - ``main`` at ss_cold.
   * - Common offset of the trim path. Op-amp offsets and a one-unit return
       pair reach 38 LSB at 3 sigma and run the SAR out of range.
     - medium
     - The two return units swap sides after a quarter and three quarters of
       the interval; sigma(Vos1 - Vos2) of 1.5 mV or less.
     - ``calibration`` at every corner, with the final code and v2 at the
       read edge printed.
   * - Calibration samples print the same. A noiseless transient gives
       code_error_lsb of 0 in both samples, which a samples row refuses.
     - high
     - The bench also prints the final code and v2 at the read edge.
     - ``calibration``.
   * - ota1 stability outside conversion. With the input open or C1 shorted
       the feedback factor rises to 1 and the phase margin falls to 25 to 31
       degrees.
     - medium
     - The op-amp benches measure conversion, calibration and reset feedback
       and print the worst.
     - ``ota1_pm``, ``ota1_cm_pm``, ``ota2_pm``, ``ota2_cm_pm``.
   * - No DRC or LVS for the drawn array in a configuration of kind models.
     - high
     - A second configuration of kind analog holds dac_array alone.
     - The configuration of the drawn array (kind analog): DRC, LVS and
       ``dac_match`` on the extracted array.
   * - CI time. The locked rows imply about 300 CPU-minutes at 1.3 s a clock
       (308.0 in the CI run of 93491f6, over its budget).
     - medium
     - The model sweeps RC inside one run; faults aim at short benches; the
       cost a clock is measured on the first circuit.
     - CI's own time, recorded in the README.

Lesser findings
---------------

- The sinc3 figure scatters with the tone's phase on 512 codes, so the
  modulator bench fixes the phase (the sine starts at zero phase on the first
  recorded code).
- iref must be a true current. Every bench feeds it from a bandgap-like voltage
  over a res_high_po resistor, mirrored with a high output impedance.
- A one-unit code step kicks VG1 by about 100 mV differential before ota1
  responds, so ota1's input pair is sized for that linear range.
- The DC operating point with all cells parked on one side rails ota1, so the
  noise bench parks the DAC with the matching DC input.
- Steered trim sources settle within a clock, where gated 4.7 nA sources would
  not settle within the reset.
- q[6:0] is valid from 5 ns after the rising edge; the modulator bench samples
  the codes at 60% of the clock period.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Odd-order distortion is out of band. With 3 cycles in 512 codes the
       third harmonic (352 kHz) is attenuated 24 dB more than the tone by the
       sinc3 filter, so a -55 dBc HD3 reads as -79 dBc.
     - high
     - The modulator bench now runs one cycle in 512 codes (39 kHz), so
       harmonics 2 to 6 fall in band and reach the fit. The same bench with 3
       cycles stays a make target (80.1 dB at tt, design notes).
     - ``main_tt`` and ``main``.
   * - Noise of the bias mirrors from the 10 uA iref is missing from the
       budget. Relative noise survives mirroring, and one 10 uA diode alone
       gives 34 uV at the input at 125 C.
     - high
     - The gate line is filtered by a pseudo-resistor of about 1e10 ohm with a
       corner well under 100 Hz, bypassed for the first 32 clocks after reset
       (``fast``). The trim ladders take an unfiltered line, since their inner
       nodes coupled noise into the filtered one. The gate line's share is now
       4.4 uV at tt, 125 C; the row itself is still open at ss_cold (design
       notes).
     - ``noise``, whose bench holds the whole bias block from the iref pin.

Review of the corners work
--------------------------

A third reading, after the first circuit, covered the specification, the plan,
the circuit and the planned corner and layout work, with a worked case for
each fault.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The calibration figure rounds two ways. The SAR ends on a floor and
       the DC search on the nearest code, so a cell 1.9 LSB off could read 1
       and a correct pair with a half-LSB DNL step could read 2.
     - high
     - code_error_lsb is taken in current: DC points of cells 0 and 6 at
       their SAR codes, ``|I6(SAR6) - I0(SAR0)|`` over the measured mean step.
       The check build of the controller calibrates those two cells alone.
     - ``calibration``, whose bench also prints each cell's SAR code, DC best
       code, their difference and v2 at the last read edge.
   * - CPU budget. Calibration and modulator runs alone hold about 5,400
       clocks, 90 CPU-minutes at 1.0 s a clock, before the other benches.
     - high
     - A 20-clock calibration interval, fewer start-up clocks, dac_trim and
       each DC search as one ngspice process, and a cost a clock measured and
       cut: chgtol 1e-12 and 1 ns clock edges, 43 % fewer Newton iterations a
       clock (design notes, cost of a clock and step regrowth after the clock
       corners); shorter comparator searches and dac_trim operating points
       that start near their solution (design notes, bench run time); device
       bypass and a 4-clock start-up from a settled operating point in the
       calibration and agreement decks. Not met: with the model and agreement
       rows the CI run of 93491f6 took 308.0 CPU-minutes against 240 (design
       notes, CI over its CPU budget).
     - The CPU-minutes by bench and the whole CI time in the README (CI run
       of 93491f6).
   * - Crossed corners leave the analysed RC range: RC 0.73 at ss, -40 C with
       low passives and 1.33 at ff, 125 C with high passives, against 0.8 to
       1.2, while the first circuit overloaded at 0.8.
     - medium
     - Swing and stability hold over RC 0.73 to 1.33; b of the second
       integrator lowered to 0.65 and v2 scaled with the ladder.
     - ``make crossings``, which runs the modulator bench at both RC ends
       (run build/crossings of the corners work, outside CI); its figures
       are in the design notes.
   * - A crossing as a corner of the configuration would run every row
       without a corner list there too.
     - medium
     - The crossings are corners of a configuration of their own outside
       signoff/ (benches/crossings.toml), run bench by bench; a row missed
       there is a listed miss in the design notes.
     - ``make crossings``.
   * - The analog configuration cannot see the common centroid: an array with
       segments side by side and no dummies passes DRC, LVS and dac_match.
     - medium
     - Rows of the array's own configuration from a check of the built
       layout: centroids, one orientation, a whole dummy ring and equal
       extracted drain capacitance. The planted layout fault swaps two
       segments.
     - ``array_centroid``, ``array_orientation``, ``array_dummies``,
       ``array_drain_cap`` and the layout fault, which ``array_centroid``
       catches.

First corner runs
-----------------

The first circuit's sign-off run (SIGNOFF OPEN, 328 CPU-minutes) showed these
faults.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - main 69.4 dB at ss_cold and 67.2 dB at ff_hot, with a second harmonic
       near -66 dBc that a nominal differential circuit cancels.
     - high
     - Bypass off and reltol 1e-4 in every whole-IP deck; the p and n drivers
       of each DAC cell made the same circuit on complementary data (design
       notes, second harmonic).
     - ``main`` at every corner; the negated-input record of the design notes.
   * - v2 at 0.56 V a side at ff_hot, past the quantizer's range.
     - high
     - b of the second integrator 0.65, v2 and the ladder scaled by 0.85,
       ota2's Miller capacitors cut to 1.35 pF.
     - Peak v1 and v2 printed by the modulator bench at every corner and at
       both RC ends of ``make crossings``.
   * - code_error_lsb of 0 compared the SAR with itself, and the trim legs
       swung between vdd and src, settling for microseconds.
     - high
     - The figure in current (above); trim legs always conduct, steered
       between src and a dump rail held near src; the cells turn on inside
       the integrators' reset, so their turn-on charge stays out of the
       comparison (design notes, calibration over 1 LSB at ff_hot).
     - ``calibration``; ``dac_match`` with the worst DNL printed.
   * - noise 35.8 uV at ss_cold, 125 C, and dac_match 0.0803 % in one sample.
     - medium
     - A lower impedance level in the first integrator (Rin 8.0 kOhm, C1
       11.2 pF, larger DAC units); thermometer trim units for the two upper
       bits.
     - ``noise`` at both temperature ends, ``dac_match`` with 8 samples.
   * - The ota2 UGF was a goal, which sees only row figures.
     - low
     - A row of the project's own configuration.
     - ``ota2_ugf`` at every corner and both temperature ends.
   * - CI skipped configurations named signoff/dev_*.
     - medium
     - .ci/run runs every configuration in signoff/.
     - .ci/run itself.

Review of the landed IP
-----------------------

After the model, the logic and the datasheet landed, the IP was read again as a
design review reads it, its CI was repeated on a clean clone, and held-out cases
were run on the modulator bench. The findings and their state are below. A row
named in the last column ran in the CI run that the README names under Results;
an open finding stands in signoff/pending under the key given.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The op-amp benches and the model's loop deck fed each op-amp and the
       quantizer from ideal 10 uA sources. The bias block gives 8.31 uA at ss,
       1.7 V, 125 C, where ota2's loaded UGF reads 100.4 MHz against its
       100 MHz row.
     - high
     - Every bench takes its bias from the iref pin through the bias block;
       ota2 resized for its margin (design notes, benches on ideal bias and
       loads).
     - ``ota1_*``, ``ota2_*``, ``ota2_ugf`` at every corner and both
       temperature ends; ``sndr`` from the model's parameters on the real
       bias.
   * - The DAC trim search held both virtual grounds with an ideal amplifier
       and the op-amp bias diodes with 0.7 V sources; the comparator bench
       mirrored its bias with an F source; the op-amp benches loaded vg1 with
       200 fF in place of the DAC; vcm was an ideal source in two decks.
     - high
     - The trim search holds vg1 with ota1 in its integrator in reset; the
       comparator bench and the op-amp benches take the bias block and the
       real DAC; vcm comes from the bias block's divider.
     - ``dac_match`` (both configurations), ``calibration``,
       ``comparator_offset``, ``ota1_*``, ``noise``.
   * - The input switches have 66 mV of overdrive at ss, -40 C, 1.7 V. With
       the input common mode 50 mV above vcm the main bench read 69.5 dB at
       ss_cold (row 70).
     - high
     - A gate held about vdd above the switch's source, an input network bench
       and a make target with the common mode off vcm.
     - Open: pending row ``input_switch``.
   * - No calibration decision is simulated under noise; one comparison
       carries about 0.3 LSB rms at 125 C.
     - medium
     - A seeded noise current at the first virtual ground, sized from
       .noise, in the calibration bench and the model.
     - Open: pending row ``calibration_noise``.
   * - Calibration adds a gain error of up to about 1 % (SAR codes -3 to +19
       codes from the DC best codes), bounded nowhere.
     - medium
     - Codes re-centred on their mean after the last SAR; gain error printed
       by the model.
     - Open: pending row ``calibration_gain_error``.
   * - dac_array:spec:dac_match stood on the pending list as a fault of
       signoff, while signoff applies its own rule that an analog row holds
       on extracted netlists.
     - medium
     - A plain pending row that names the three undrawn blocks.
     - signoff/pending; the row closes when dac_cell, cm_return and bias are
       drawn.
   * - The datasheet table judged each row itself, so it printed dac_array's
       dac_match as met while signoff held it open.
     - medium
     - The table takes every status from signoff's report.json of the run.
     - tests/test_datasheet_table.py; the table in the datasheet.
   * - Pinned to two cores, CI took 158.7 minutes (297.7 CPU-minutes), past
       CI's 120.
     - high
     - CPU cut as the README's table by bench gives (design notes, CI on two
       cores).
     - The pinned CI run named in the README.
   * - The logic bench's reason named the model's typical parameters, while
       the bench held values of its own (RC2 62 ns against 91, trim LSB
       4.7 nA against 7.3, reference 10 uA against 14.3).
     - low
     - Values rounded from the model bench's tt parameters, and the reason
       says so.
     - ``logic_bench``; its fault ``cal_interval_late.patch``.
   * - ``make modulator`` on a fresh clone stopped on the missing layout of
       the DAC array.
     - low
     - Every simulating make target builds the layout, the d_cosim libraries
       and the model first.
     - ``make modulator`` on a fresh clone with an empty HOME (README,
       Running it).
   * - The model misses the ss_cold and ff_hot SNDR changes of the
       transistors in motion; ota1's fitted second pole sits at its grid's
       top; comparator hysteresis, the switching delay from the real drive,
       matching mismatch draws and op-amp output limits are missing.
     - medium
     - The model's inputs taken from the real drive and compared in motion.
     - Open: pending row ``model_in_motion``.
   * - A glitch on rst_n clears every trim and stops conversion for about
       70 us.
     - low
     - An analog deglitch filter with a synchronised release.
     - Open: pending row ``reset_deglitch``.
