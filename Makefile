# IWADS output stage

PDK_ROOT ?= $(error PDK_ROOT must point at the folder of process kits)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/iwads.toml

# The kit's PCell library, loaded by KLayout's autorun before any script runs, writes preprocessed
# modules under fixed names into the temporary folder and deletes them, so two KLayout runs side by
# side (signoff builds planted faults that way) can lose each other's files. Every run that loads
# the kit's macros gets a fresh folder of its own.
FRESH_TMP = sh -c 'tmp=$$(mktemp -d) || exit 1; TMPDIR=$$tmp "$$@"; status=$$?; rm -rf "$$tmp"; exit $$status' fresh_tmp
KLAYOUT = $(FRESH_TMP) env KLAYOUT_PATH=$(KLAYOUT_PATH) klayout
DRAW = $(KLAYOUT) -zz -rd out=$(1) -r layout/draw_drivers.py

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

DRAWN := ls_driver hs_startup hs_driver
FIGURES := $(DRAWN:%=doc/layout_%.png)

.PHONY: all netlists gds gds-own-tmp pex figures cosim logic run test lvs-hs-driver crossings zvs enfall thresholds datasheet-plots flow flow-picture model-params clean

all: netlists gds pex cosim

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# the drawing script writes every drawn cell; it takes seconds, so it always runs
gds:
	@mkdir -p build/gds
	rm -f $(DRAWN:%=build/gds/%.gds)
	$(call DRAW,build/gds)
	@for cell in $(DRAWN); do test -s build/gds/$$cell.gds || exit 1; done

# the drawn cells' netlists for simulation (Magic's devices and wiring, fingers merged): signoff
# simulates these as the cells' extracted netlists, after matching them to the schematics
pex: gds netlists
	$(KLAYOUT_PYTHON) layout/extract.py $(DRAWN)

# pictures of the drawn cells for the design notes, committed with this target
figures: gds
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -zz -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png \
	    -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -r layout/picture.py || exit 1; \
	done

# the test logic through the kit's stock OpenROAD flow, into build/flow
FLOW_RESULTS = build/flow/results/ihp-sg13g2/test_logic/base

flow:
	flow/run_flow.sh build/flow

# picture of the routed logic for the design notes, committed with this target
flow-picture: flow
	$(KLAYOUT) -zz -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/logic_flow.png \
	  -rd lyp=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -r layout/picture.py

# the model's parameters at tt for the logic bench, committed with this target: the block decks
# of the model_short bench, through signoff at tt
model-params: all
	rm -rf build/model_params
	signoff sim $(CONFIG) model_short --corner tt --samples 0 -j 1 --out build/model_params
	{ echo "# model parameters at tt from the model_short bench (make model-params); generated, not edited"; \
	  cat build/model_params/spec/model_short/tt/params.txt; } > model/params_tt.txt

cosim: build/cosim/test_logic.vvp

build/cosim/test_logic.vvp: rtl/test_logic_cosim.sv rtl/test_logic.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s test_logic_cosim -o $@ $^

# the test logic's Icarus bench and reset test, as signoff runs them
logic:
	bash benches/logic.sh benches/logic_bench.sv failures build/logic
	bash benches/logic.sh benches/logic_reset.sv unknown_outputs build/logic

# steady switching at tt and 60 mA, with a plot of two cycles
run: all
	rm -rf build/run
	signoff sim $(CONFIG) steady --corner tt --at iload=0.06 --samples 0 --out build/run
	$(PYTHON) benches/plot_steady.py build/run/spec/steady/tt*/edges.dat build/steady_tt.png

# the logic smoke deck reads a known frame back from SDO
build/cosim/logic_cosim.log: benches/logic_cosim.sp build/cosim/test_logic.vvp
	sed 's|\$$ROOT|$(CURDIR)|' benches/logic_cosim.sp > build/cosim/logic_cosim.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cosim/
	cd build/cosim && PDK=ihp-sg13g2 ngspice -b logic_cosim.sp > logic_cosim.log 2>&1
	! grep -q "^Error" $@

# signoff's LVS refuses hs_driver's isolboxes, so the kit's KLayout LVS checks it. The deck reads
# devices as M, C and D cards, not as xschem's subcircuit calls. It joins an isolbox's buried
# n-layer to nothing, so that terminal gets a net of its own here.
LVS_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

