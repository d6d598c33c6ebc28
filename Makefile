SIGNOFF ?= signoff
CONFIG := signoff/pretrimo.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
VIN ?=
TEMP ?=
ILOAD ?= 1e-3

AT := --at iload=$(ILOAD)
ifneq ($(VIN),)
AT += --at vdd=$(VIN)
endif
ifneq ($(TEMP),)
AT += --at temp=$(TEMP)
endif

.PHONY: all rtl netlists typ corners check tests mismatch-fit clean

all: rtl netlists

# RTL FOR D_COSIM
rtl: build/rtl/cal_cosim.vvp

build/rtl/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_cosim.sv rtl/cal_logic.sv

# GENERATED NETLISTS MUST MATCH THEIR GENERATOR
netlists:
	tclsh scripts/gen_trim_dac.tcl | diff -u design/trim_dac.spice -

# SIMULATION
typ: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner tt --at iload=1e-3 --samples 0
	$(SIGNOFF) sim $(CONFIG) load_step --corner tt

corners: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner $(CORNER) $(AT) --samples 0

mismatch-fit:
	tclsh scripts/mismatch_fit.tcl

# TESTS AND SIGN-OFF
tests:
	for test in tests/test_*.tcl; do tclsh $$test || exit 1; done

check: all tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
