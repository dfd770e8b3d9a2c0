SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/alder_margin.toml
CORNER ?= ss

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist read-typ corners crossings margin-scan schematics benches plots test clean
all: netlist

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem; CI runs with an empty HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

-include mk/*.mk

read-typ: all
	signoff sim $(CONFIG) read --corner tt

corners: all
	signoff sim $(CONFIG) read snm write_trip sa_offset screen leakage delay_line

# each block's shortest bench once at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss,ff_hot_low,ss_hot_high,ss_res_bcs,ff_res_wcs
crossings: all
	signoff sim bench/crossings.toml snm write_trip sa_offset delay_line ladder leakage read --corner $(CROSSINGS) --samples 0

# the full transistor code walk with the controller, recorded with its failures
margin-scan: all
	@mkdir -p records
	signoff sim bench/scan.toml margin_scan --corner $(CORNER) --out build/signoff/scan_$(CORNER) > build/margin_scan_$(CORNER).log 2>&1; \
	status=$$?; python3 -m measure.scan_record $(CORNER) build/margin_scan_$(CORNER).log > records/margin_scan_$(CORNER).rst; \
	record=$$?; cat records/margin_scan_$(CORNER).rst; exit $$(( status | record ))

# the tap multiplexer's eight lanes are generated, every other leaf is drawn in xschem
schematics:
	python3 xschem/tap_mux.py xschem/tap_mux.sch

# regenerate the typed-out benches after a change to their generators
benches:
	python3 bench/gen_read.py > bench/read.sp
	python3 bench/gen_leakage.py > bench/leakage.sp

# the measurement tests, the project's own layout rules, then every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	$(MAKE) layout-rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# datasheet curves from the last sign-off run (needs matplotlib)
plots:
	python3 doc/plots/delay_codes.py build/signoff/alder_margin/spec/delay_line doc/delay_codes.png
	python3 doc/plots/access_codes.py build/signoff/alder_margin/spec/model records/yield_sweep.rst doc/access_codes.png
	python3 doc/plots/statistics.py build/signoff/alder_margin/spec doc
	python3 doc/plots/yield_codes.py records/yield_sweep.rst doc/yield_codes.png

clean:
	rm -rf build
