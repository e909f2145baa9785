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

The loop is L(s) = (a + b/(sT))^2 per unit of full scale with a = 0.79 and b = 0.80.
The resistors Rz1 and Rz2 give the direct path that absorbs the half-clock DAC delay.

| Block | File | Contents |
|---|---|---|
| ctsd_modulator | cells/ctsd_modulator.spice | analog core and calibration controller |
| ctsd_core | cells/ctsd_core.spice | the analog levels below, bias and clock |
| integrator1, integrator2 | cells/integrator*.spice | op-amp, Rin or R2, Rz, C, reset switches, input switches |
| ota1, ota2 | cells/ota*.spice | two-stage Miller op-amps with continuous-time CMFB |
| quantizer | cells/quantizer.spice | one ladder and seven comparators |
| comparator, ladder | cells/comparator.spice, cells/ladder.spice | preamp, latch, SR latch; two strings from v2p and v2n |
| dac | cells/dac.spice | dac_array, eight dac_cell, cm_return |
| dac_cell, dac_array, cm_return | cells/dac_*.spice, cells/cm_return.spice | cascode, steering, 7-bit trim, retiming latch; main sources; return |
| bias, clockgen | cells/bias.spice, cells/clockgen.spice | mirrors from iref, gate-line filter, vcm divider; clock buffers |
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

RESULTS_TABLE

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

CPU_TIME

## Documents

- doc/datasheet.rst: the datasheet.
- doc/design_review.rst: the faults found in the plan, with their fixes and the rows that cover them.
- doc/design_notes.rst: each design failure met, with its cause and fix.
