# Second-order continuous-time delta-sigma modulator, SKY130

This IP converts the current-sense signal of an automotive motor controller. It is a
second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer, built
for 68 dB SNDR in a 250 kHz band at a 20 MHz clock (OSR 40), from 1.7 to 1.9 V and
-40 to 125 C, with a full scale of 1.6 V peak-to-peak differential. Accuracy is set by
the seven feedback DAC cells, so a start-up calibration trims each of them against a
reference cell through the loop filter itself and reads the result on the middle
comparator.

Every analog block is a hand-written SPICE subcircuit on the SKY130 kit, and nothing
ideal stands in or between the blocks. The DAC array is drawn and simulated from its
extracted layout. The calibration controller is synthesisable SystemVerilog that runs
inside ngspice through d_cosim and Verilator, and goes through the kit's OpenROAD flow.
A real-number SystemVerilog model of the loop, with its parameters taken from block
simulations at each corner, carries the long records, and an agreement bench holds it to
the transistors.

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
| loop model | model/ctsd_loop.sv, model/model_tb.sv | real-number loop with the controller, parameters from a file |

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

Every figure below is from one `.ci/run` on a fresh clone of commit 93491f6 (CI run of
21 December 2026, folder build/signoff/ of that clone), the worst over the corners,
temperatures and samples that the row names. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.9 V,
125 C, res and cap low). The source column says what was simulated: the transistor
schematics with estimated wire loads and the DAC array from its extracted layout
("extracted array"), the real-number model with parameters from those netlists ("model"),
the RTL, or the routed controller.

| Row | Limit | Figure | Bench | Worst at | Source | Status |
|---|---|---|---|---|---|---|
| sndr | >= 68 dB | 72.4 dB | model, worst of the measured RC and 0.8, 1.0, 1.2 of nominal, 3 samples | ff_hot sample 3 (RC 1.2) | model | met |
| sndr_stretch (stretch) | >= 74 dB | 72.4 dB | model | ff_hot sample 3 | model | missed, printed |
| sndr_uncalibrated (stretch) | >= 60 dB | 66.0 dB | model, calibration off | ss_cold sample 3 | model | met |
| agreement | <= 0.3 % FS | 0.112 % | agreement, 256 codes at five DC inputs | ss_cold and ff_hot | model and extracted array | met |
| main_tt | >= 70 dB | 82.7 dB | modulator (sinc3 SNDR, -3 dBFS, 1 cycle in 512 codes) | tt | extracted array | met |
| main | >= 70 dB | 76.4 dB (82.7 at tt, 82.9 at ff_hot) | modulator | ss_cold | extracted array | met |
| power | <= 6.5 mW | 4.67 mW | modulator (supply current while converting) | tt | extracted array | met |
| dac_match | <= 0.08 % | 0.030 % | dac_trim, 8 samples | ff_hot | extracted array | met |
| dac_untrimmed (stretch) | <= 3 % | 0.29 % | dac_trim, 8 samples | ss_cold | extracted array | met |
| calibration | <= 1 LSB | 0.69 LSB | calibration (whole IP, d_cosim), 2 samples | tt sample 2 | extracted array | met |
| comparator_offset | sigma <= 6 mV | 4.17 mV | comparator, 30 samples | ss_cold | schematic | met |
| comparator_offset_outer | sigma <= 6 mV | 4.33 mV | comparator, 30 samples | ss_cold | schematic | met |
| ota1_gain | >= 50 dB | 52.4 dB | ota1 (worst of conversion, calibration, reset) | ff_hot, 125 C | schematic | met |
| ota1_ugf | >= 60 MHz | 116.0 MHz | ota1 | ff_hot, 125 C | schematic | met |
| ota1_pm | >= 55 deg | 64.6 deg | ota1 | ff_hot, 125 C | schematic | met |
| ota1_cm_pm | >= 45 deg | 59.6 deg | ota1 | ff_hot, 125 C | schematic | met |
| ota2_ugf (project row) | >= 100 MHz | 123.8 MHz | ota2 (loaded by the quantizer) | tt, 125 C | schematic | met |
| ota2_pm | >= 45 deg | 57.9 deg | ota2 | ff_hot, 125 C | schematic | met |
| ota2_cm_pm | >= 45 deg | 52.1 deg | ota2 | ff_hot, 125 C | schematic | met |
| noise | <= 35 uV | 31.4 uV (.noise estimate) | noise (DAC at code 7, bias from the iref pin) | ss_cold, 125 C | schematic | met |
| logic_bench | 0 failures | 0 | logic (controller around the model, Icarus, 3 cases) | | RTL | met |
| logic_reset | 0 unknowns | 0 | logic (reset at each step of the sequence, Icarus) | | RTL | met |
| flow_violations | 0 | 0 | flow (OpenROAD, sky130hd, routed, KLayout DRC) | | routed layout | met |
| flow_setup | >= 0 ns | 16.37 ns | flow, 20 MHz, 5 % derate | slow corner | routed layout | met |
| flow_hold | >= 0 ns | 0.098 ns | flow | slow corner | routed layout | met |

