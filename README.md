# Second-order continuous-time delta-sigma modulator, SKY130

This IP converts the current-sense signal of an automotive motor controller. It is a
second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer, built
for 68 dB SNDR in a 250 kHz band at a 20 MHz clock (OSR 40), from 1.7 to 1.9 V and
-40 to 125 C, with a full scale of 1.6 V peak-to-peak differential. Accuracy is set by
the seven feedback DAC cells, so a start-up calibration trims each of them against a
reference cell through the loop filter itself and reads the result on the middle
comparator.

The design is a first cut at transistor level on the SKY130 kit. Every analog block is
a hand-written SPICE subcircuit, the calibration controller is synthesisable
SystemVerilog that runs inside ngspice through d_cosim and Verilator, and nothing ideal
stands in or between the blocks.

## Block diagram

```
            +--sw--+ vg1                          vg2
 inp --Rin--+      |--C1--Rz1--+          +--C2--Rz2--+
            |    [ota1]------v1+---R2-----+ [ota2]---v2+--> two ladder strings, 7 comparators --q[6:0]-->
 inn --Rin--+      |                                            latch on the rising clock edge
            +--sw--+                                                     |
               ^  7 unit cells + 1 reference cell, NMOS, cascoded      | retimed on the falling edge
               |  PMOS common-mode return, 3.5 units a side  <---------+
               |
   bias (all currents from iref, DAC gate line, vcm)   clockgen   calibration (d_cosim)
```

The loop is L(s) = (a1 + b1/(sT)) (a2 + b2/(sT)) per unit of full scale, with a1 = a2 = 0.79,
b1 = 0.80 and b2 = 0.65 (the lower b2 keeps the loop calm at RC 0.73). The resistors Rz1
and Rz2 give the direct path that absorbs the half-clock DAC delay. v2 and the ladder are
scaled together by 0.85, so the thresholds sit at 0, +-0.136, +-0.272 and +-0.408 V.

| Block | File | Contents |
|---|---|---|
| ctsd_modulator | cells/ctsd_modulator.spice | analog core and calibration controller |
| ctsd_core | cells/ctsd_core.spice | the analog levels below, bias and clock |
| integrator1, integrator2 | cells/integrator*.spice | op-amp, Rin or R2, Rz, C, reset switches, input switches |
| ota1, ota2 | cells/ota*.spice | two-stage Miller op-amps with continuous-time CMFB |
| quantizer | cells/quantizer.spice | one ladder and seven comparators |
| comparator, ladder | cells/comparator.spice, cells/ladder.spice | preamp, latch, set-reset pair; two strings from v2p and v2n |
| dac | cells/dac.spice | dac_array, eight dac_cell, cm_return |
| dac_cell, dac_array, cm_return | cells/dac_*.spice, cells/cm_return.spice | cascode, steering, 7-bit steered trim, retiming latches; main sources (drawn); return |
| bias, clockgen | cells/bias.spice, cells/clockgen.spice | mirrors from iref, gate-line filter, vcm divider; clock buffer |
| calibration | rtl/calibration.sv, rtl/cal_compare.sv | start-up trim controller |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | in | 1.6 V peak-to-peak differential full scale, common mode at vcm |
| vcm | out | vdd/2 from a res_high_po divider, for the driver's common mode |
| iref | in | 10 uA sunk by the IP, from a bandgap voltage over a res_high_po resistor |
| clk | in | 20 MHz, duty 50 +-2% |
| rst_n | in | low resets the controller; calibration runs after release |
| cal_en | in | 1 calibrates at start-up, 0 leaves every trim at mid code |
| q[6:0] | out | thermometer code, valid from 5 ns after a rising edge to the next one |
| done | out | high once every trim is loaded |

## Results

Every figure is from the schematic netlists with estimated wire loads (no block is drawn
yet), from one `signoff run signoff/modulator.toml` inside `.ci/run` on a fresh clone, the
worst over the corners and temperatures that the row names. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.9 V, 125 C, res and
cap low).

