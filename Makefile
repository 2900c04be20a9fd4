# coqpip build and verification targets

PYTHON ?= python3
JOBS ?= 8
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/coqpip.toml

.PHONY: all netlists check test logic signoff typ corners crossings mc pex model testmode datasheet clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and parallel runs keep their undo in memory.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd build/cells && xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -n -s -q -x -o $(CURDIR)/build/cells $(CURDIR)/$< >$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; exit 1; }
	@! grep -E '^\S+ .*\bnet[0-9]+\b' $@ || { echo "$*: unconnected pin in the schematic"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

tests/cases/prbs7_8g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --output $@

logic:
	bash tb/run_logic.sh

signoff: netlists
	signoff run $(CONFIG)

check: netlists test logic signoff

# Figures at the four corners and under mismatch, each written to doc/ and README's table even
# when a row is missed; the target then fails with the simulator's status.
corners: netlists
	rm -rf build/corners
	signoff sim $(CONFIG) ac noise eye servo replica startup testmode --samples 0 -j $(JOBS) --out build/corners; \
	status=$$?; $(PYTHON) scripts/results_table.py corners --sim build/corners --output doc/corners.md && exit $$status

mc: netlists
	rm -rf build/mc
	signoff sim $(CONFIG) ac testmode --corner ss_cold --samples 40 -j $(JOBS) --out build/mc; \
	status=$$?; $(PYTHON) scripts/results_table.py mc --sim build/mc --output doc/mismatch.md && exit $$status

# whole front end at typical on the schematic
typ: netlists
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) eye --corner tt

# each block's shortest bench at the crossings of the corners, outside CI
crossings: netlists
	$(PYTHON) scripts/crossings.py

# the sequencer on Icarus, then its stock flow
testmode: logic
	@echo "make testmode: the stock OpenROAD flow of the sequencer is not built yet, see signoff/pending"; exit 1

# Front-end benches; each stays a failing target until its blocks and bench exist.
pex model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
