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

.PHONY: all rtl netlists layout pex plots typ corners crossings check tests mismatch-fit cal-sweep model-params clean

all: rtl netlists layout

# RTL FOR D_COSIM
rtl: build/rtl/cal_cosim.vvp

build/rtl/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_cosim.sv rtl/cal_logic.sv

# GENERATED NETLISTS MUST MATCH THEIR GENERATOR
netlists:
	tclsh scripts/gen_trim_dac.tcl | diff -u design/trim_dac.spice -
	tclsh scripts/gen_output_cap.tcl | diff -u design/output_cap.spice -

# DRAWN BLOCKS
# Each script draws its block with the kit's device generators and writes BLOCK.mag and
# BLOCK.gds into build/layout.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1 && test -s $*.gds || (tail -n 20 $*.log; exit 1)

pex: layout
	for block in $(DRAWN); do $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; done

# DATASHEET PLOTS
# The curves from their own signoff sim runs in build/plots, the sweep histogram from make
# cal-sweep, and the drawn blocks through KLayout's Python module. Needs gnuplot.
PYTHON_EXE ?= python3
plots: rtl layout
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/plot_datasheet.tcl

# SIMULATION
typ: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner tt --at iload=1e-3 --samples 0
	$(SIGNOFF) sim $(CONFIG) load_step --corner tt

corners: rtl
	$(SIGNOFF) sim $(CONFIG) regulator --corner $(CORNER) $(AT) --samples 0

# CROSSINGS
# Each bench once at every crossing of crossings/pretrimo_crossings.toml, then the regulator's
# 30 mismatch samples at ss and ff, and the psrr and loop benches' 30 samples at ss, ff,
# ff_1v7_hot_high and ff_1v95_hot_high, the crossings with the lowest PSRR with FFEN low and
# high. The crossings' own row psrr_10k_ffen_low_mismatch adds FFEN-low samples to each psrr
# run, for ff_1v7_hot_high above all, where the loop gain alone sets the rejection at 10 kHz.
# A run that fails is reported and the rest go on. The sampled psrr and loop runs keep their
# logs in build/crossings. Without --at the loop's samples run only at the deck's own 50 uA,
# so both loads of the row phase_margin are named.
CROSSINGS := ff_1v7_hot_low ff_1v7_hot_high ss_1v7_cold_low ff_1v95_hot_high ss_1v95_hot
CROSSING_BENCHES := regulator load_step line_step psrr loop bias_start
SAMPLED_CORNERS := ss ff ff_1v7_hot_high ff_1v95_hot_high
JOBS ?= $(shell nproc)

crossings: rtl layout
	@mkdir -p build/crossings
	@failed=""; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim -j $(JOBS) crossings/pretrimo_crossings.toml $$bench --corner $$corner --samples 0 \
	            || failed="$$failed $$bench@$$corner"; \
	    done; \
	    $(SIGNOFF) sim -j $(JOBS) crossings/pretrimo_crossings.toml amp_op --corner $$corner --schematic \
	        || failed="$$failed amp_op@$$corner"; \
	done; \
	for corner in ss ff; do \
	    $(SIGNOFF) sim -j $(JOBS) $(CONFIG) regulator --corner $$corner --at iload=1e-3 --samples 30 \
	        || failed="$$failed regulator-30@$$corner"; \
	done; \
	for corner in $(SAMPLED_CORNERS); do \
	    $(SIGNOFF) sim -j $(JOBS) crossings/pretrimo_crossings.toml psrr --corner $$corner --samples 30 \
	        --out build/crossings/psrr-$$corner-30 \
	        || failed="$$failed psrr-30@$$corner"; \
	    $(SIGNOFF) sim -j $(JOBS) crossings/pretrimo_crossings.toml loop --corner $$corner --samples 30 \
	        --at iload=5e-5,2e-3 --out build/crossings/loop-$$corner-30 \
	        || failed="$$failed loop-30@$$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

# CALIBRATION SWEEP
# 1,000 seeded offsets on the model with the real logic, and 100 mismatch samples of the
# transistor regulator at typical. Takes about half an hour on 8 cores and is not run by CI.
cal-sweep:
	tclsh scripts/cal_sweep.tcl

# MODEL PARAMETERS FOR THE LOGIC BENCH AND THE SWEEP
# model/tt.params is the parameter file that the model bench writes at typical.
model-params:
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	{ echo "# Copied from build/signoff/pretrimo.sim.model by make model-params"; \
	  cat build/signoff/pretrimo.sim.model/spec/model/tt/model.params; } >model/tt.params

mismatch-fit:
	tclsh scripts/mismatch_fit.tcl

# TESTS AND SIGN-OFF
# Every test file runs, and the summary counts tcltest's own totals.
tests:
	@mkdir -p build/tests; status=0; \
	for test in tests/test_*.tcl; do \
	    log=build/tests/$$(basename $$test .tcl).log; \
	    tclsh $$test >$$log 2>&1 || status=1; \
	    cat $$log; \
	done; \
	cat build/tests/*.log | awk '/Total[ \t]+[0-9]+[ \t]+Passed/ {passed += $$5; failed += $$9} \
	    END {printf "tests: %d passed, %d failed\n", passed, failed}'; \
	exit $$status

check: all tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
