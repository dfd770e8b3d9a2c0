CHARACTERIZE_CONFIG := bench/characterize.toml
CHARACTERIZE_OUT := build/characterize
CHARACTERIZE_JOBS ?= 2

# benches and the corners of each; a bench added here needs its corners and its tables in
# measure/characterize_record.py
CHARACTERIZE_BENCHES := pin_cap idle_current leakage
CHARACTERIZE_CORNERS_pin_cap := tt ss ff
CHARACTERIZE_CORNERS_idle_current := tt ss ss_hot ff sf fs
CHARACTERIZE_CORNERS_leakage := tt ss ss_hot ff sf fs
CHARACTERIZE_LOGS := $(foreach bench,$(CHARACTERIZE_BENCHES),\
	$(CHARACTERIZE_CORNERS_$(bench):%=$(CHARACTERIZE_OUT)/$(bench).%.log))

.PHONY: characterize characterize-runs characterize-benches
benches: characterize-benches

# every run at every corner, at most CHARACTERIZE_JOBS at once, then the record, which is written
# only when every figure is there
characterize: all
	@mkdir -p $(CHARACTERIZE_OUT) records
	rm -f $(CHARACTERIZE_LOGS)
	$(MAKE) -k -j $(CHARACTERIZE_JOBS) characterize-runs; runs=$$?; \
	python3 -m measure.characterize_record $(CHARACTERIZE_OUT) --output records/characterize.rst; record=$$?; \
	exit $$(( runs | record ))

characterize-runs: $(CHARACTERIZE_LOGS)

# One bench at one corner (BENCH.CORNER.log). A failed run still leaves its whole log, because the
# record writer reads the exit status, the CPU time and the netlist of every cell from it.
$(CHARACTERIZE_OUT)/%.log:
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	command="signoff sim $(CHARACTERIZE_CONFIG) $$bench --corner $$corner --out $(CHARACTERIZE_OUT)/$*"; \
	echo "$$command"; \
	{ echo "command: $$command"; \
	  /usr/bin/time -f "cpu time: %U s user, %S s system" $$command 2>&1; status=$$?; \
	  echo "exit status: $$status"; \
	  sed -n 's/^\* \([a-z0-9_]*\)\(, extracted by .*\)\{0,1\}$$/netlist: \1\2/p' \
	    $(CHARACTERIZE_OUT)/$*/spec/$$bench/$$corner/cells.spice 2>&1; exit $$status; } > $@

characterize-benches:
	python3 bench/gen_pin_cap.py > bench/pin_cap.sp
	python3 bench/gen_idle_current.py > bench/idle_current.sp