lvs-hs-driver: gds build/xschem/hs_driver.spice
	rm -rf build/lvs/hs_driver
	@mkdir -p build/lvs/hs_driver
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^X\([MC]\)/\1/' \
	  -e 's/^XD\([0-9]*\) \([^ ]*\) [^ ]* /D\1 \2 ring\1 /' build/xschem/hs_driver.spice > build/lvs/hs_driver.cdl
	! grep -q '^X' build/lvs/hs_driver.cdl
	$(FRESH_TMP) $(KLAYOUT_PYTHON) $(LVS_DECK) --layout=build/gds/hs_driver.gds --netlist=build/lvs/hs_driver.cdl \
	  --topcell=hs_driver --run_dir=build/lvs/hs_driver > build/lvs/hs_driver.log 2>&1 || true
	@grep -q 'Congratulations! Netlists match.' build/lvs/hs_driver/hs_driver.log || \
	  { tail -20 build/lvs/hs_driver.log; echo "hs_driver: layout and schematic do not match"; exit 1; }
	@echo "hs_driver: layout and schematic match"

# the drawing with the kit's fixed file name blocked in the temporary folder it inherits: it passes
# only if KLayout writes into a folder of its own
gds-own-tmp:
	rm -rf build/blocked_tmp
	mkdir -p build/blocked_tmp/via_stack_code_pre.py build/blocked_tmp/gds
	TMPDIR=$(CURDIR)/build/blocked_tmp $(call DRAW,build/blocked_tmp/gds)
	@for cell in $(DRAWN); do test -s build/blocked_tmp/gds/$$cell.gds || exit 1; done
	@echo "drawing with a blocked temporary folder: passed"

test: all build/cosim/logic_cosim.log lvs-hs-driver gds-own-tmp
	awk '/^xc_count /{x = $$3} /^dio_count /{d = $$3} END {print "logic smoke: xc_count", x, "dio_count", d; exit !(x == 5 && d == 4)}' build/cosim/logic_cosim.log
	$(PYTHON) -m pytest -q tests

# block benches at the crossings of the ranges, outside CI (make -j4 crossings)
CROSS_CORNERS := ss_2v6_cold ff_2v2_hot ff_wcs ss_bcs
CROSS_BENCHES := ls_latch hs_latch startup_device mf_race shifters detector power_up enable
CROSS_LOGS := $(foreach bench,$(CROSS_BENCHES),$(CROSS_CORNERS:%=build/crossings/$(bench).%.log))

build/crossings/%.log: all
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) --samples 0 --out build/crossings/$* > $@ 2>&1

crossings: $(CROSS_LOGS)
	@echo "| Run | Row | Verdict |" > build/crossings/table.md
	@echo "|---|---|---|" >> build/crossings/table.md
	@awk -f benches/crossings.awk $(CROSS_LOGS) >> build/crossings/table.md; status=$$?; cat build/crossings/table.md; exit $$status

# steady runs over duty at VB = 2.2 V and 60 mA, outside CI; a run folder for each point,
# ZVS_JOBS of them at once
ZVS_CORNERS := ss_cold fs_hot tt
ZVS_DUTIES := 0.56 0.60 0.64 0.672 0.70
ZVS_JOBS ?= 3

zvs: netlists
	rm -rf build/zvs
	mkdir -p build/zvs
	for corner in $(ZVS_CORNERS); do for duty in $(ZVS_DUTIES); do echo $$corner $$duty; done; done | \
	  xargs -P $(ZVS_JOBS) -n 2 sh -c 'signoff sim $(CONFIG) steady --corner $$0 --at vdd=2.2 --at iload=0.06 \
	    --at duty_set=$$1 --samples 0 -j 1 --out build/zvs/$$0_$$1 > build/zvs/$$0_$$1.log 2>&1; true'
	$(PYTHON) benches/zvs_sweep.py build/zvs/*_*/ --png doc/zvs_duty_sweep.png

