# Feedback DAC and quantizer

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: loop unit layout test signoff clean

# whole loop on transistors at one corner
loop:
	$(SIGNOFF) sim signoff/feedback_dac.toml loop --corner $(CORNER)

unit:
	$(PYTHON) tests/run_tests.py

# drawn DAC core
layout: build/gds/dac_core.gds

build/gds/dac_core.gds: layout/dac_core.py
	$(LAYOUT_PYTHON) layout/dac_core.py $@

# unit tests, then every configuration, then what is still open
test: unit layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
