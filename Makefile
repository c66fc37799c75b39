SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCK_RUN := benches/blocks/run

.PHONY: all test pytest signoff pending channel ramp blocks opamps clocks filter codes lock clean

all: test

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

lock:
	$(SIGNOFF) lock

channel:
	$(SIGNOFF) sim signoff/pitmon.toml channel --corner tt

ramp:
	$(BLOCK_RUN) benches/blocks/supply_ramp.sp tt 27 1.8

blocks: opamps clocks filter codes

opamps:
	$(BLOCK_RUN) benches/blocks/opamp_n_range.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_n_range.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_range.sp ss 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ff 125 1.62
	$(BLOCK_RUN) benches/blocks/opamp_p_psrr.sp ff 125 1.98

clocks:
	$(BLOCK_RUN) benches/blocks/clock_phases.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/clock_phases.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/clock_phases.sp ff 125 1.98

filter:
	$(BLOCK_RUN) benches/blocks/filter_response.sp tt 27 1.8
	$(BLOCK_RUN) benches/blocks/filter_response.sp ss -40 1.62
	$(BLOCK_RUN) benches/blocks/filter_response.sp ff 125 1.98

codes:
	@for crossing in "tt 27 1.8" "ss -40 1.62" "ff 125 1.98"; do \
	  $(BLOCK_RUN) benches/blocks/ina_codes.sp $$crossing build/blocks || exit 1; \
	  for code in 0 8 15; do \
	    echo "code $$code at $$crossing:"; $(PYTHON) model/fit.py build/blocks/codes_$$code.dat || exit 1; \
	  done; \
	done

clean:
	rm -rf build