# EN falling at four points of the period at 20 and 60 mA, then EN rising again after each delay at
# every corner's worst case, outside CI; a run folder a case (CORNER-LOAD-PHASE-DELAY), ENFALL_JOBS
# at once. signoff sim exits non-zero on a missed row, so a run's status is only reported, and the
# table script fails on any run it cannot read.
ENFALL_CORNERS := tt ss_cold ff_hot sf_hot fs_hot
ENFALL_LOADS := 0.02 0.06
ENFALL_PHASES := 1 2 3 4
ENFALL_DELAYS := 20 50 100
ENFALL_JOBS ?= 3
ENFALL_RUN = signoff sim $(CONFIG) enfall --corner $$0 --at iload=$$1 --at phase=$$2 --at reenable_ns=$$3 --samples 0 -j 1 \
  --out build/enfall/$$0-$$1-$$2-$$3 > build/enfall/$$0-$$1-$$2-$$3.log 2>&1 || echo "$$0-$$1-$$2-$$3: signoff sim exited non-zero"

enfall: all
	rm -rf build/enfall
	mkdir -p build/enfall
	for corner in $(ENFALL_CORNERS); do for load in $(ENFALL_LOADS); do for phase in $(ENFALL_PHASES); do \
	  echo $$corner $$load $$phase 0; done; done; done | xargs -P $(ENFALL_JOBS) -n 4 sh -c '$(ENFALL_RUN)'
	$(PYTHON) benches/enfall_table.py build/enfall --worst > build/enfall/worst.txt
	while read corner load phase; do for delay in $(ENFALL_DELAYS); do echo $$corner $$load $$phase $$delay; done; done \
	  < build/enfall/worst.txt | xargs -P $(ENFALL_JOBS) -n 4 sh -c '$(ENFALL_RUN)'
	$(PYTHON) benches/enfall_table.py build/enfall > build/enfall/table.md
	cat build/enfall/table.md

# the shortest event that each detector flags, for each way of forming it, at every corner and
# crossing, outside CI; a run folder a case (CORNER-WAY), THRESHOLD_JOBS at once. A run whose train
# gives no clean threshold prints an Error line and signoff sim exits non-zero, so a run's status is
# only reported, and the table script fails on any run it cannot read.
THRESHOLD_CORNERS := tt ss_cold ff_hot sf_hot fs_hot $(CROSS_CORNERS)
THRESHOLD_WAYS := 1 2 3
THRESHOLD_JOBS ?= 3
THRESHOLD_RUN = signoff sim benches/thresholds.toml thresholds --corner $$0 --at way=$$1 --samples 0 -j 1 \
  --out build/thresholds/$$0-$$1 > build/thresholds/$$0-$$1.log 2>&1 || echo "$$0-$$1: signoff sim exited non-zero"

thresholds: all
	rm -rf build/thresholds
	mkdir -p build/thresholds
	for corner in $(THRESHOLD_CORNERS); do for way in $(THRESHOLD_WAYS); do echo $$corner $$way; done; done | \
	  xargs -P $(THRESHOLD_JOBS) -n 2 sh -c '$(THRESHOLD_RUN)'
	$(PYTHON) benches/thresholds_table.py build/thresholds > build/thresholds/table.md
	cat build/thresholds/table.md

# datasheet curves at tt: the model bench, start-up and steady runs over load, each in its own
# folder of build/datasheet, DATASHEET_JOBS at once; the PNGs in doc/ are committed with this target.
# signoff sim also exits non-zero on a missed row, which the light loads are expected to give, so a
# run's status is only reported and the plot script fails on any figure or record it cannot find.
DATASHEET_LOADS_MA := 10 20 30 40 50 60
DATASHEET_JOBS ?= 4

datasheet-plots: all
	rm -rf build/datasheet
	mkdir -p build/datasheet
	{ echo model model; echo startup startup; \
	  for load in $(DATASHEET_LOADS_MA); do echo steady_$$load steady --at iload=$$(awk "BEGIN {print $$load / 1000}"); done; } | \
	  xargs -P $(DATASHEET_JOBS) -L 1 sh -c 'signoff sim $(CONFIG) "$$@" --corner tt --samples 0 -j 1 --out build/datasheet/$$0 \
	    > build/datasheet/$$0.log 2>&1 || echo "$$0: signoff sim exited non-zero, see build/datasheet/$$0.log"'
	$(PYTHON) benches/plot_datasheet.py build/datasheet doc

clean:
	rm -rf build
