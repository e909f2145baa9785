PYTHON  ?= python3
NGSPICE ?= ngspice
CORNER  ?= tt

RTL      := rtl/calibration.sv rtl/cal_compare.sv
COSIM    := build/cosim
# three slices of the 64 outputs, each under 32 bits for d_cosim
SLICES   := control:0:15 trim_low:15:28 trim_high:43:21

slice_name   = $(word 1,$(subst :, ,$1))
slice_offset = $(word 2,$(subst :, ,$1))
slice_width  = $(word 3,$(subst :, ,$1))

PRODUCT_LIBS := $(foreach s,$(SLICES),$(COSIM)/$(call slice_name,$s)/calibration_cosim.so)
CHECK_LIBS   := $(foreach s,$(SLICES),$(COSIM)/check_$(call slice_name,$s)/calibration_check_cosim.so)

.PHONY: all cosim test rtl-smoke unit modulator signoff clean

all: cosim

cosim: $(PRODUCT_LIBS) $(CHECK_LIBS)

define slice_rules
$(COSIM)/$(call slice_name,$1)/calibration_cosim.so: rtl/cosim/calibration_cosim.v $(RTL)
	rm -rf $$(@D) && mkdir -p $$(@D)
	cd $$(@D) && $(NGSPICE) -b vlnggen -- $(CURDIR)/rtl/cosim/calibration_cosim.v \
	  $(addprefix $(CURDIR)/,$(RTL)) -GOFFSET=$(call slice_offset,$1) -GWIDTH=$(call slice_width,$1) \
	  > vlnggen.log 2>&1
	test -f $$@

$(COSIM)/check_$(call slice_name,$1)/calibration_check_cosim.so: benches/rtl/calibration_check_cosim.v $(RTL)
	rm -rf $$(@D) && mkdir -p $$(@D)
	cd $$(@D) && $(NGSPICE) -b vlnggen -- $(CURDIR)/benches/rtl/calibration_check_cosim.v \
	  $(addprefix $(CURDIR)/,$(RTL)) -GOFFSET=$(call slice_offset,$1) -GWIDTH=$(call slice_width,$1) \
	  > vlnggen.log 2>&1
	test -f $$@
endef
$(foreach s,$(SLICES),$(eval $(call slice_rules,$s)))

rtl-smoke:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/smoke.vvp $(RTL) tests/rtl/calibration_smoke_tb.sv
	vvp -n build/rtl/smoke.vvp | tee build/rtl/smoke.log
	grep -q "smoke failures = 0" build/rtl/smoke.log

unit:
	$(PYTHON) -m pytest -q tests

test: cosim rtl-smoke unit

# the whole modulator at one corner, figures on stdout
modulator: cosim
	signoff sim signoff/modulator.toml modulator --corner $(CORNER)

signoff: cosim
	signoff run signoff/modulator.toml

clean:
	rm -rf build
