SIGNOFF ?= signoff
CONFIG := signoff/pretrimo.toml
CORNER ?= tt

.PHONY: all rtl typ corners check clean

all: rtl

# RTL FOR D_COSIM
rtl: build/rtl/cal_cosim.vvp

build/rtl/cal_cosim.vvp: rtl/cal_cosim.sv rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_cosim.sv rtl/cal_logic.sv

clean:
	rm -rf build