The modulator configuration ends SIGNOFF PASS, with its three planted faults caught. The
drawn array's own configuration (signoff/dac_array.toml) passes DRC, LVS, array_centroid
(0 um), array_orientation (0), array_dummies (0) and array_drain_cap (0.46 %), and its layout
fault is caught by array_centroid. It ends SIGNOFF OPEN only because its dac_match row
(0.030 %) is listed as open with a reason that starts with 'tool:': signoff reports it
unmeasured while the DAC cells, return and bias beside the array are not drawn, and the same
row of the modulator configuration, on the same extracted array, stands in.

The sndr_stretch row is missed in 7 of 9 runs (72.4 to 75.1 dB). The ideal loop with ideal
cells, no offsets and fast op-amps reads 72.6 dB at RC 1.2 (design notes, loop model), so
the 74 dB are out of reach of this loop's coefficients at the high RC end, and no attempt to
reach them was made. The row is a stretch row and gates nothing.

Beside the rows, the benches print:

- model: each RC case of each run; the calibrated codes sit 6 to 10 codes under the best codes
  of the cells, together, which is the common offset of the trim path, and within about 1 LSB
  of each other; peak v1 and v2 of 0.20 and 0.30 V a side at RC 0.8.
- agreement: 0.000 to 0.056 % at tt, 0.000 to 0.112 % at ss_cold and 0.056 to 0.112 % at
  ff_hot, in steps of one code in 256 (0.056 %).
- modulator: peak v1 and v2 from vcm, 0.13 and 0.26 V a side at tt, 0.10 and 0.23 V at
  ss_cold, 0.27 and 0.34 V at ff_hot, inside the plan's 0.45 V.
- dac_trim: the worst DNL of the trim over 8 samples, 0.36, 0.41 and 0.33 LSB at tt,
  ss_cold and ff_hot; an LSB of 0.048 to 0.055 % of the unit over a range of 6.1 to 6.9 %.
- calibration: each cell's SAR code less its DC best code, -3 to +19 (the common offset of
  the trim path, which the figure in current cancels), and v2 at each cell's last read edge,
  -4.9 to +7.8 mV.
- flow: setup slack 16.37 ns slow and 20.29 ns fast, hold slack 0.098 ns slow and 0.144 ns
  fast.

The plan's tone of 3 cycles in 512 codes reads 81.5 dB at tt with the same deck (the deck of
`make modulator-3cycle`, run build/dev/opts/full_r1_c3). The crossed corners
(`make crossings`, outside CI) are in the design notes: every block works there, and
ota1_gain reads 49.4 dB at fs and 125 C, a listed miss.

Planted faults, each a patch applied to a copy by signoff:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/ota1_miller_swapped.patch | ota1's Miller capacitors tied to the opposite outputs | ota1_pm |
| tests/faults/rz2_short.patch | Rz2 drawn at Rz1's length | sndr (model) |
| tests/faults/cal_interval_late.patch | interval counter one clock late | logic_bench |
| tests/faults/dac_array_segments_swapped.patch | two segments of the array swapped | array_centroid |

The only pending row is the 'tool:' row above; signoff/pending holds it with its reason,
and CI prints it.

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

The project needs these tools. ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
its flow scripts ($FLOW_HOME), Magic, Netgen, KLayout and `signoff` come with the machine;
the Makefile checks for them and installs the Debian packages (make, g++, python3-numpy,
python3-pytest, and python3-matplotlib for the plots) that it uses.

- `signoff` is the project's sign-off command. Only a last line of SIGNOFF PASS is signed
  off; SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which CI prints.

Two commands do all the set-up on a fresh machine:

