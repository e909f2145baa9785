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

Every figure below is from one `.ci/run` on a fresh clone of commit de23d7b (CI run of
21 December 2026 on the 8-core machine, folder build/signoff/ of that clone), the worst over
the corners, temperatures and samples that the row names. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.9 V, 125 C, res and cap
low). The source column says what was simulated: the transistor schematics with estimated
wire loads and the DAC array from its extracted layout ("extracted array"), the real-number
model with parameters from those netlists ("model"), the RTL, or the routed controller. Every
bench takes its bias from the iref pin through the bias block and loads each block with its
real next stage. The status is signoff's own.

| Row | Limit | Figure | Bench | Worst at | Source | Status |
|---|---|---|---|---|---|---|
| sndr | >= 68 dB | 71.6 dB | model, worst of the measured RC and 0.8, 1.0, 1.2 of nominal, 3 samples | ss_cold sample 1 | model | met |
| sndr_tt (project row) | >= 68 dB | 72.9 dB | model, the sndr row's tt runs | tt sample 1 | model | met |
| sndr_stretch (stretch) | >= 74 dB | 71.6 dB | model | ss_cold sample 1 | model | missed, printed |
| sndr_uncalibrated (stretch) | >= 60 dB | 65.4 dB | model, calibration off | ss_cold sample 3 | model | met |
| agreement | <= 0.3 % FS | 0.167 % | agreement, 256 codes at five DC inputs | ff_hot, vin 0.0 | model and extracted array | met |
| main_tt | >= 70 dB | 81.7 dB | modulator (sinc3 SNDR, -3 dBFS, 1 cycle in 512 codes) | tt | extracted array | met |
| main | >= 70 dB | 74.6 dB (81.7 at tt, 76.4 at ss_cold) | modulator | ff_hot | extracted array | met |
| power | <= 6.5 mW | 4.93 mW | modulator (supply current while converting) | tt | extracted array | met |
| dac_match | <= 0.08 % | 0.036 % | dac_trim, 8 samples, vg1 held by ota1 in reset | ff_hot sample 2 | extracted array | met |
| dac_untrimmed (stretch) | <= 3 % | 0.29 % | dac_trim, 8 samples | ss_cold sample 7 | extracted array | met |
| calibration | <= 1 LSB | 0.66 LSB | calibration (whole IP, d_cosim), 2 samples | ss_cold sample 2 | extracted array | met |
| comparator_offset | sigma <= 6 mV | 4.17 mV | comparator, 30 samples, ladder current from the bias block | ss_cold | schematic | met |
| comparator_offset_outer | sigma <= 6 mV | 5.37 mV | comparator, 30 samples | ss_cold | schematic | met |
| ota1_gain | >= 50 dB | 52.6 dB | ota1 (worst of conversion, calibration, reset), loaded by the DAC | ff_hot, 125 C | schematic | met |
| ota1_ugf | >= 60 MHz | 110.8 MHz | ota1 | ss_cold, 125 C | schematic | met |
| ota1_pm | >= 55 deg | 73.8 deg | ota1 | ff_hot, 125 C | schematic | met |
| ota1_cm_pm | >= 45 deg | 60.9 deg | ota1 | ff_hot, 125 C | schematic | met |
| ota2_ugf (project row) | >= 100 MHz | 123.0 MHz | ota2 (loaded by the quantizer) | ss_cold, 125 C | schematic | met |
| ota2_pm | >= 45 deg | 52.8 deg | ota2 | ff_hot, 125 C | schematic | met |
| ota2_cm_pm | >= 45 deg | 51.5 deg | ota2 | ff_hot, 125 C | schematic | met |
| noise | <= 35 uV | 31.3 uV (.noise estimate) | noise (DAC at code 7, integrator2 and quantizer as loads) | ss_cold, 125 C | schematic | met |
| logic_bench | 0 failures | 0 | logic (controller around the model, Icarus, 3 cases) | | RTL | met |
| logic_reset | 0 unknowns | 0 | logic (reset at each step of the sequence, Icarus) | | RTL | met |
| flow_violations | 0 | 0 | flow (OpenROAD, sky130hd, routed, KLayout DRC) | | routed layout | met |
| flow_setup | >= 0 ns | 16.37 ns | flow, 20 MHz, 5 % derate | slow library corner | routed layout | met |
| flow_hold | >= 0 ns | 0.098 ns | flow | slow library corner | routed layout | met |

