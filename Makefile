# Feedback DAC and quantizer

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: loop unit test signoff clean

# whole loop on transistors at one corner
loop:
	$(SIGNOFF) sim signoff/feedback_dac.toml loop --corner $(CORNER)

unit:
	$(PYTHON) tests/run_tests.py

# unit tests, then every configuration, then what is still open
test: unit
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