| Row | Limit | Figure | Bench | Where | Status |
|---|---|---|---|---|---|
| main_tt | >= 70 dB | 74.2 dB | modulator (sinc3 SNDR, -3 dBFS, 1 cycle in 512 codes) | tt | met |
| main | >= 70 dB | 67.2 dB (69.4 at ss_cold) | modulator | ff_hot | pending |
| power | <= 6.5 mW | 4.57 mW | modulator (supply current while converting) | tt | met |
| ota1_gain | >= 50 dB | 52.4 dB | ota1 (worst of conversion, calibration, reset) | ff_hot, 125 C | met |
| ota1_ugf | >= 60 MHz | 116.8 MHz | ota1 | ff_hot, 125 C | met |
| ota1_pm | >= 55 deg | 60.5 deg | ota1 | ff_hot, 125 C | met |
| ota1_cm_pm | >= 45 deg | 59.9 deg | ota1 | ff_hot, 125 C | met |
| ota2_pm | >= 45 deg | 66.3 deg | ota2 (loaded by the quantizer) | ff_hot, 125 C | met |
| ota2_cm_pm | >= 45 deg | 59.2 deg | ota2 | ff_hot, 125 C | met |
| ota2 UGF (project goal) | >= 100 MHz | 101.3 MHz | ota2 | tt, 125 C | met; the goal itself is pending, since signoff's goals see only row figures |
| comparator_offset | sigma <= 6 mV | 4.49 mV | comparator, 30 samples | ss_cold | met |
| comparator_offset_outer | sigma <= 6 mV | 5.84 mV | comparator, 30 samples | ss_cold | met |
| noise | <= 35 uV | 35.83 uV (.noise estimate) | noise (DAC at code 7, bias from the iref pin) | ss_cold, 125 C | pending |
| dac_match | <= 0.08 % | 0.0803 % | dac_trim, 8 samples | ff_hot | pending |
| dac_untrimmed (stretch) | <= 3 % | 0.45 % | dac_trim, 8 samples | ss_cold | met |
| calibration | <= 1 LSB | 0 LSB | calibration (whole IP, d_cosim), 2 samples | every corner | met |
| sndr, sndr_stretch, sndr_uncalibrated | >= 68, 74, 60 dB | not built | model | | pending |
| agreement | <= 0.3 % FS | not built | agreement | | pending |
| logic_bench, logic_reset, flow_* | | not built | logic, flow | | pending |

The modulator bench also prints the peak swings of v1 and v2 from vcm: 0.13 and 0.33 V a
side at tt, but 0.42 and 0.56 V at ff_hot, over the plan's 0.45 V.

The calibration bench also prints, at each corner and sample, the final code (63 to 73),
v2 at the last read edge (-0.4 to 47 mV) and the SAR code less the DC best code of the same
cell (-1 to +5 LSB), which is the common offset of the trim path.

Pending, beside the rows above: the loop model and its two rows, the drawn DAC array with
its configuration of kind analog, the logic bench, reset test and flow, and the planted
faults of the model, the layout and the logic. The modulator bench with the plan's tone of
3 cycles in 512 codes is a listed miss (65.5 dB at tt, `make modulator-3cycle`). The full
list, with reasons, is signoff/pending.

## Layout

The main current sources of the eight DAC cells are drawn as one array (layout/dac_array.tcl,
drawn by Magic from the kit's device generators; `make layout` builds build/layout/dac_array.gds).
Each cell's four segments sit in a common centroid of 4 by 8 with a whole dummy ring, and the
eight drain tracks run in metal3 over the gates. The configuration signoff/dac_array.toml
(kind analog) runs DRC, LVS and extraction on it, its dac_match row on the extracted array,
and four rows from layout/array_check.py on the built GDS: centroids, orientation, dummies and
the spread of extracted drain capacitance. The other blocks are not drawn yet; the modulator
configuration simulates the extracted array beside their schematics.

![DAC array](doc/plots/dac_array.png)

## Running it

The project needs these tools. ngspice 45, Verilator, Icarus Verilog and `signoff` come
with the machine; the Makefile installs the Debian packages (make, g++, python3-numpy,
python3-pytest) that it uses.

- `signoff` is the project's sign-off command. Only a last line of SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which CI prints.

Two commands do all the set-up on a fresh machine:

```
make modulator          # the whole modulator at the typical corner, figures on stdout
.ci/run                 # unit tests, then signoff run on every configuration
```

`make modulator CORNER=ss_cold` runs another corner. `make test` builds the d_cosim
libraries and runs the RTL smoke test and the unit tests alone.

## Run time

One clock of the whole modulator (about 1,100 MOS devices and the d_cosim controller)
costs about 1.9 s of CPU at tt when it runs alone, after the decks raise ngspice's
truncation tolerance for XSPICE devices back to 7 (design notes). The modulator run
(636 clocks) then takes about 20 minutes and the calibration run (about 500 clocks, then
a DC trim search of 2.5 minutes) about 19 minutes. Under a full sign-off run, with all
eight cores busy, each took about 25 minutes.

A whole `.ci/run` on a fresh clone with 8 cores took 58 minutes of wall time and
315 CPU-minutes, which is over the 30-minute aim (CI allows 120). The six calibration
runs and the three modulator runs set it; the comparator's 90 mismatch runs take another
100 CPU-minutes.

## Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: the faults found in the plan, with their fixes and the rows that cover them.
- doc/design_notes.rst: each design failure met, with its cause and fix.
