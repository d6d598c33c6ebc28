SIGNOFF ?= signoff
CONFIG := signoff/pretrimo.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
VIN ?=
TEMP ?=
ILOAD ?= 1e-3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

AT := --at iload=$(ILOAD)
ifneq ($(VIN),)
AT += --at vdd=$(VIN)
endif
ifneq ($(TEMP),)
AT += --at temp=$(TEMP)
endif

.PHONY: all rtl netlists layout pex typ corners check tests mismatch-fit clean

all: rtl netlists layout

# RTL FOR D_COSIM
rtl: build/rtl/cal_cosim.vvp

build/rtl/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_cosim.sv rtl/cal_logic.sv

# GENERATED NETLISTS MUST MATCH THEIR GENERATOR
netlists:
	tclsh scripts/gen_trim_dac.tcl | diff -u design/trim_dac.spice -

# DRAWN BLOCKS
# Each script draws its block with the kit's device generators and writes BLOCK.mag and
# BLOCK.gds into build/layout.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 && test -s $*.gds || (tail -n 20 $*.log; exit 1)

pex: layout
	for block in $(DRAWN); do $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; done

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
