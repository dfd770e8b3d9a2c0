TIMING_CONFIG := bench/characterize_timing.toml
TIMING_RUNS := build/characterize/timing
TIMING_BENCHES := setup_hold_en setup_hold_we setup_hold_a setup_hold_d setup_hold_code
TIMING_CORNERS := ss ss_hot ff
TIMING_TIMES := $(foreach corner,$(TIMING_CORNERS),$(TIMING_BENCHES:%=$(TIMING_RUNS)/$(corner)/%.time)) \
	$(TIMING_RUNS)/ss/late_en.time
TIMING_RECORD := records/characterize_timing.rst

.PHONY: characterize-timing timing-runs timing-benches timing-force

# every bench at every corner, two ngspice runs at a time, then the record; the record is
# replaced only when every search bracketed its edge and every figure was found
characterize-timing: all
	@mkdir -p records
	$(MAKE) -j 2 timing-runs
	python3 -m measure.timing_record $(TIMING_RUNS) > $(TIMING_RECORD).part
	mv $(TIMING_RECORD).part $(TIMING_RECORD)

timing-runs: $(TIMING_TIMES)

# a run's folder is build/characterize/timing/CORNER/BENCH; its .log starts with the command
# and its .time holds user, system and wall seconds and the exit status from GNU time
$(TIMING_RUNS)/%.time: timing-force
	@mkdir -p $(@D)
	@rm -f $@
	@echo "signoff sim $(TIMING_CONFIG) $(*F) --corner $(*D) --out $(TIMING_RUNS)/$*" > $(TIMING_RUNS)/$*.log
	/usr/bin/time -f "%U %S %e %x" -o $@.part signoff sim $(TIMING_CONFIG) $(*F) --corner $(*D) \
		--out $(TIMING_RUNS)/$* >> $(TIMING_RUNS)/$*.log 2>&1; status=$$?; mv $@.part $@; exit $$status

timing-force:

# type the timing benches out again after a change to their generator
timing-benches:
	$(foreach bench,$(TIMING_BENCHES) late_en,python3 bench/gen_timing.py $(bench) > bench/$(bench).sp &&) true
