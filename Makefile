# the benches' python3 is the Debian one, which has numpy
export PATH := $(CURDIR)/build/bin:$(PATH)
PYTHON  ?= python3
NGSPICE ?= ngspice
CORNER  ?= tt

RTL   := rtl/calibration.sv rtl/cal_compare.sv
COSIM := build/cosim
# port order that the d_cosim instances in the decks assume
PORTS := in control trim_low trim_high

.PHONY: all setup cosim model test rtl-smoke unit modulator modulator-3cycle crossings signoff spec-table plots layout layout-plot clean

APT_PACKAGES := make g++ python3 python3-numpy python3-pytest

all: cosim model

# Debian packages; ngspice, Verilator, Icarus, OpenROAD, Yosys, KLayout, Magic, Netgen and signoff come with the machine
setup:
	dpkg -s $(APT_PACKAGES) > /dev/null 2>&1 || \
	  (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) > /dev/null)
	for tool in ngspice verilator iverilog vvp signoff openroad yosys klayout magic netgen; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	mkdir -p build/bin && ln -sf /usr/bin/python3 build/bin/python3

cosim: $(COSIM)/product/calibration_cosim.so $(COSIM)/check/calibration_check_cosim.so \
       $(COSIM)/agreement/agreement_cosim.so

# vlnggen names the library after the first .v file; "--" keeps ngspice off Verilator's options
$(COSIM)/product/calibration_cosim.so: rtl/cosim/calibration_cosim.v $(RTL)
$(COSIM)/check/calibration_check_cosim.so: benches/rtl/calibration_check_cosim.v $(RTL)
$(COSIM)/agreement/agreement_cosim.so: benches/rtl/agreement_cosim.v $(RTL)
$(COSIM)/product/calibration_cosim.so $(COSIM)/check/calibration_check_cosim.so $(COSIM)/agreement/agreement_cosim.so:
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(NGSPICE) -b vlnggen -- $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	test -f $@
	cat $(@D)/*_obj_dir/inputs.h $(@D)/*_obj_dir/outputs.h | sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' \
	  | tr '\n' ' ' | grep -qx '$(PORTS) '

# the loop model with the product controller, built once for every model run
MODEL_SOURCES := $(RTL) model/ctsd_loop.sv model/model_tb.sv
model: build/model/obj/model_tb

build/model/obj/model_tb: $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -Wno-fatal -Wno-TIMESCALEMOD --unroll-count 4 \
	  --top-module model_tb -Mdir build/model/obj -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -o model_tb \
	  $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -n 20 build/model/verilator.log >&2; exit 1; }
	test -x $@
	iverilog -g2012 -o build/model/model_tb.vvp $(MODEL_SOURCES)

rtl-smoke:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/smoke.vvp $(RTL) tests/rtl/calibration_smoke_tb.sv
	vvp -n build/rtl/smoke.vvp | tee build/rtl/smoke.log
	grep -q "smoke failures = 0" build/rtl/smoke.log
	iverilog -g2012 -o build/rtl/check.vvp $(RTL) benches/rtl/calibration_check_cosim.v tests/rtl/calibration_check_tb.sv
	vvp -n build/rtl/check.vvp | tee build/rtl/check.log
	grep -q "check failures = 0" build/rtl/check.log

unit:
	$(PYTHON) -m pytest -q tests

test: setup cosim model rtl-smoke unit

# everything that a signoff simulation of the modulator configuration reads
SIM_INPUTS := setup cosim model build/layout/dac_array.gds

# the whole modulator at one corner, figures on stdout
modulator: $(SIM_INPUTS)
	signoff sim signoff/modulator.toml modulator --corner $(CORNER)

# the plan's tone, 3 cycles in 512 codes, whose harmonics fall out of band
modulator-3cycle: $(SIM_INPUTS)
	mkdir -p build/three_cycles
	sed 's/^.param cycles=1$$/.param cycles=3/' benches/modulator.sp > build/three_cycles/modulator.sp
	sed 's#^deck = "benches/modulator.sp"#deck = "build/three_cycles/modulator.sp"#' signoff/modulator.toml \
	  > build/three_cycles/modulator.toml
	grep -q 'build/three_cycles/modulator.sp' build/three_cycles/modulator.toml
	signoff sim build/three_cycles/modulator.toml modulator --corner $(CORNER)

# crossed corners, outside CI: each block's shortest bench once (two mismatch samples, the fewest
# that signoff takes, where a row has samples), the modulator at both RC ends
RC_ENDS         := ss_cold_low_rc,ff_hot_high_rc
CROSSINGS       := $(RC_ENDS),sf,fs
CROSSING_BLOCKS := ota1 ota2 comparator noise dac_trim
JOBS            ?= 4
crossings: $(SIM_INPUTS)
	mkdir -p build/crossings
	status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) --samples 2 -j $(JOBS) \
	  --out build/crossings/blocks > build/crossings/blocks.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml modulator --corner $(RC_ENDS) -j 2 \
	  --out build/crossings/modulator > build/crossings/modulator.log 2>&1 || status=1; \
	cat build/crossings/blocks.log build/crossings/modulator.log; exit $$status

signoff: $(SIM_INPUTS)
	signoff run signoff/modulator.toml

# calibration logic: the reset test alone, the bench around the model, the OpenROAD flow
.PHONY: reset-test logic flow
reset-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/reset.vvp $(RTL) tests/rtl/calibration_reset_tb.sv
	vvp -n build/rtl/reset.vvp | tee build/rtl/reset.log
	grep -q "^reset_unknowns = 0$$" build/rtl/reset.log

logic: $(SIM_INPUTS)
	signoff sim signoff/modulator.toml logic

flow: $(SIM_INPUTS)
	signoff sim signoff/modulator.toml flow

# datasheet table and plots from signoff runs (committed); each variable may list several run folders
SIGNOFF_RUN     ?= build/signoff
MODULATOR_RUNS  ?= $(SIGNOFF_RUN)/modulator
DAC_ARRAY_RUNS  ?= $(SIGNOFF_RUN)/dac_array
MODEL_RUN       ?= $(SIGNOFF_RUN)/modulator/spec/model
TRIM_RUN        ?= $(SIGNOFF_RUN)/modulator/spec/model/tt_sample_1
CALIBRATION_RUN ?= $(SIGNOFF_RUN)/modulator/spec/calibration/tt_sample_1
RECORD_RUN      ?= $(SIGNOFF_RUN)/modulator/spec/modulator/tt

spec-table: setup
	python3 doc/plots/spec_table.py --modulator $(MODULATOR_RUNS) --dac-array $(DAC_ARRAY_RUNS)

# the level sweep runs the model 36 times, about 40 s of CPU
plots: setup model spec-table
	dpkg -s python3-matplotlib > /dev/null 2>&1 || \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib > /dev/null
	python3 doc/plots/model_spectrum.py $(MODEL_RUN)
	python3 doc/plots/sndr_level.py $(MODEL_RUN)
	python3 doc/plots/trim_curve.py $(TRIM_RUN)
	python3 doc/plots/calibration_plot.py $(CALIBRATION_RUN)
	python3 doc/plots/modulator_record.py $(RECORD_RUN)

# DAC array layout, drawn by Magic from the kit's device generators
# Magic ends quietly on a Tcl error, so its log is searched and the GDS must be new.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	test -f "$(MAGICRC)" || { echo "no Magic start-up file under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dac_array.tcl \
	  < /dev/null > magic.log 2>&1
	! grep -i "error" build/layout/magic.log
	test -s build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	$(MAKE) layout

# picture of the array for the documents (committed PNG)
layout-plot: layout
	klayout -zz -r doc/plots/dac_array_plot.py -rd gds=build/layout/dac_array.gds -rd png=doc/plots/dac_array.png
	test -s doc/plots/dac_array.png

clean:
	rm -rf build
