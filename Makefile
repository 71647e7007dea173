SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/liras.toml
VIN ?= 1.15
CORNER ?= typ
CORNERS := typ slow fast

include rtl/cosim.mk

.PHONY: all conv corners mc delay ring test pytest signoff layout pex post model sweep logic datasheet clean

all: cosim

conv: cosim
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --at vin=$(VIN) \
		| grep -E '^conv .*(code|tconv|energy)|error|Error' ; test $${PIPESTATUS[0]} -eq 0

corners: cosim
	mkdir -p build runs
	for corner in $(CORNERS); do \
		for bench in codes conv mutex; do \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner > build/corners_$${bench}_$$corner.log 2>&1; \
			echo "$$bench $$corner exit $$?"; \
			cp build/signoff/liras.sim.$$bench/spec/values.csv runs/corners_$${bench}_$$corner.csv; \
		done; \
	done

mc: cosim
	mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) crossing --corner typ --samples 300 > build/mc_crossing.log 2>&1; \
		echo "crossing mc exit $$?"; \
		cp build/signoff/liras.sim.crossing/spec/values.csv runs/mc_crossing.csv

delay ring:
	mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) > build/$@_$(CORNER).log 2>&1; \
		status=$$?; \
		cp build/signoff/liras.sim.$@/spec/$@/$(CORNER)/$@.csv runs/$@_$(CORNER).csv; \
		cat build/$@_$(CORNER).log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

layout pex post model sweep logic datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf build
