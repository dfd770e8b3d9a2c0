IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/bist.vvp

all: rtl

# loaded by ngspice d_cosim (simulation="ivlng"), which takes the top module's ports as its vectors
$(RTL_BUILD)/bist.vvp: rtl/bist.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s bist -o $@ $<

.PHONY: bist-reset bist-flow
bist-reset:
	signoff sim $(CONFIG) bist_reset --corner tt

# the controller through the stock OpenROAD flow, timed at the slow and fast Liberty corners
bist-flow:
	signoff sim $(CONFIG) bist_flow --corner tt
