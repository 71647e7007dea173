SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/liras.toml
VIN ?= 1.15
CORNER ?= typ
CORNERS := typ slow fast

include rtl/cosim.mk

.PHONY: all conv corners mc mc-samples delay ring trace crossings smoke test pytest signoff layout pex post model sweep powerup logic datasheet clean

all: cosim layout

# the figures of the run, or the end of its log when it fails
conv: cosim layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --at vin=$(VIN) > build/conv_$(CORNER).log 2>&1; \
		status=$$?; grep -E '^conv .*(code|tconv|energy)' build/conv_$(CORNER).log; \
		test $$status -eq 0 || { tail -n 20 build/conv_$(CORNER).log; exit $$status; }

corners: cosim layout
	mkdir -p build runs
	for corner in $(CORNERS); do \
		for bench in codes conv mutex; do \
			( $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$corner.$$bench \
				> build/corners_$${bench}_$$corner.log 2>&1; \
			  echo "$$bench $$corner exit $$?"; \
			  cp build/corners/$$corner.$$bench/spec/values.csv runs/corners_$${bench}_$$corner.csv ) & \
		done; \
	done; wait

mc: cosim layout
	mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) crossing --corner typ --samples 300 > build/mc_crossing.log 2>&1; \
		echo "crossing mc exit $$?"; \
		cp build/signoff/liras.sim.crossing/spec/values.csv runs/mc_crossing.csv
	$(MAKE) --no-print-directory mc-samples

# each sample's figures of the last make mc run
mc-samples:
	echo "sample,vcross_error_mv,vlow_sag_mv,offset_from_vlow_int_mv" > runs/mc_crossing_samples.csv
	for log in build/signoff/liras.sim.crossing/spec/crossing/typ_sample_*/command.log; do \
		sample=$${log%/command.log}; sample=$${sample##*_}; \
		awk -v s=$$sample '/^vcross_error_mv =/ {e=$$3} /^vlow_sag_mv =/ {g=$$3} /^offset_from_vlow_int_mv =/ {o=$$3} \
			END {print s "," e "," g "," o}' $$log; \
	done | sort -n >> runs/mc_crossing_samples.csv

delay ring: cosim layout
	mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) > build/$@_$(CORNER).log 2>&1; \
		status=$$?; \
		cp build/signoff/liras.sim.$@/spec/$@/$(CORNER)/$@.csv runs/$@_$(CORNER).csv; \
		cat build/$@_$(CORNER).log; exit $$status

# each block's shortest bench at the crossings of the specification's ranges,
# one worker a corner
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives ff_cold
CROSSING_BENCHES := mutex delay kstep switch conv

crossings: cosim layout
	mkdir -p build/crossings runs
	for corner in $(CROSSINGS); do \
		( rows=build/crossings/$$corner.csv; : > $$rows; \
		  for bench in $(CROSSING_BENCHES); do \
			at=""; test $$bench = conv && at="--at vin=1.32"; \
			$(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner $$at \
				--out build/crossings/$$corner.$$bench > build/crossings_$$corner.$$bench.log 2>&1; \
			status=$$?; \
			tail -n +2 build/crossings/$$corner.$$bench/spec/values.csv 2>/dev/null \
				| awk -F, -v c=$$corner -v b=$$bench -v s=$$status '{print c "," b "," $$1 "," $$3 "," $$4 "," s}' >> $$rows; \
			grep -q "^$$corner,$$bench," $$rows || echo "$$corner,$$bench,,,,$$status" >> $$rows; \
		  done ) & \
	done; wait
	{ echo "corner,bench,row,value,unit,exit"; \
	  for corner in $(CROSSINGS); do cat build/crossings/$$corner.csv; done; } > runs/crossings.csv
	cat runs/crossings.csv

# one round at the slow corner, stage by stage; the first-cut rows of the
# record are kept from the run described in runs/README.md
trace: cosim layout
	mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) trace --corner slow > build/trace_slow.log 2>&1; \
		status=$$?; cat build/trace_slow.log; test $$status -eq 0 || exit $$status; \
		{ grep -v '^now,' runs/round_trace_slow.csv; \
		  tail -n +2 build/signoff/liras.sim.trace/spec/trace/slow/trace.csv | sed 's/^/now,/'; } > build/round_trace_slow.csv; \
		mv build/round_trace_slow.csv runs/round_trace_slow.csv

