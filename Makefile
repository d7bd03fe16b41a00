NGSPICE ?= ngspice
PYTHON ?= python3
# the Python with the klayout module
PYTHON_EXE ?= $(PYTHON)

COSIM := build/cosim/tune_cosim.so

.PHONY: build test cosim layout extract kit-rules logic frontend crossings aid-check model-noise model-thd \
	model-mismatch signoff clean

build: cosim layout extract

test: cosim
	$(PYTHON) -m pytest -q tests
	$(PYTHON) benches/logic.py

cosim: $(COSIM)

# vlnggen takes the library's name from a .v source only, so a .sv build
# comes out as a bare .so and is renamed.
$(COSIM): rtl/tune_cosim.sv rtl/tune.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -b -- vlnggen --top-module tune_cosim \
		$(CURDIR)/rtl/tune_cosim.sv $(CURDIR)/rtl/tune.sv > vlnggen.log 2>&1 \
		&& test -f .so || { cat vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# the drawn core, and the rules of the kit that its deck leaves out
layout:
	$(PYTHON_EXE) layout/core.py

# Magic's netlist of the drawn core, with its parallel fingers merged as LVS merges them
extract: layout
	signoff extract signoff/core.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py build/gds/core.gds

logic:
	$(PYTHON) benches/logic.py

# the main job: calibration and echo at the typical corner
frontend: cosim extract
	signoff sim signoff/frontend.toml frontend --corner typical --samples 0

# each block's shortest bench, and the whole front end, once at each crossing of the ranges
CROSSINGS := slow_fast_passives fast_slow_passives fast_hot_low_supply
CROSSING_BENCHES := dvcc trim timing offset frontend

crossings: cosim extract
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.log 2>&1 || { echo "$$bench failed at $$corner"; status=1; }; \
		grep -h -E "^(row |$$bench )" build/crossings/$$bench.$$corner.log || true; \
	done; done; exit $$status

# the benches' DC path on the filter's loop against none, on the core's schematic at each corner
aid-check: cosim
	rm -rf build/aid
	mkdir -p build/aid
	status=0; for corner in typical slow_cold slow_hot fast_cold; do \
		signoff sim benches/aid.toml aid --corner $$corner --samples 0 --schematic \
			> build/aid/$$corner.log 2>&1 || { echo "aid failed at $$corner"; status=1; }; \
		grep -h -E "^(row |aid )" build/aid/$$corner.log || true; \
	done; exit $$status

# records made with the model outside CI, each at the corners named
define record
	rm -rf build/records/$(1)
	mkdir -p build/records/$(1)
	status=0; for corner in $(2); do \
		signoff sim benches/records.toml $(1) --corner $$corner --samples 0 \
			> build/records/$(1)/$$corner.log 2>&1 || { echo "$(1) failed at $$corner"; status=1; }; \
		grep -h -E "^(row |$(1) )" build/records/$(1)/$$corner.log || true; \
	done; exit $$status
endef

model-noise: cosim extract
	$(call record,model_noise_spectrum,typical)

model-thd: cosim extract
	$(call record,model_thd,typical fast_cold)

# the calibrated centre over 1000 draws fitted to sixteen mismatch samples of the block runs at typical
MISMATCH := build/records/model_mismatch
model-mismatch: cosim extract
	rm -rf $(MISMATCH)
	mkdir -p $(MISMATCH)
	signoff sim benches/records.toml model_mismatch --corner typical --samples 0 --out $(MISMATCH)/nominal \
		> $(MISMATCH)/nominal.log 2>&1
	signoff sim benches/records.toml model_mismatch --corner typical --samples 16 -j 4 --out $(MISMATCH)/samples \
		> $(MISMATCH)/samples.log 2>&1
	python3 benches/model_mismatch_draws.py $(MISMATCH)/nominal/spec/model_mismatch/typical/model_mismatch/parameters.json \
		$(MISMATCH)/samples/spec/model_mismatch/typical_sample_*/model_mismatch/parameters.json | tee $(MISMATCH)/draws.txt

signoff: cosim extract
	signoff run signoff/frontend.toml

clean:
	rm -rf build