```
make modulator          # the whole modulator at the typical corner, figures on stdout
.ci/run                 # unit tests, then signoff run on every configuration
```

`make modulator CORNER=ss_cold` runs another corner. `make test` builds the d_cosim
libraries and the model, and runs the RTL smoke test and the unit tests alone. Other
targets:

| Target | Does |
|---|---|
| `make model` | builds the loop model with the controller (Verilator and Icarus) |
| `make logic`, `make reset-test` | the controller's bench around the model and its reset test |
| `make flow` | the controller through the OpenROAD flow, about 6 CPU-minutes |
| `make plots SIGNOFF_RUN=...` | the datasheet's row table and plots from a CI run's folder |
| `make crossings` | the crossed corners, outside CI |

## Run time

The whole-IP decks run ngspice with KLU, reltol 1e-4, xtrtol 140 and chgtol 1e-12
(benches/include/whole_ip_options.sp), and the bench's clock has 1 ns edges
(benches/include/ip_stimulus.sp). Most time points of a clock were spent in regrowing the step
after each corner of the clock source, and chgtol and the slower edge cut that (design notes,
step regrowth after the clock corners). The modulator deck keeps device bypass off, because
bypass raises a second harmonic of the simulator's own at ss_cold. The calibration and
agreement decks turn it on, since it left their comparisons and mean codes unchanged, and they
start from a settled operating point with a 4-clock start-up build of the controller (design
notes, device bypass in the calibration bench, short start-up of the calibration bench, and
agreement of model and transistors). A whole-IP clock costs 1.0 to 1.6 s of CPU, depending
on the corner and on how many runs share the machine.

The CI run named under Results took 59 minutes of wall time on 8 cores and 308.0
CPU-minutes (303.7 user, 4.3 system, as `times` at the end of .ci/run prints them), with the
machine to itself. By bench, from the start and end of each run's log (one thread a run,
eight runs on eight cores):

| Bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| agreement | 15 | 136.7 (115 of CPU: 97 transistors, 17 block simulations) | 10.2 |
| calibration | 6 | 56.1 | 10.3 |
| modulator | 3 | 45.0 | 16.3 |
| comparator | 90 | 18.1 | 0.3 |
| model | 9 | 17.1 | 2.2 |
| dac_trim (modulator configuration) | 24 | 12.1 | 0.8 |
| dac_trim (dac_array configuration) | 24 | 10.3 | 0.6 |
| noise | 6 | 9.4 | 1.9 |
| flow | 1 | 7.7 | 7.7 |
| ota1, ota2 | 12 | 4.2 | 1.1 |
| faults (the model fault reruns the 9 model runs) | | about 15 | |
| logic, unit tests, RTL, model build, layout, DRC, LVS | | about 4 | |

A later CI run on cd1cdd1, whose code is the same and whose commits after 93491f6 change only
documents, ended the same way (SIGNOFF PASS and OPEN, every figure as above) in 51.6 minutes
and 289.5 CPU-minutes (285.6 user, 3.9 system). Either is over the 240 CPU-minutes within
which CI must stay, so that it ends within 120
minutes on a 2-core machine: there it would take about 155 minutes. The agreement row alone
(15 runs of 294.5 whole-IP clocks with their block simulations) costs more than a third.
What was tried and measured (design notes, CI over its CPU budget):

- device bypass in the calibration and agreement decks, about a quarter off each run;
- a start-up of 4 clocks from a settled operating point in both, 16 to 21 % fewer clocks;
- four runs at a time in place of eight (a second CI run on 165009f, stopped after the
  agreement runs): the agreement's transients took 6 to 8 % less CPU, and the wall time grew,
  so CI keeps signoff's own parallelism.

Since then the agreement's model side measures the DAC cells at mid code only, the one code
that it reads with calibration off, and its block simulations take about 40 % less CPU (design
notes, CI on two cores). The trim legs' series stacks cannot become single long devices,
because the kit's continuous models, which signoff loads, bin nfet_01v8 only up to L of 20.2
um, and simulator tolerances and a longer step limit saved 6 % of the iterations at most and
no CPU. CI is therefore expected at about 280 CPU-minutes, still over the 180 that a 2-core
machine needs to end it within 100 minutes.

## Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: the faults found in the plan, with their fixes and the rows that cover them.
- doc/design_notes.rst: each design failure met, with its cause and fix.
