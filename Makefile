# skoldo: nanopower 1.2 V LDO hard macro for IHP SG13G2
#
#   make sim    the function bench at tt, with its figures (about 10 s)
#   make test   the project's tests, the whole sign-off of every configuration in signoff/,
#               and the list of what is not met yet (signoff/pending)
#   make bench BENCH=psrr CORNER=ss_cold   one bench at one corner, while designing
#   make layout   the core's GDS from layout/ldo_core.py (build/gds/ldo_core.gds, a few seconds)
#   make extract  the extracted core as the benches simulate it (build/sim/ldo_core.spice)
#   make picture  doc/ldo_core_layout.png from that GDS

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: sim bench layout extract picture test pytest signoff pending clean

sim: extract
	$(SIGNOFF) sim signoff/skoldo.toml function --corner tt

bench: extract
	$(SIGNOFF) sim signoff/skoldo.toml $(BENCH) --corner $(CORNER)

# always redrawn: it takes seconds, and a planted fault patches the script under an older GDS
layout:
	$(KLAYOUT) -zz -r layout/ldo_core.py

# signoff's extraction less its shorted dummies and with its parallel fingers merged, without which
# ngspice's operating point failed (layout/sim_netlist.py)
# (core_netlist empty: signoff's own extraction, not the netlist that this writes)
extract: layout
	$(SIGNOFF) extract signoff/ldo_core.toml ldo_core -D core_netlist= --to build/magic
	$(PYTHON) layout/sim_netlist.py build/magic/ldo_core.spice build/sim/ldo_core.spice

picture: layout
	$(KLAYOUT) -zz -r layout/plot.py

test: extract pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole; SIGNOFF OPEN (exit 0) is the expected verdict while rows stand in signoff/pending
signoff: extract
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending: not met yet, or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
