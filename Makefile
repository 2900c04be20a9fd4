# coqpip build and verification targets

PYTHON ?= python3
JOBS ?= 8
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/coqpip.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := first_stage gain_stage stage2 stage3 stage4 driver input_term test_dac comparator bias servo
GDS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists layout check test logic signoff typ corners crossings mc pex model testmode eye10g datasheet clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and parallel runs keep their undo in memory. The stage
# cells place the slice through cells/gain_stage.sym, so cells/ joins the symbol path.
build/cells/%.spice: cells/%.sch cells/gain_stage.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd build/cells && xschem --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -n -s -q -x -o $(CURDIR)/build/cells $(CURDIR)/$< >$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt for $*"; exit 1; }
	@! grep -E '^\S+ .*\bnet[0-9]+\b' $@ || { echo "$*: unconnected pin in the schematic"; exit 1; }

# One Magic run draws every cell of the core. Magic writes rppd and rhigh without EXTBlock, which
# the kit's LVS deck needs to see the resistor, and rhigh without nSD, so both are added to the GDS
# afterwards.
layout: $(GDS)

$(GDS) &: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl >build/layout/magic.log 2>&1
	klayout -b -r layout/extblock.py -rd files="$(GDS)"

test:
	$(PYTHON) -m pytest -q tests

tests/cases/prbs7_8g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --output $@

tests/cases/prbs7_10g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --bit-ps 100 --edge-ps 20 --output $@

logic:
	bash tb/run_logic.sh

# every configuration in signoff/, each run whole
signoff: netlists layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

check: netlists layout test logic signoff

# drawn core: DRC, LVS, extraction and its own rows, then the front end on the extracted cells
pex: netlists layout
	signoff extract signoff/core.toml $(DRAWN)
	signoff run signoff/core.toml -j 2
	signoff sim $(CONFIG) ac --corner ss_hot --samples 0; ac=$$?; \
	signoff sim $(CONFIG) noise --corner ss_hot --samples 0 && exit $$ac

# Figures at the corners and under mismatch, each written to doc/ and README's table even
# when a row is missed; the target then fails with the simulator's status.
corners: netlists layout
	rm -rf build/corners
	signoff sim $(CONFIG) ac noise eye servo replica startup testmode --samples 0 -j $(JOBS) --out build/corners; \
	status=$$?; $(PYTHON) scripts/results_table.py corners --sim build/corners --output doc/corners.md && exit $$status

mc: netlists layout
	rm -rf build/mc
	signoff sim $(CONFIG) ac testmode --corner ss_cold --samples 40 -j $(JOBS) --out build/mc; \
	status=$$?; $(PYTHON) scripts/results_table.py mc --sim build/mc --output doc/mismatch.md && exit $$status

# whole front end at typical, the drawn cells extracted, with no mismatch samples
typ: netlists layout
	rm -rf build/typ
	signoff sim $(CONFIG) ac noise eye --corner tt --samples 0 -j 3 --out build/typ; \
	status=$$?; $(PYTHON) scripts/typical.py --sim build/typ && exit $$status

# the eye at 10 Gb/s at the corners, a record outside CI
eye10g: netlists layout
	rm -rf build/eye10g
	signoff sim benches/records.toml eye10g --samples 0 -j $(JOBS) --out build/eye10g

# each block's shortest bench, noise, the eye at 8 and 10 Gb/s and the model at the crossings of
# the corners, outside CI
crossings: netlists layout tests/cases/prbs7_8g.inc tests/cases/prbs7_10g.inc
	$(PYTHON) scripts/crossings.py

# the sequencer on Icarus, then its stock flow
testmode: logic
	bash flow/run.sh

# the model fitted to each corner's block runs, against the front end on transistors, at every
# corner of the configuration; the table is written even when a row is missed, and the target then
# fails with the simulator's status
model: netlists layout
	rm -rf build/model
	signoff sim $(CONFIG) model --samples 0 -j 4 --out build/model; \
	status=$$?; $(PYTHON) scripts/model_table.py --sim build/model --corners build/corners \
	    --output doc/model.md && exit $$status

# The datasheet reads the runs of make corners, mc, model and eye10g, and makes each one that is
# missing. A target that misses a row still leaves its run, which the datasheet then shows as missed.
DATASHEET_RUNS := build/corners/spec/values.csv build/mc/spec/values.csv build/model/spec/values.csv \
    build/eye10g/spec/eye10g build/logic_flow/spec/values.csv
EYE_DELAY = $(shell sed -n 's/^eye_delay_ps = //p' build/corners/spec/eye/ss_hot/post.log)

build/corners/spec/values.csv:
	-$(MAKE) corners
build/mc/spec/values.csv:
	-$(MAKE) mc
build/model/spec/values.csv:
	-$(MAKE) model
build/eye10g/spec/eye10g:
	$(MAKE) eye10g
build/logic_flow/spec/values.csv: netlists
	-signoff sim $(CONFIG) logic flow --corner tt --samples 0 --out build/logic_flow

datasheet: $(DATASHEET_RUNS) layout
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_ac.py --sim build/corners --output doc/ac_corners.png
	$(PYTHON) scripts/plot_eye.py build/corners/spec/eye/ss_hot/eye.txt --delay-ps "$(EYE_DELAY)" \
	    --output doc/eye_ss_hot.png
	$(PYTHON) scripts/plot_noise.py build/corners/spec/noise/ss_hot/noise_density.txt --output doc/noise_ss_hot.png
	$${PYTHON_EXE:-python3} scripts/plot_layout.py --gds-dir build/layout --output doc/core_layout.png --table doc/layout.md
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
