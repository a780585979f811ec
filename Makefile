# skoldo: nanopower 1.2 V LDO hard macro for IHP SG13G2
#
#   make sim    the function bench at tt with its 30 mismatch samples (about a minute on 8 cores)
#   make test   the project's tests, the whole sign-off of every configuration in signoff/,
#               and the list of what is not met yet (signoff/pending)
#   make bench BENCH=psrr CORNER=ss_cold   one bench at one corner, while designing
#   make layout   the core's GDS from layout/ldo_core.py (build/gds/ldo_core.gds) and its latch-up reach (seconds)
#   make extract  the extracted core as the benches simulate it (build/sim/ldo_core.spice)
#   make picture  doc/ldo_core_layout.png from that GDS
#   make records  the model at 1 to 60 uA and every corner: PSRR, loop gain and noise (build/records, 10 minutes)
#   make curves   load step, start-up and restart waveforms of the extracted core, tt, 1.8 V (build/curves, a minute)
#   make plots    the datasheet's curves, doc/*.png, from build/curves and the model's records in build/records
#   make sweep    the supply dips at every corner and input end, outside CI (build/sweep, about 15 minutes)

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: sim bench layout extract picture records curves plots sweep test pytest signoff pending clean

sim: extract
	$(SIGNOFF) sim signoff/skoldo.toml function --corner tt

bench: extract
	$(SIGNOFF) sim signoff/skoldo.toml $(BENCH) --corner $(CORNER)

# always redrawn: it takes seconds, and a planted fault patches the script under an older GDS.
# layout/tie_reach.py then measures every part of each active against the latch-up rules' 20 um to a
# tie (LU.a, LU.b), which signoff's drc judges only for an active as a whole; it fails the make.
layout:
	$(KLAYOUT) -zz -r layout/ldo_core.py
	$(PYTHON) layout/tie_reach.py build/gds/ldo_core.gds

# signoff's extraction less its shorted dummies and with its parallel fingers merged, without which
# ngspice's operating point failed, and with the blocks' nets named as on the schematic (layout/sim_netlist.py)
# (core_netlist empty: signoff's own extraction, not the netlist that this writes)
extract: layout
	$(SIGNOFF) extract signoff/ldo_core.toml ldo_core -D core_netlist= --to build/magic
	$(PYTHON) layout/sim_netlist.py build/magic/ldo_core.spice build/sim/ldo_core.spice circuits/ldo_core.spice

picture: layout
	$(KLAYOUT) -zz -r layout/plot.py

# the model's sweeps, one corner after another, each in its own run folder
RECORD_CORNERS ?= tt ss_cold ff_hot
records: extract
	@set -e; for c in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim signoff/extra/records.toml model_records --corner $$c --out build/records/$$c; done

# the droop, start-up and supply-event benches write their waveforms into their run folders
curves: extract
	$(SIGNOFF) sim signoff/skoldo.toml droop --corner tt --at vdd=1.8 --out build/curves/droop
	$(SIGNOFF) sim signoff/skoldo.toml startup --corner tt --at vdd=1.8 --out build/curves/startup
	$(SIGNOFF) sim signoff/skoldo.toml event --corner tt --at vdd=1.8 --at case=2 --out build/curves/event

plots:
	$(PYTHON) doc/plots.py

# VIN from each corner's input end to every level for every hold, 5 us edges, 10 uA load; the table
# marks each run that misses 1.32 V or 5 % (doc/design_notes.rst records it)
SWEEP_LEVELS ?= 1.3,1.2,1.1,1.0,0.5,0
SWEEP_HOLDS ?= 2u,5u,30u,100u
# signoff sim exits non-zero where a dip misses its rows; the table records those, and fails itself
# on any run that gave no value
sweep: extract
	-$(SIGNOFF) sim signoff/skoldo.toml event --corner tt,ss_cold,ff_hot --at vdd=1.5,2.2 --at case=0 \
	  --at level=$(SWEEP_LEVELS) --at hold=$(SWEEP_HOLDS) --samples 0 --out build/sweep/events
	$(PYTHON) benches/sweep_table.py build/sweep/events/spec/event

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
