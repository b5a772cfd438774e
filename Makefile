CELLS := yl_bias yl_core yl_pass yl_divider yl_sink yl_level_shifter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: levels all netlists layout flow test signoff crossings sink-mc100 merge-check clean

all: netlists

netlists: $(NETLISTS) build/netlists/schematic_blocks.spice build/netlists/yl_trim_gates.spice

# xschem needs a ~/.xschem folder, and undo in memory when runs share a second
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists $<
	@test -s $@

# the blocks around the drawn core, as plain subcircuits for signoff/yanlin_core.toml to include
build/netlists/schematic_blocks.spice: $(filter-out build/netlists/yl_core.spice,$(NETLISTS))
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# the trim register in the kit's standard cells, and as a subcircuit over their SPICE
build/netlists/yl_trim_gates.v: rtl/yl_trim.sv synth/yl_trim.tcl
	@mkdir -p build/netlists
	yosys -q -l build/netlists/yl_trim_synth.log -c synth/yl_trim.tcl
	@test -s $@

build/netlists/yl_trim_gates.spice: build/netlists/yl_trim_gates.v yanlin/gates.py
	python3 -m yanlin.gates $< $@

# magic writes the top cell and its generated device cells into the folder it runs in
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := yl_core

layout: $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/layout/%.merged.spice)

build/layout/yl_core.mag: layout/yl_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/yl_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@

# each drawn block's flat extraction with its parallel fingers merged, which every bench simulates
build/layout/%.merged.spice: build/layout/%.mag build/netlists/%.spice layout/extract.tcl yanlin/merge.py
	@mkdir -p build/layout/extract
	cd build/layout/extract && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl < /dev/null > $*.log 2>&1
	@test -s build/layout/extract/$*_flat.spice
	python3 -m yanlin.merge $* build/layout/extract/$*_flat.spice build/netlists/$*.spice $@

# yl_trim through OpenROAD-flow-scripts into build/flow, with its slack at the slow and fast corners
flow:
	flow/run.sh

test:
	python3 -m pip install --quiet numpy pytest
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run signoff/yanlin.toml

# passives against transistors, outside CI, through a configuration that adds the corners
CROSSINGS_CONFIG := crossings/yanlin_crossings.toml
CROSSING_CORNERS := ss_low_rc_cold_3v0 ss_low_rc_cold_3v6 ss_low_rc_hot_3v0 ss_low_rc_hot_3v6 \
	ff_high_rc_cold_3v0 ff_high_rc_cold_3v6 ff_high_rc_hot_3v0 ff_high_rc_hot_3v6
CROSSING_BENCHES := sink stability loadstep modechange startup whole dropout short iq
# the model's benches without their mismatch samples, which CI runs at tt
CROSSING_NOMINAL_BENCHES := error model top
CROSSINGS_OUT ?= build/crossings
CROSSINGS_DOC ?= doc/crossings.txt
JOBS ?= 2

# signoff sim exits 1 when a row is missed, so the verdicts are kept and the status is
# returned after the last corner
crossings: netlists layout
	signoff validate $(CROSSINGS_CONFIG)
	@mkdir -p $(CROSSINGS_OUT)
	@echo "# written by make crossings at the corners of $(CROSSINGS_CONFIG): benches $(CROSSING_BENCHES) with their mismatch samples, and $(CROSSING_NOMINAL_BENCHES) without them" > $(CROSSINGS_DOC)
	@echo "# rows with a temperature list of their own sweep it at each corner, and rows held to named corners are judged here too" >> $(CROSSINGS_DOC)
	@echo "# yl_core is simulated from its extracted layout and the other blocks from their schematics; signoff words each row 'on the schematic' in this kind of configuration" >> $(CROSSINGS_DOC)
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES) $(CROSSING_NOMINAL_BENCHES); do \
	    log=$(CROSSINGS_OUT)/$$corner.$$bench.log; \
	    samples=; case " $(CROSSING_NOMINAL_BENCHES) " in *" $$bench "*) samples="--samples 0";; esac; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $$samples -j $(JOBS) \
	      --out $(CROSSINGS_OUT)/$$corner.$$bench > $$log 2>&1 || status=1; \
	    grep '^row' $$log >> $(CROSSINGS_DOC) \
	      || { echo "row $$bench: no verdict at $$corner, see $$log" >> $(CROSSINGS_DOC); status=1; }; \
	  done; \
	done; \
	exit $$status

# operating points of the sink bench over 100 mismatch samples at tt, with a seed that CI does
# not use; counts how each operating point was found, from ngspice's notes in every run log
MC100_SEED ?= 4242
MC100_OUT ?= build/sink_mc100