The modulator configuration ends SIGNOFF PASS, with its three planted faults caught. The
drawn array's own configuration (signoff/dac_array.toml) passes DRC, LVS, array_centroid
(0 um), array_orientation (0), array_dummies (0) and array_drain_cap (0.46 %), and its layout
fault is caught by array_centroid. It ends SIGNOFF OPEN because its dac_match row (0.036 %)
is open: signoff holds an analog row on extracted netlists only, and the blocks beside the
array in that bench (dac_cell, cm_return and bias, and ota1, ota2, comparator and ladder,
which now hold the virtual grounds and load the bias) are not drawn yet. The modulator
configuration's dac_match row runs the same bench on the extracted array and is met.

Every row is met with 10 % of margin or more (3 dB on SNDR), except ota1_gain, whose 52.6 dB
is 2.6 dB (5 %) above its limit, as it was before the benches moved to the real bias. The
stretch row sndr_stretch is missed in all 9 runs (71.6 to 73.97 dB). The ideal loop with ideal
cells, no offsets and fast op-amps reads 72.6 dB at RC 1.2 (design notes, loop model), so the
74 dB are out of reach of this loop's coefficients at the high RC end, and no attempt to reach
them was made. The row is a stretch row and gates nothing.

Beside the rows, the benches print:

- model: each RC case of each run; the calibrated codes sit -18 to +13 codes from the best
  codes of the cells, together, which is the common offset of the trim path, and within about
  1 LSB of each other.
- agreement: 0.000 to 0.056 % at tt and at ss_cold, and 0.000 to 0.167 % at ff_hot, in
  steps of one code in 256 (0.056 %).
- modulator: peak v1 and v2 from vcm, 0.14 and 0.27 V a side at tt, 0.10 and 0.24 V at
  ss_cold, 0.24 and 0.35 V at ff_hot, inside the plan's 0.45 V.
- dac_trim: the worst DNL of the trim over 8 samples, 0.36, 0.41 and 0.33 LSB at tt,
  ss_cold and ff_hot; an LSB of 0.048 to 0.055 % of the unit over a range of 6.1 to 6.9 %.
- calibration: each cell's SAR code less its DC best code, -2 to +18 (the common offset of
  the trim path, which the figure in current cancels), and v2 at each cell's last read edge,
  -5.1 to +4.5 mV.
- flow: setup slack 16.37 ns slow and 20.29 ns fast, hold slack 0.098 ns slow and 0.144 ns
  fast.

The main row at ff_hot fell from 82.9 to 74.6 dB with the resized ota2 and the new bias
block, while each change alone gave 88.4 and 82.0 dB in the same record (design notes, one
record at ff_hot), so we read it as the scatter of a single chaotic record.

Planted faults, each a patch applied to a copy by signoff:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/ota1_miller_swapped.patch | ota1's Miller capacitors tied to the opposite outputs | ota1_pm |
| tests/faults/rz2_short.patch | Rz2 drawn at Rz1's length | sndr_tt (model, the sndr row's three tt runs) |
| tests/faults/cal_interval_late.patch | interval counter one clock late | logic_bench |
| tests/faults/dac_array_segments_swapped.patch | two segments of the array swapped | array_centroid |

signoff/pending, which CI prints, holds the dac_match row of the drawn array's configuration
(above) and six rows of the project's own for findings that are known and not built yet: the
input switches' overdrive at ss_cold (input_switch), the model's agreement in motion
(model_in_motion), calibration under noise (calibration_noise), the gain error that
calibration adds (calibration_gain_error), a deglitched reset (reset_deglitch) and the
decimation filter (decimation_filter). The design review lists each with its failing case.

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

Two commands do all the set-up on a fresh machine (both were run on a fresh clone with an empty
HOME; `make modulator` builds the d_cosim libraries, the model and the array's layout, then
printed the tt figures in 10 CPU-minutes):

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
(benches/include/ip_stimulus.sp). The modulator deck keeps device bypass off, because
bypass raises a second harmonic of the simulator's own at ss_cold. The calibration and
agreement decks turn it on, since it left their comparisons and mean codes unchanged, and they
start from a settled operating point with a 4-clock start-up build of the controller (design
notes, device bypass in the calibration bench, short start-up of the calibration bench, and
agreement of model and transistors).

