MODEL_CORNERS := tt,ss,ff,sf,fs
YIELD_CORNER ?= tt
YIELD_SAMPLES ?= 200
YIELD_MACROS ?= 1000
YIELD_JOBS ?= 1
comma := ,

# SIM_FLAGS=--schematic simulates the schematics where build/layout still holds an older cell
SIM_FLAGS ?=

.PHONY: model-check yield-samples yield-sweep

# the model against transistors at every corner, then the controller's bench around the model
model-check: all
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 $(SIM_FLAGS)
	signoff sim $(CONFIG) bist_bench --corner tt

# mismatch samples of the block benches, and the model bench for the timing at the same corners.
# A row that the model bench misses (model_slope at ff) must not stop the sweep, and a corner whose
# run gave no parameters stops it in yield_sweep.py.
yield-samples: all
	signoff sim bench/yield.toml cell_current --corner $(YIELD_CORNER) --samples $(YIELD_SAMPLES) -j 2 $(SIM_FLAGS)
	signoff sim bench/yield.toml sa_offset --corner $(YIELD_CORNER) --samples $(YIELD_SAMPLES) -j 2 $(SIM_FLAGS)
	-signoff sim $(CONFIG) model --corner $(YIELD_CORNER) -j 2 $(SIM_FLAGS)

# the model's whole code walk over many macros, recorded in records/yield_sweep.rst
yield-sweep: yield-samples
	python3 bench/yield_sweep.py $(foreach corner,$(subst $(comma), ,$(YIELD_CORNER)),--corner $(corner)) \
		--macros $(YIELD_MACROS) --jobs $(YIELD_JOBS) $(if $(findstring --schematic,$(SIM_FLAGS)),--schematic) --output records/yield_sweep.rst