# the logic alone in d_cosim with stand-in rounds, no transistors
smoke: cosim
	mkdir -p build/smoke
	sed "s|\$$ROOT|$(CURDIR)|g" benches/cosim_smoke.sp > build/smoke/cosim_smoke.sp
	cd build/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
		grep -E '^(FAIL|slot|cosim_failures)' cosim_smoke.log; \
		grep -q '^cosim_failures = 0$$' cosim_smoke.log

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn front's own sign-off is light (DRC on one thread, LVS and the tie row),
# so it runs beside the long one on two jobs and its log follows it.
signoff: cosim layout
	mkdir -p build
	status=0; pids=""; \
	for config in $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config -j 2 > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)); do \
		cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: pytest smoke signoff

# the drawn front end, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/front.py

# extraction of the drawn front end, and the whole circuit on it
pex: layout
	$(SIGNOFF) extract signoff/front.toml front

post: cosim layout
	mkdir -p build runs
	for corner in $(CORNERS); do \
		( $(SIGNOFF) sim $(CONFIG) conv --corner $$corner --at vin=1.32 --out build/post/$$corner.conv > build/post_$$corner.conv.log 2>&1; \
		  echo "conv $$corner exit $$?"; \
		  $(SIGNOFF) sim $(CONFIG) codes --corner $$corner --out build/post/$$corner.codes > build/post_$$corner.codes.log 2>&1; \
		  echo "codes $$corner exit $$?"; \
		  { cat build/post/$$corner.conv/spec/values.csv 2>/dev/null; \
		    tail -n +2 build/post/$$corner.codes/spec/values.csv 2>/dev/null; } > runs/post_$$corner.csv ) & \
	done; wait

# the model's fit at each corner, with its code against one transistor
# conversion at a 1.2 V rail; the fits feed make sweep and the logic bench
model: layout
	mkdir -p build runs
	for corner in $(CORNERS); do \
		( $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model/$$corner > build/model_$$corner.log 2>&1; \
		  echo $$? > build/model_$$corner.status; \
		  run=build/model/$$corner/spec/model/$$corner; \
		  cp $$run/model_fit.txt runs/model_fit_$$corner.txt && cp $$run/model_levels.csv runs/model_levels_$$corner.csv \
		  && cp build/model/$$corner/spec/values.csv runs/model_$$corner.csv ) & \
	done; wait
	for corner in $(CORNERS); do grep -h '^model ' build/model_$$corner.log; done
	for corner in $(CORNERS); do test "$$(cat build/model_$$corner.status)" = 0 || exit 1; done

sweep:
	mkdir -p build runs
	$(PYTHON) -m liras.sweep $(CORNERS)

# the rail's current with vdd at 0 and its peak while vdd ramps, at each
# corner; the sign-off run holds no row of this bench and does not run it
powerup: layout
	mkdir -p build runs
	echo "corner,rail_idle_ua,rail_peak_ua,vdd_at_peak_v" > build/powerup.csv
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) powerup --corner $$corner --out build/powerup/$$corner > build/powerup_$$corner.log 2>&1 \
			|| { tail -n 20 build/powerup_$$corner.log; exit 1; }; \
		awk -v c=$$corner '/^rail_idle_ua / {i=$$3} /^rail_peak_ua / {p=$$3} /^vdd_at_peak_v / {v=$$3} \
			END {print c "," i "," p "," v}' build/powerup/$$corner/spec/powerup/$$corner/run.log >> build/powerup.csv; \
	done
	mv build/powerup.csv runs/powerup.csv
	cat runs/powerup.csv

# from the last sign-off run of signoff/liras.toml and the records in runs/;
# COMMIT names the tree that the run was made on
VALUES ?= build/signoff/liras/spec/values.csv
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) -m liras.datasheet --values $(VALUES) --commit $(COMMIT)

# the logic's bench around the model, its reset test and its flow; the
# flow's figures are recorded for the power bench's logic share
logic:
	mkdir -p build runs
	status=0; \
	for bench in logic reset flow; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --out build/logic/$$bench > build/logic_$$bench.log 2>&1 || status=1; \
		grep -E '^(FAIL|$$bench )' build/logic_$$bench.log; \
	done; \
	cp build/logic/flow/spec/flow/typ/flow.csv runs/flow.csv || status=1; \
	exit $$status

clean:
	rm -rf build
