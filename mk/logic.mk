IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/bist.vvp

all: rtl

# loaded by ngspice d_cosim (simulation="ivlng"), which takes the top module's ports as its vectors
$(RTL_BUILD)/bist.vvp: rtl/bist.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s bist -o $@ $<
