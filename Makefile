# Anchron: benches, measurements and sign-off

CONFIG := signoff/anchron.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check setup test signoff sweep sim idle-long blocks lock clean

all: check

# the test command: measurement tests, then every sign-off configuration whole
check: test signoff

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

test:
	$(PYTHON) -m pytest -q

signoff:
	for config in $$(ls signoff/*.toml | grep -v limits.toml); do signoff run $$config || exit 1; done

# the whole circuit at one corner, delay against code
sweep:
	signoff sim $(CONFIG) sweep --corner $(CORNER)
	@cat build/signoff/anchron.sim.sweep/spec/sweep/$(CORNER)/sweep.csv

# one bench at one corner while designing: make sim BENCH=pin CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the idle bench with a 5 us idle at tt, outside CI
idle-long:
	signoff sim $(CONFIG) idle --corner tt --at idle=5u --out build/signoff/idle-long

# block benches of each group at one corner
blocks:
	for group in front fine output; do \
	  for bench in $$($(PYTHON) -c 'import sys, tomllib; print(*(b["name"] for b in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' benches/blocks/$$group.toml); do \
	    signoff sim benches/blocks/$$group.toml $$bench --corner $(CORNER) || exit 1; \
	  done; \
	done

lock:
	signoff lock

clean:
	rm -rf build
