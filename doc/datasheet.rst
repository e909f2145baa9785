Datasheet
=========

Second-order continuous-time delta-sigma modulator, SKY130
------------------------------------------------------------

The modulator converts a 1.6 V peak-to-peak differential input at a 20 MHz clock
into a 3-bit thermometer code for a decimation filter that follows it. Its band
is 250 kHz (OSR 40). A start-up calibration trims the seven feedback DAC cells
against a reference cell. Every figure below names the bench and corner that
gave it; all come from schematic netlists with estimated wire loads, since no
block is drawn yet.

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
     - 20 MHz, duty 50 +-2 % (the duty sets the loop delay)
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
     - 74.2 dB at tt, 69.4 dB at ss_cold, 67.2 dB at ff_hot
     - modulator
   * - Supply power while converting
     - 4.57 mW at tt
     - modulator
   * - Peak swing of v1 and v2 from vcm, a side
     - 0.13 and 0.33 V at tt; 0.42 and 0.56 V at ff_hot
     - modulator
   * - ota1 DC gain, UGF, phase margin, CM loop phase margin (worst)
     - 52.4 dB, 116.8 MHz, 60.5 deg, 59.9 deg
     - ota1, ff_hot, 125 C, worst of conversion, calibration and reset
   * - ota2 UGF, phase margin, CM loop phase margin (worst)
     - 101.3 MHz (tt, 125 C), 66.3 deg, 59.2 deg (ff_hot, 125 C)
     - ota2, loaded by the quantizer
   * - Comparator offset sigma, middle and highest threshold
     - 4.49 and 5.84 mV (ss_cold); 4.29 and 5.14 mV (tt)
     - comparator, 30 samples
   * - Input-referred noise, 100 Hz to 250 kHz (.noise estimate)
     - 33.4 uV at tt, 125 C; 35.8 uV at ss_cold, 125 C
     - noise, DAC at code 7
   * - DAC cell spread from the mean of seven, trimmed and untrimmed
     - 0.080 % and 0.45 % (worst of 8 samples)
     - dac_trim, ff_hot and ss_cold
   * - Calibration of one cell, distance from its stepped transition
     - 0 LSB at every corner, 2 samples each
     - calibration
   * - SAR code less the DC best code (common offset of the trim path)
     - -1 to +5 LSB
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
   * - Interval, reset, start-up
     - 20, 4 and 72 clocks (RTL parameters)

Plots
-----

.. image:: plots/modulator_tt.png

The modulator's codes and their sinc3-filtered output at tt, with the residual
of the sine fit.

.. image:: plots/calibration_tt.png

v2 at the read edge of each comparison while cell 0 is calibrated, with the
trial code above each bar.

Open items
----------

The figures that are not met yet, and the parts that are not built yet, are
listed in the README and on the pending list.
