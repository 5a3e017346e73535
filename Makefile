# Anchron: benches, measurements and sign-off

CONFIG := signoff/anchron.toml
CORNER ?= tt
PYTHON ?= python3
# parallel ngspice runs of the page targets outside CI (pattern, settle, crossings), one thread each
PAGE_JOBS ?= 2

.PHONY: all check setup test signoff layout layout-png sweep model sim idle-long pattern pattern-runs settle settle-runs logic flow blocks crossings crossing-runs datasheet-plots lock clean

all: check

# the test command: measurement tests, then every sign-off configuration whole
check: test signoff

setup:
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

test:
	$(PYTHON) -m pytest -q

signoff: layout
	for config in $$(ls signoff/*.toml | grep -v limits.toml); do signoff run $$config || exit 1; done

# fine line and decoder, drawn by the Magic script into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/anchron_fine.gds

build/layout/anchron_fine.gds: layout/anchron_fine.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -f $@ || { tail -20 build/layout.log; echo "layout: $@ was not written"; exit 1; }
	@grep '^anchron_fine:' build/layout.log

# the picture in doc/, from the built layout
layout-png: build/layout/anchron_fine.gds
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=doc/anchron_fine_layout.png

# the whole circuit at one corner, delay against code
sweep: layout
	signoff sim $(CONFIG) sweep --corner $(CORNER)
	@cat build/signoff/anchron.sim.sweep/spec/sweep/$(CORNER)/sweep.csv

# the model's block runs and fit at one corner, and the model over the 64 codes
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	@cat build/signoff/anchron.sim.model/spec/model/$(CORNER)/anchron_params.txt

# one bench at one corner while designing: make sim BENCH=pin CORNER=ss_hot
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the idle bench with a 5 us idle at tt, outside CI
idle-long: layout
	signoff sim $(CONFIG) idle --corner tt --at idle=5u --out build/signoff/idle-long

# PRBS7 through the whole circuit at 2.5 ns per bit, codes 36 and 0 at four corners,
# and shorter bits at ss_hot, outside CI, with the page in doc/
PATTERN_CONFIG := benches/pattern.toml
PATTERN_FOLDER := build/pattern/runs
PATTERN_CORNERS := tt ss_hot ss_cold ff_cold
PATTERN_CODES := 36 0
# bit times in ps, since make reads a dot as a suffix
PATTERN_BITS := 2000p 1500p 1250p 1000p
PATTERN_RUNS := $(foreach corner,$(PATTERN_CORNERS),$(foreach code,$(PATTERN_CODES),$(PATTERN_FOLDER)/pattern.$(corner).code_$(code).status)) \
  $(foreach bit,$(PATTERN_BITS),$(PATTERN_FOLDER)/pattern.ss_hot.bit_$(bit).status)

pattern: layout
	rm -rf $(PATTERN_FOLDER)
	$(MAKE) -j $(PAGE_JOBS) pattern-runs
	$(PYTHON) -m anchron.pages pattern $(PATTERN_FOLDER) --config $(PATTERN_CONFIG) --output doc/pattern.rst

pattern-runs: $(PATTERN_RUNS)

# code changes between 200 MHz bursts at ss_hot, outside CI, with the page in doc/;
# each gap puts the first edge after a change at another time
SETTLE_FOLDER := build/pattern/settle
SETTLE_GAPS := 1000p 2000p 3000p 4000p 6000p 8000p 10000p
SETTLE_RUNS := $(foreach gap,$(SETTLE_GAPS),$(SETTLE_FOLDER)/settle.ss_hot.gap_$(gap).status)

settle: layout
	rm -rf $(SETTLE_FOLDER)
	$(MAKE) -j $(PAGE_JOBS) settle-runs
	$(PYTHON) -m anchron.pages settle $(SETTLE_FOLDER) --config $(PATTERN_CONFIG) --output doc/settle.rst

settle-runs: $(SETTLE_RUNS)

# one run of BENCH.CORNER.NAME_VALUE, with --at NAME=VALUE; a failed run is recorded, not fatal
build/pattern/%.status:
	@mkdir -p $(dir $@)
	echo "signoff sim $(PATTERN_CONFIG) $(firstword $(subst ., ,$(notdir $*))) --corner $(word 2,$(subst ., ,$(notdir $*))) --at $(subst _,=,$(word 3,$(subst ., ,$(notdir $*)))) -j 1" > build/pattern/$*.command
	/usr/bin/time -f '%U %S %e' -o build/pattern/$*.time \
	  $$(cat build/pattern/$*.command) --out build/pattern/$* > build/pattern/$*.log 2>&1; echo $$? > $@

# the self-test logic: synthesis, its Icarus bench around the model and the reset test
logic:
	$(PYTHON) -m anchron.logic

# the self-test logic through the stock ORFS flow to routing, into build/flow
flow:
	$(PYTHON) -m anchron.flow

# block benches of each group at one corner
blocks: layout
	for group in front fine output; do \
	  for bench in $$($(PYTHON) -c 'import sys, tomllib; print(*(b["name"] for b in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' benches/blocks/$$group.toml); do \
	    signoff sim benches/blocks/$$group.toml $$bench --corner $(CORNER) || exit 1; \
	  done; \
	done

# block benches at the crossings of the specification's ranges, outside CI,
# each run in its own folder with its exit status and CPU time beside it
CROSSINGS := benches/blocks/crossings.toml
CROSSING_CORNERS := sf_cold sf_hot fs_cold fs_hot ff_hot
CROSSING_BENCHES := front_coarse front_mux fine boundary idle

# benches still to come, which the table lists as not run yet
CROSSING_LATER :=
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).status))

# each signoff sim holds a single ngspice run, so two make jobs give two runs at once
crossings: layout
	rm -rf build/crossings
	$(MAKE) -j $(PAGE_JOBS) crossing-runs
	$(PYTHON) -m anchron.crossings build/crossings --config $(CROSSINGS) \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) \
	  --later $(CROSSING_LATER) --output doc/crossings.rst

crossing-runs: $(CROSSING_RUNS)

# a failed run is recorded, not fatal: the table shows it
build/crossings/%.status:
	@mkdir -p build/crossings
	/usr/bin/time -f '%U %S %e' -o build/crossings/$*.time \
	  signoff sim $(CROSSINGS) $(basename $*) --corner $(subst .,,$(suffix $*)) --samples 0 -j 2 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@

# the datasheet's plots in doc/ from a run folder of $(CONFIG), with every bench:
# make datasheet-plots RUN=build/signoff/anchron [LABEL="..."]
datasheet-plots:
	@test -n "$(RUN)" || { echo "datasheet-plots: give RUN, a run folder of $(CONFIG)"; exit 1; }
	$(PYTHON) doc/datasheet_plots.py $(RUN) doc $(if $(LABEL),--label "$(LABEL)")

lock:
	signoff lock

clean:
	rm -rf build
