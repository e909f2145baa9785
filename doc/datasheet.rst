Second-order continuous-time delta-sigma modulator, SKY130
===========================================================

Datasheet
---------

The IP converts a differential analog input of 1.6 V peak-to-peak full scale
into a 3-bit thermometer code at 20 MHz, for a decimation filter that follows it
on the same die. The signal band is 250 kHz (OSR 40). It is built for the
current-sense channel of an automotive motor controller, from 1.7 to 1.9 V and
-40 to 125 C.

The loop holds two active-RC integrators and a flash quantizer of seven
comparators. The feedback is a non-return-to-zero current-steering DAC of seven
unit cells and one reference cell, retimed half a clock after the quantizer
samples. A resistor in series with each integrating capacitor gives the direct
path that absorbs this half-clock delay. The loop is

   L(s) = (a1 + b1/(sT)) (a2 + b2/(sT)),  a1 = a2 = 0.79, b1 = 0.80, b2 = 0.65, T = 50 ns

per unit of full scale. The resistors are res_high_po and the capacitors
cap_mim_m3_1, so the coefficients move with RC, which the loop tolerates from
0.8 to 1.2 of nominal.

Accuracy is set by the matching of the DAC cells, so the IP trims each cell
against the reference cell at every power-up, through the loop filter itself.
The trimmed cells match within the dac_match figure below, which lets the
modulator reach its SNDR without dynamic element matching.

Ports
-----

=========  =========  ======================================================
Port       Direction  Function
=========  =========  ======================================================
vdd, vss   supply     1.7 to 1.9 V
inp, inn   in         differential input, 1.6 V peak-to-peak full scale,
                      common mode at vcm
vcm        out        vdd/2 from a res_high_po divider, common-mode
                      reference of the input driver
iref       in         10 uA sunk by the IP, from a bandgap voltage over a
                      res_high_po resistor
clk        in         20 MHz, duty 50 +-2 %
rst_n      in         low resets the calibration controller, which starts
                      its sequence when rst_n rises
cal_en     in         1 calibrates at start-up, 0 leaves every trim at mid
                      code
q[6:0]     out        thermometer code, valid from 5 ns after a rising clock
                      edge to the next rising edge
done       out        high in conversion, after the calibration or, with
                      cal_en low, after the start-up
=========  =========  ======================================================

The output of a clock is the count of ones in q[6:0], from 0 to 7. The value
(count - 3.5) / 3.5 is the input in units of the 0.8 V peak differential full
scale, and the count rises with inp - inn.

Operating conditions
--------------------

=====================  ==================================================
Parameter              Value
=====================  ==================================================
Supply                 1.7 to 1.9 V
Temperature            -40 to 125 C
Clock                  20 MHz, duty 50 +-2 %
Reference current      10 uA into iref, high output impedance
Input full scale       1.6 V peak-to-peak differential
Input common mode      vcm
Signoff corners        tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
                       res and cap high), ff_hot (ff, 1.9 V, 125 C, res and
                       cap low)
=====================  ==================================================

The clock duty cycle is part of the loop. The DAC retimes on the falling edge,
so the duty sets the feedback delay that the coefficients were chosen for.

Performance
-----------

Every row of the specification is listed below with its worst figure over the
corners, temperatures and mismatch samples that the row names. The table is
generated from signoff runs by ``make plots`` (or ``make spec-table`` for the
table alone), and the list under each table names the run that gave each row.
The status column is signoff's own, read from the report of the run that gave
the row (met, missed, or open for a row on the pending list); a row that no
named run measured reads not measured. The table and plots below come from the
CI run of commit de23d7b (a fresh clone on the 8-core machine, 21 December 2026),
whose folders the generated file names.

The source column gives what was simulated:

==========================  ===================================================
Source                      Netlist or model
==========================  ===================================================
model                       the real-number loop model with the calibration
                            controller, its parameters taken from block
                            simulations at the same corner and seed
schematic                   the hand-written transistor netlists with
                            estimated wire loads
schematic, extracted array  as above, with the DAC array taken from its
                            extracted layout
layout                      the drawn array (GDS geometry and extracted
                            capacitance)
