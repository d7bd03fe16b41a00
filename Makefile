NGSPICE ?= ngspice
PYTHON ?= python3
# the Python with the klayout module
PYTHON_EXE ?= $(PYTHON)

COSIM := build/cosim/tune_cosim.so

.PHONY: build test cosim layout kit-rules logic frontend crossings signoff clean

build: cosim layout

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

kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py build/gds/core.gds

logic:
	$(PYTHON) benches/logic.py

# the main job: calibration and echo at the typical corner
frontend: cosim layout
	signoff sim signoff/frontend.toml frontend --corner typical --samples 0

# each block's shortest bench, and the whole front end, once at each crossing of the ranges
CROSSINGS := slow_fast_passives fast_slow_passives fast_hot_low_supply
CROSSING_BENCHES := dvcc trim timing offset frontend

crossings: cosim layout
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
			> build/crossings/$$bench.$$corner.log 2>&1 || { echo "$$bench failed at $$corner"; status=1; }; \
		grep -h -E "^(row |$$bench )" build/crossings/$$bench.$$corner.log || true; \
	done; done; exit $$status

signoff: cosim layout
	signoff run signoff/frontend.toml

clean:
	rm -rf build
