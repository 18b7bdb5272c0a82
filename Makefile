# Feedback DAC and quantizer

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: loop unit venv layout netlist test signoff clean vref-low flat-loop flat-open out-of-range

# numpy for the model and its tests, from the package registry
venv: $(PYTHON)

$(PYTHON): model/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r model/requirements.txt
	touch $@

# whole loop on transistors at one corner
loop: netlist
	$(SIGNOFF) sim signoff/feedback_dac.toml loop --corner $(CORNER)

# loop and model rows at Vref 0.7 V at slow_cold and fast_hot, which CI leaves out to stay within
# its CPU budget; signoff's verdicts, failures too, go into doc/vref_low.rst
vref-low: venv netlist
	python3 doc/recorded_runs.py vref_low

# the flat mode's loop rows at slow_cold and fast_hot, which CI leaves out to stay within its CPU
# budget; signoff's verdicts, failures too, go into doc/flat_loop.rst
flat-loop: venv netlist
	python3 doc/recorded_runs.py flat_loop

# the whole loop's supply current with the flat pin open, which CI leaves out to stay within its
# CPU budget; signoff's verdict goes into doc/flat_open.rst
flat-open: venv netlist
	python3 doc/recorded_runs.py flat_open

# the whole loop at 1.2 uA and -0.2 uA, beyond its range, at tt, which CI leaves out to stay within
# its CPU budget; signoff's verdicts, failures too, go into doc/out_of_range.rst
out-of-range: venv netlist
	python3 doc/recorded_runs.py out_of_range

unit: venv
	$(PYTHON) tests/run_tests.py

# drawn blocks
DRAWN := dac_core comparator retimer level_down
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py
	$(LAYOUT_PYTHON) layout/$*.py $@

# netlists of the drawn blocks that the models configuration simulates: Magic's extraction with the
# shorted dummies dropped and the parallel fingers merged
netlist: $(DRAWN:%=build/reduced/%.spice)

build/extracted/%.spice: build/gds/%.gds
	$(SIGNOFF) extract signoff/$*.toml $*

build/reduced/%.spice: build/extracted/%.spice layout/reduce_netlist.py
	python3 layout/reduce_netlist.py $< $@

# keep the extractions that the reduced netlists come from
.PRECIOUS: build/gds/%.gds build/extracted/%.spice

# pictures of the drawn blocks for the docs
doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(LAYOUT_PYTHON) layout/plot_layout.py $< $@

# unit tests, then every configuration, then what is still open
# The configurations run side by side, each into its own log, since the small ones would otherwise
# wait for the models configuration. Each log is printed whole once all have ended.
test: unit netlist
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( start=$$(date +%s); \
		  $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
		  echo "== $$config took $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := dac_pulse dac_supply dac_enable quantizer_hold retimer_bench level_down_bench
CROSSING_CORNERS := ss_cold_low_r,ff_hot_low_vdd,ff_hot_high_r

.PHONY: crossings long_run
crossings: netlist
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 --out build/crossings
	cat build/crossings/spec/table.md

# loop through the down-shifter and the decimator in d_cosim, 2080 cycles at tt, outside CI
build/cosim/decimator_cosim: tb/decimator_cosim.sv rtl/decimator.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

long_run: build/cosim/decimator_cosim netlist
	$(SIGNOFF) sim long_run/long_run.toml long_run --corner tt --samples 0 --out build/long_run

# datasheet plots from fresh runs, outside CI
.PHONY: plots rows
plots: venv netlist
	$(VENV)/bin/pip install --quiet -r doc/plot-requirements.txt
	$(PYTHON) doc/plots.py

# datasheet table of rows from the last signoff run of every configuration
rows:
	python3 doc/rows_table.py --run "$(RUN)"