RTL                         the calibration controller in Icarus, around the
                            model or alone for the reset test
routed layout               the controller after the OpenROAD flow
==========================  ===================================================

The noise row is a .noise estimate of the first integrator with the DAC,
because ngspice has no periodic noise analysis and its devices are silent in a
transient.

.. include:: plots/spec_table.rst

The main rows (main_tt and main) come from a 512-code transient of the whole
transistor modulator at -3 dBFS, filtered by a sinc3 of length 40. This record
is far too short for an in-band spectrum, so the SNDR rows of 65,536 codes use
the model. The model is held to the transistors by the agreement row.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model at the run and RC case with the lowest SNDR,
   calibrated, -3 dBFS. The dashed line is the band edge.

   .. include:: plots/model_spectrum.txt

.. figure:: plots/sndr_level.png

   SNDR of the model against input level, with the parameters, seed and RC
   case of the run in the spectrum above, calibrated and with calibration
   off. The level sweep reruns the model, and its -3 dBFS point must read the
   bench's own figure.

   .. include:: plots/sndr_level.txt

.. figure:: plots/modulator_record.png

   A record of the transistor modulator at tt: codes, sinc3 output and the
   residual of the sine fit.

   .. include:: plots/modulator_record.txt

Calibration
-----------

The controller is synthesizable SystemVerilog clocked by clk. It runs once
after rst_n rises and holds the seven trim codes until the next reset. Its
sequence, in clocks of 50 ns:

=================  ========  ==================================================
Step               Clocks    Action
=================  ========  ==================================================
start-up           72        gate-line filter bypassed, inputs open,
                             integrators in reset, every cell dumped
each trim bit      27        integrators reset for 4 clocks, the cell, the
                             reference cell and one return unit a side turned
                             on for the last 2 of them, 20 clocks of
                             integration, read of the middle comparator
each cell          189       7 bits, MSB first
seven cells        1,323
finish             4         integrators reset, inputs closed, done raised
total              1,399     69.95 us after rst_n rises
=================  ========  ==================================================

During a comparison the cell under trim sinks from vg1p and the reference cell
from vg1n. The common-mode return runs at one unit a side and its two units
swap sides for the middle half of the interval (clocks 5 to 14), so their
mismatch cancels in both integrals. The cells turn on inside the reset, so
their turn-on charge goes into the reset switches and not into the integral.
The middle comparator latches v2 on the edge that ends the interval, and a
cell that reads weaker than the reference keeps its trial bit. The successive
approximation therefore ends on the last code that reads weaker, which is the
best code or one below it.

Offsets of the op-amps and the return in this path are common to all seven
cells. They move every code together and become a gain error of the
converter, not a mismatch between cells.

With cal_en low every trim stays at mid code 64, and conversion starts after
the 72 start-up clocks. The codes on q[6:0] are not a conversion result before
done rises. The loop model's testbench releases rst_n at 0.2 us and sees done
rise at 70.15 us, as the table gives.

==================  =======================================================
Trim                Value
==================  =======================================================
Code                7 bits per cell, mid code 64
Range               about +-3 % of the unit, 127 steps
Structure           bits 6 and 5 switch three equal units of 32 LSB as a
                    thermometer code, bit 4 one leg, bits 3 to 0 an M-2M
                    ladder
Legs                every leg always conducts, steered between the cell's
                    source node and a dump rail held near it
==================  =======================================================

The calibration row checks the trim in current. One run calibrates cells 0
and 6, which lie far apart in the array, after the same start-up, and the
bench then takes DC points of both cells at their final codes. The figure is
the distance between the two currents over the mean trim step, which cancels
the common offset, the rounding of the SAR and the DNL of the ladder.

.. figure:: plots/trim_curve.png

   Current of each cell against trim code from the DC points of a run, with
   the level of the reference cell. The stars mark the best code that the
   bench's search found for each cell.

   .. include:: plots/trim_curve.txt

.. figure:: plots/calibration.png

   v2 at the read edge of each comparison while cells 0 and 6 are calibrated
   on transistors, with the trial code above each bar. Red bars read weaker
   than the reference and keep their trial bit.

   .. include:: plots/calibration.txt

