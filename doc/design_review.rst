Design review
=============

The plan was reviewed by reading, before any circuit existed, against the
specification alone. Each fault below came with a worked failing case. A second
reading of the plan later added two cases, listed at the end. The last column
names the row or run of this project that covers the fault; a row that is not
built yet is on the pending list.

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
     - ``main`` at ff_hot; ``ota1_ugf``; the ota2 UGF goal; ``sndr`` (model,
       pending).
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
     - Not built yet: the drawn array and its configuration are pending.
   * - CI time. The locked rows imply about 300 CPU-minutes at 1.3 s a clock.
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
       cycles stays a make target and a listed miss (design notes).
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
