Datasheet
=========

Second-order continuous-time delta-sigma modulator, SKY130
------------------------------------------------------------

The modulator converts a 1.6 V peak-to-peak differential input at a 20 MHz clock
into a 3-bit thermometer code for a decimation filter that follows it. Its band
is 250 kHz (OSR 40). A start-up calibration trims the seven feedback DAC cells
against a reference cell. Every figure below comes from the CI run named in the
README (a fresh clone, 20 December 2026) and names the bench and corner that gave
it. The blocks are simulated from their schematics with estimated wire loads,
except the DAC array, which is drawn and simulated from its extracted netlist.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 125 C
   * - Clock
     - 20 MHz, duty 50 +-2 % (the duty sets the loop delay), edges of 1 ns in the benches
   * - Reference current
     - 10 uA into iref, from a bandgap voltage over a res_high_po resistor
   * - Full scale
     - 1.6 V peak-to-peak differential, common mode at vcm
   * - Process corners
     - tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, res and cap high);
       ff_hot (ff, 1.9 V, 125 C, res and cap low)

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions (bench)
   * - sinc3 SNDR, -3 dBFS, 1 cycle in 512 codes, calibration off
     - 82.7 dB at tt, 76.4 dB at ss_cold, 82.9 dB at ff_hot
     - modulator
   * - sinc3 SNDR, -3 dBFS, 3 cycles in 512 codes
     - 81.5 dB at tt
     - modulator with 3 cycles, the CI commit's deck (run build/dev/opts/full_r1_c3)
   * - Supply power while converting
     - 4.67 mW at tt
     - modulator
   * - Peak swing of v1 and v2 from vcm, a side
     - 0.13 and 0.26 V at tt; 0.27 and 0.34 V at ff_hot
     - modulator
   * - ota1 DC gain, UGF, phase margin, CM loop phase margin (worst)
     - 52.4 dB, 116.0 MHz, 64.6 deg, 59.6 deg
     - ota1, ff_hot, 125 C, worst of conversion, calibration and reset
   * - ota2 UGF, phase margin, CM loop phase margin (worst)
     - 123.8 MHz (tt, 125 C), 57.9 deg, 52.1 deg (ff_hot, 125 C)
     - ota2, loaded by the quantizer
   * - Comparator offset sigma, middle and highest threshold
     - 4.17 and 4.33 mV
     - comparator, 30 samples, ss_cold
   * - Input-referred noise, 100 Hz to 250 kHz (.noise estimate)
     - 31.4 uV at ss_cold, 125 C (24.0 to 31.4 uV over the corners and
       both temperature ends)
     - noise, DAC at code 7
   * - DAC cell spread from the mean of seven, trimmed and untrimmed
     - 0.030 % (ff_hot) and 0.29 % (ss_cold), worst of 8 samples
     - dac_trim, extracted array
   * - Worst DNL of the trim
     - 0.41 LSB (ss_cold, 8 samples)
     - dac_trim
   * - Calibration: distance of cells 0 and 6 after calibration, in
       current, over the mean trim step
     - 0.69 LSB worst (tt); 0.36 and 0.69 at tt; 0.38 and 0.35 at
       ss_cold; 0.22 and 0.05 at ff_hot
     - calibration, 2 samples a corner
   * - SAR code less the DC best code (common offset of the trim path)
     - -3 to +19 LSB
     - calibration

Calibration
-----------

With cal_en high, the controller waits 72 clocks after rst_n rises while the
gate-line filter is bypassed, then opens the input switches and dumps every
idle cell. For each cell and each trim bit, MSB first, it resets both
integrators for 4 clocks, steers the cell to vg1p, the reference cell to vg1n
and one return unit to each side from the last two of those clocks on, lets
the integrators run for 20 clocks, and reads the middle comparator. The
cells turn on inside the reset, so their turn-on charge stays out of the
integral. The return units swap sides for the middle half of the interval.
A bit takes 27 clocks, a cell 189 and all seven cells 1,323 (66 us), after
which the controller resets the integrators for 4 clocks, closes the input
switches and raises done. With cal_en low every trim stays at mid code 64 and
conversion starts after the 72 start-up clocks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Trim
     - 7 bits: bits 6 and 5 as three thermometer units of 32 LSB, bit 4 one
       leg, bits 3 to 0 an M-2M ladder; every leg always conducts, steered
       between the cell's source node and a dump rail
   * - Trim range and step
     - 6.1 to 6.9 % of the unit in 127 steps of 0.048 to 0.055 % (dac_trim,
       ss_cold to ff_hot)
   * - Interval, reset, start-up
     - 20, 4 and 72 clocks (RTL parameters)

Plots
-----

.. image:: plots/modulator_tt.png

The modulator's codes and their sinc3-filtered output at tt, with the residual
of the sine fit.

.. image:: plots/calibration_tt.png

v2 at the read edge of each comparison while cells 0 and 6 are calibrated
(tt, sample 1), with the trial code above each bar.

.. image:: plots/dac_array.png

The drawn DAC array: eight cells of four segments in a common centroid of 4 by
8 with a dummy ring (DRC clean, LVS match, extracted drain capacitance equal
within 0.46 %).

Open items
----------

The figures that are not met yet, and the parts that are not built yet, are
listed in the README and on the pending list.
