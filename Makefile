CELLS := yl_bias yl_core yl_pass yl_divider yl_sink yl_level_shifter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlists layout test signoff crossings clean

all: netlists

netlists: $(NETLISTS) build/netlists/schematic_blocks.spice

# xschem needs a ~/.xschem folder, and undo in memory when runs share a second
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists $<
	@test -s $@

# the blocks around the drawn core, as plain subcircuits for signoff/yanlin_core.toml to include
build/netlists/schematic_blocks.spice: $(filter-out build/netlists/yl_core.spice,$(NETLISTS))
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@

# magic writes the top cell and its generated device cells into the folder it runs in
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/yl_core.mag

build/layout/yl_core.mag: layout/yl_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/yl_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@

test:
	python3 -m pip install --quiet numpy pytest
	python3 -m pytest -q tests

signoff: netlists layout
	signoff run signoff/yanlin.toml

# corners against the other supply end, outside CI; the rows' verdicts go to doc/crossings.txt
CROSSINGS := ff_hot:3.0 ss_cold:3.6
CROSSING_BENCHES := sink stability loadstep modechange startup whole error

crossings: netlists
	@echo "# written by make crossings: signoff sim rows at each corner with the other supply end" > doc/crossings.txt
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; supply=$${crossing##*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/yanlin.toml $$bench --corner $$corner --at vdd=$$supply \
	      | grep '^row' >> doc/crossings.txt || echo "row $$bench: no verdict at $$corner vdd=$$supply" >> doc/crossings.txt; \
	  done; \
	done

clean:
	rm -rf build