Integration
-----------

Decimation filter
   The IP delivers the raw 3-bit stream at 20 MHz. The SNDR rows assume that
   a decimation filter follows which passes 250 kHz and removes the shaped
   quantization noise above it before the rate is brought down by 40. That
   noise rises by tens of dB from the band edge to half the clock (spectrum
   above). The sinc3 of length 40 in the transistor bench is a measurement
   filter for short records, not a product filter. The decimation filter is
   later work and not part of this IP.

   q[6:0] must be sampled on the falling clock edge, or at least 5 ns after
   the rising edge, because the comparators and their set-reset latches are
   still settling before that.

Input driver and vcm
   Each input is a res_high_po resistor of about 7.9 kOhm into the first
   virtual ground, so the driver sees a resistive load to a node held at vcm.
   The source resistance adds to it and lowers the full scale, so the
   driver's output resistance must stay small against 7.9 kOhm or be
   calibrated out as gain. The benches drive through 100 Ohm a side.

   The driver must set its output common mode to vcm. vcm is the mid-point of
   two res_high_po resistors of about 140 kOhm each with a 1.8 pF MIM
   capacitor, so its source resistance is near 70 kOhm. It can drive a
   high-impedance input, such as the common-mode sense of the driver, but no
   DC load.

Reference current
   iref must be a true current of 10 uA sunk by the IP: a bandgap voltage
   over a res_high_po resistor, mirrored out with a high output impedance.
   The DAC currents scale with iref and the input resistors are res_high_po
   too, so the full scale is a bandgap voltage times a ratio of like
   resistors and holds over process and temperature. A resistor from a
   supply into the iref pin would make the current follow the voltage of the
   pin's diode-connected NMOS and shift the full scale by tens of percent. The benches use 1.2 V over a res_high_po resistor of
   about 120 kOhm and a mirror of 10 GOhm output resistance.

Clock and reset
   The duty of the clock must stay within 50 +-2 %, because the falling edge
   times the DAC. The modulator bench ramps the supply in 0.5 us and
   releases rst_n at 0.6 us. The 72 start-up clocks then let the DAC gate
   line settle before the first comparison, so rst_n must not rise before
   the supply and iref are up. The calibration and agreement benches start
   from a settled operating point with a bench build of the controller whose
   start-up is 4 clocks.

Drift after calibration
   The trims are taken once, at the temperature of power-up. A trim made cold
   drifts with the untrimmed mismatch as the die warms, by about a third of
   the untrimmed spread from -40 to 125 C. This is an estimate, not a
   simulated figure. Background recalibration is later work.

Layout
------

The main current sources of the eight DAC cells are drawn as one array, each
split into four segments in a common centroid of 4 by 8 with a ring of
dummies. A second signoff configuration runs DRC, LVS and extraction on it,
and four checks of the drawn geometry (rows array_centroid to array_drain_cap). The
other blocks are simulated from their schematics.

.. figure:: plots/dac_array.png

   The drawn DAC array: eight cells of four segments each in a common
   centroid, with a dummy ring.

Open items
----------

Every binding row of the modulator configuration is met in that CI run. These items
stay open:

- The stretch row sndr_stretch reads 71.6 dB against 74 dB (model, ss_cold). The
  ideal loop itself reads 72.6 dB at RC 1.2, so the row needs other loop
  coefficients. Stretch rows are printed and gate nothing.
- The dac_match row of the drawn array's own configuration is open, because
  signoff holds an analog row on extracted netlists only and the blocks beside
  the array in its bench (DAC cells, return, bias, both op-amps and the
  quantizer) are not drawn yet. The same row in the modulator configuration, on
  the same extracted array, is met.
- ota1_gain is met with 2.6 dB of margin, under the 10 % aimed at.
- Known findings not built yet, each a row of the project's pending list: the
  input switches' overdrive at ss_cold (the main row read 69.5 dB there with the
  input common mode 50 mV above vcm, so the input common mode must stay at vcm
  within a few tens of mV until they are repaired), the model's agreement in
  motion, calibration under noise, the gain error that calibration adds (up to
  about 1 %), a deglitched rst_n and the decimation filter.