sink-mc100: netlists layout
	@rm -rf $(MC100_OUT)
	@echo "# written by make sink-mc100: signoff sim signoff/yanlin.toml sink --corner tt --samples 100 --seed $(MC100_SEED)" > doc/sink_mc100.txt
	@status=0; \
	signoff sim signoff/yanlin.toml sink --corner tt --samples 100 --seed $(MC100_SEED) -j $(JOBS) \
	  --out $(MC100_OUT) > $(MC100_OUT).log 2>&1 || status=1; \
	grep '^row\|^Not a sign-off' $(MC100_OUT).log >> doc/sink_mc100.txt || status=1; \
	logs=$$(find $(MC100_OUT) -name run.log); \
	count() { cat $$logs | grep -c "$$1"; }; \
	echo "run folders: $$(echo $$logs | wc -w) (100 samples, three temperatures and the 1.8 V point)" >> doc/sink_mc100.txt; \
	echo "operating points solved: $$(count 'Doing analysis')" >> doc/sink_mc100.txt; \
	echo "  by Newton from the start point: $$(( $$(count 'Doing analysis') - $$(count 'Starting dynamic gmin stepping') ))" >> doc/sink_mc100.txt; \
	echo "  by dynamic gmin stepping: $$(( $$(count 'Starting dynamic gmin stepping') - $$(count 'Dynamic gmin stepping failed') ))" >> doc/sink_mc100.txt; \
	echo "  by true gmin stepping: $$(count 'True gmin stepping completed')" >> doc/sink_mc100.txt; \
	echo "  by source stepping: $$(count 'Source stepping completed')" >> doc/sink_mc100.txt; \
	echo "  by the transient fallback: $$(count 'Transient op finished successfully')" >> doc/sink_mc100.txt; \
	echo "  not found (transient fallback failed): $$(count 'Transient op failed')" >> doc/sink_mc100.txt; \
	test $$(count 'Transient op failed') -eq 0 || status=1; \
	cat doc/sink_mc100.txt; exit $$status

# the merged extraction against one device a finger from the same Magic extraction, outside CI:
# a nominal bench at tt and the sink's mismatch rows at ff_hot, with the CPU time of each
MERGE_OUT ?= build/merge_check
MERGE_DOC ?= doc/merge_check.txt

merge-check: netlists layout
	@mkdir -p $(MERGE_OUT)
	python3 -m yanlin.merge --fingers yl_core build/layout/extract/yl_core_flat.spice build/netlists/yl_core.spice build/layout/yl_core.fingers.spice
	sed 's|build/layout/yl_core.merged.spice|build/layout/yl_core.fingers.spice|' signoff/yanlin.toml > $(MERGE_OUT)/yanlin_fingers.toml
	@grep -q yl_core.fingers.spice $(MERGE_OUT)/yanlin_fingers.toml
	@echo "# written by make merge-check: signoff sim of loadstep at tt and sink at ff_hot, yl_core extracted with parallel fingers merged and with one device a finger" > $(MERGE_DOC)
	@status=0; \
	for netlist in merged fingers; do \
	  config=signoff/yanlin.toml; [ $$netlist = fingers ] && config=$(MERGE_OUT)/yanlin_fingers.toml; \
	  echo "netlist: $$(grep -c '^X' build/layout/yl_core.$$netlist.spice) devices in build/layout/yl_core.$$netlist.spice" >> $(MERGE_DOC); \
	  for run in "loadstep --corner tt --samples 0" "sink --corner ff_hot"; do \
	    log=$(MERGE_OUT)/$$netlist.$${run%% *}.log; \
	    /usr/bin/time -f "cpu_s %U" -o $$log.time signoff sim $$config $$run -j $(JOBS) \
	      --out $(MERGE_OUT)/$$netlist.$${run%% *} > $$log 2>&1 || status=1; \
	    grep '^row' $$log | sed "s/^/$$netlist: /" >> $(MERGE_DOC) || status=1; \
	    echo "$$netlist: $${run%% *} $$(cat $$log.time)" >> $(MERGE_DOC); \
	  done; \
	done; \
	cat $(MERGE_DOC); exit $$status

# rows of the 1.8 V level outside CI, at the corners of their rows; signoff
# sim exits 1 when a row is missed, so the verdicts are kept and the status is returned after
# the last bench
LEVELS_CONFIG := levels/yanlin_levels.toml
LEVELS_RUNS := modemid agreement error_middle "stability --at mid=1 --at sel=0" \
	"loadstep --at mid=1 --at sel=0" "sink --at mid=1 --samples 0"
LEVELS_OUT ?= build/levels
LEVELS_DOC ?= doc/levels.txt

levels: netlists layout
	signoff validate $(LEVELS_CONFIG)
	@rm -rf $(LEVELS_OUT) && mkdir -p $(LEVELS_OUT)
	@echo "# written by make levels: the rows of $(LEVELS_CONFIG), yl_core extracted and the other blocks from their schematics" > $(LEVELS_DOC)
	@status=0; \
	for run in $(LEVELS_RUNS); do \
	  bench=$${run%% *}; log=$(LEVELS_OUT)/$$bench.log; \
	  signoff sim $(LEVELS_CONFIG) $$run -j $(JOBS) --out $(LEVELS_OUT)/$$bench > $$log 2>&1 || status=1; \
	  grep '^row [a-z_0-9]*\(1v8\|mid\|temps\)' $$log >> $(LEVELS_DOC) \
	    || { echo "row $$bench: no verdict, see $$log" >> $(LEVELS_DOC); status=1; }; \
	done; \
	cat $(LEVELS_DOC); exit $$status

clean:
	rm -rf build