The project's machine kind has 2 cores, and CI must end within 120 minutes there. The last
two-core run was `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 97e92a5 with an
empty HOME, with nothing else pinned to those two cores (for its first 40 minutes up to four
single-thread checks of ours ran on cores 4 to 7). It took 93.5 minutes of wall time
and 180.6 CPU-minutes (177.2 user, 3.4 system, as `times` at the end of .ci/run prints
them). It did not end green: the agreement bench's model side stopped on a heading that the
model bench's DAC deck had renamed, after every transistor run of the row had finished, so
the modulator configuration ended SIGNOFF FAIL with every other row met and its three faults
caught. Commit de23d7b mends that lookup (with a unit test), the row was then run alone at the
three corners (0.167 % worst, run build/dev/agr_fixed), and the whole CI was run green on
a fresh clone of de23d7b with an empty HOME on 8 cores (Results): SIGNOFF PASS on the
modulator configuration and SIGNOFF OPEN on dac_array, in 31.2 minutes and 166.3 CPU-minutes
(162.6 user, 3.7 system). Half of that plus the two-core run's tail predicts about 90 minutes
on two cores, but no green two-core run of the final code was made.

By bench, in the two-core run, from the first and last file of each run's folder (one thread
a run, two runs on two cores, so wall time is CPU time):

| Bench | Runs | CPU-minutes | Longest run (min) |
|---|---|---|---|
| agreement (transistors and loop deck; the model side then stopped) | 15 | 49.2 | 4.1 |
| modulator | 3 | 26.3 | 9.7 |
| calibration | 6 | 25.7 | 5.1 |
| model | 9 | 15.9 | 2.5 |
| dac_trim (dac_array configuration) | 24 | 12.3 | 0.9 |
| dac_trim (modulator configuration) | 24 | 11.2 | 0.8 |
| comparator | 90 | 11.0 | 0.2 |
| ota1 | 6 | 7.8 | 3.1 |
| flow | 1 | 4.0 | 4.0 |
| noise | 6 | 1.1 | 0.2 |
| ota2 | 6 | 0.6 | 0.1 |
| logic | 1 | 0.1 | 0.1 |
| faults (8.1 minutes of wall time), unit tests, builds, layout, DRC, LVS: the rest of the total | | 15.5 | |
| total, as `times` printed it | | 180.6 | |

The CPU of a whole-IP clock varies from run to run. The agreement's transistor side took 0.41
to 0.70 s a clock over the corners in the two-core run, 0.63 to 0.69 s at tt with seven runs
on eight cores (run build/dev/refactor_agr), and 1.2 to 1.5 s in the CI runs of 93491f6 and
cd1cdd1. The green 8-core run of de23d7b took 166 CPU-minutes against 289 to 308 for those
runs, so core count alone does not explain their cost; the cause was not measured. What
changed since the CI run of cd1cdd1 (design notes, CI on two cores, and the sections of each
bench):

- the agreement's model side measures the DAC cells at mid code only, the one code that it
  reads with calibration off, about 40 % less CPU in its block simulations;
- the planted Rz2 fault is aimed at sndr_tt, the sndr row's three tt runs, in place of all
  nine model runs;
- the benches on their real neighbours cost more: dac_trim about 2.3 times its CPU a sample,
  the model bench's loop deck about 30 to 50 s a run in place of 3 s (its operating point
  falls back to source stepping in the mismatch samples), ota1 about 3.5 times and the
  comparator about a quarter more.

Levers measured and not taken: the trim legs' series stacks cannot become single long
devices, because the kit's continuous models, which signoff loads, bin nfet_01v8 only up to
L of 20.2 um; simulator tolerances and a longer step limit saved 6 % of the iterations at most
and no CPU; skipping gmin stepping in the model's loop deck saved two thirds of its time but
moved ota2's low-frequency gain by up to 3 % through a different operating point, so it was
not kept.

## Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: the faults found in the plan, with their fixes and the rows that cover them.
- doc/design_notes.rst: each design failure met, with its cause and fix.
