export PDK ?= ihp-sg13g2
HOME := $(or $(HOME),/tmp)
CELLS := aruwa_stage aruwa_buffer aruwa_dac aruwa_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
SIM := signoff sim signoff/aruwa.toml
LAYOUT_CELLS := aruwa_stage aruwa_buffer aruwa_dac
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON := $(or $(PYTHON_EXE),python3)
MODEL := build/model/aruwa_lna.osdi

.PHONY: all model netlists layout layout-drc rules layout-png test check pending crossings s11-single-wire technique two-tone datasheet clean

all: netlists model layout
	$(SIM) function --corner tt
	$(SIM) sparam --corner tt

netlists: $(NETLISTS)

model: $(MODEL)

$(MODEL): model/aruwa_lna.va
	@mkdir -p build/model
	openvaf $< -o $@

xschem/aruwa_dac.sch xschem/aruwa_dac.sym &: tools/gen_dac.tcl tools/dac_sizes.tcl tools/xschem_writer.tcl
	tclsh tools/gen_dac.tcl

xschem/aruwa_bias.sch xschem/aruwa_bias.sym &: tools/gen_bias.tcl tools/xschem_writer.tcl
	tclsh tools/gen_bias.tcl

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# magic stops a failed script at its prompt, so a missing GDS is the failure
build/gds/%.gds: layout/%.tcl tools/add_extblock.py
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON) tools/add_extblock.py $@

build/gds/aruwa_dac.gds: tools/dac_sizes.tcl

layout-drc: layout
	@for cell in $(LAYOUT_CELLS); do \
	    CELL=$$cell $(MAGIC) tools/magic_drc.tcl </dev/null >build/gds/$$cell.drc.log 2>&1; status=$$?; \
	    grep "^$$cell:" build/gds/$$cell.drc.log; \
	    test $$status -eq 0 && grep -q "^$$cell: 0 Magic DRC errors" build/gds/$$cell.drc.log || exit 1; \
	done

test:
	tclsh tests/run_trim_tests.tcl
	tclsh tests/run_bench_tests.tcl
	tclsh tests/run_model_tests.tcl
	$(PYTHON) tests/run_rule_tests.py
	$(PYTHON) tests/run_well_tests.py
	$(PYTHON) tests/run_datasheet_tests.py

check: netlists model test layout-drc rules
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@sed -e '/^[[:space:]]*$$/d' -e 's/^/  /' signoff/pending

CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs ss_hot_bcs
COLD_CROSSINGS := ss_cold_high ff_cold_low tt_cold_low tt_cold_high sf_cold fs_cold

# shortest benches at the crossings of the ranges, outside CI; every case
# runs, and the target fails at the end if any row missed
crossings: netlists model layout
	@status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in function startup headroom; do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	done; \
	for corner in sf fs; do signoff sim tools/crossings.toml trim --corner $$corner || status=1; done; \
	for corner in sf_cold fs_cold; do signoff sim tools/crossings.toml headroom --corner $$corner || status=1; done; \
	for corner in $(COLD_CROSSINGS); do \
	    for bench in startup sparam; do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || status=1; \
	    done; \
	done; \
	for corner in $(CROSSINGS) sf fs; do \
	    signoff sim tools/crossings_stage.toml stage --corner $$corner || status=1; \
	    signoff sim tools/crossings_buffer.toml follower --corner $$corner || status=1; \
	    signoff sim tools/crossings_dac.toml dac --corner $$corner || status=1; \
	done; \
	exit $$status

s11-single-wire: netlists
	$(SIM) sparam_single_wire --corner tt

# two tones into the extracted transistors at tt, beside the model's iip3
two-tone: netlists model layout
	signoff sim tools/linearity.toml two_tone --corner tt

technique: netlists
	$(SIM) sparam --corner tt --schematic
	$(SIM) sparam_without_le --corner tt --schematic

VENV := build/venv
MATPLOTLIB := matplotlib==3.10.9
DATASHEET := $(VENV)/bin/python tools/datasheet.py
SHEET_RUNS := build/datasheet
SHEET_CORNERS := tt ss_hot ss_cold ff_cold

$(VENV)/installed:
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(MATPLOTLIB)
	touch $@

# one named run of CONFIG BENCH CORNER, whose curve FILE is copied out at
# once, because the bench's next corner empties its run folder; signoff sim
# exits with 1 on a missed row too, so a run counts if its bench printed figures
sheet_run = { command="signoff sim $(1) $(2) --corner $(3) --samples 0"; echo "$$command"; \
	echo "$$command" >$(SHEET_RUNS)/$(2).$(3).command; \
	$$command >$(SHEET_RUNS)/$(2).$(3).log 2>&1; \
	test $$? -le 1 && grep -q "^$(2) $(3)[^:]*: [a-z0-9_]*=" $(SHEET_RUNS)/$(2).$(3).log \
	&& cp build/signoff/$$(basename $(1) .toml).sim.$(2)/spec/$(2)/$(3)*/$(4) $(SHEET_RUNS)/$(2).$(3).dat \
	|| { tail -3 $(SHEET_RUNS)/$(2).$(3).log; echo "no $(4) from $$command"; false; }; }

# every run and plot is tried, and the target fails at the end if one failed;
# the figure table reads the whole run that make check leaves in build/signoff/aruwa
datasheet: netlists model layout layout-png $(VENV)/installed
	@rm -rf $(SHEET_RUNS) && mkdir -p $(SHEET_RUNS)
	@status=0; \
	for bench in sparam noise; do \
	    for corner in $(SHEET_CORNERS); do $(call sheet_run,signoff/aruwa.toml,$$bench,$$corner,$${bench}_band.dat) || status=1; done; \
	done; \
	for corner in tt ss_hot ff_cold; do $(call sheet_run,signoff/aruwa.toml,trim,$$corner,trim_curve.dat) || status=1; done; \
	for corner in sf fs; do $(call sheet_run,tools/crossings.toml,trim,$$corner,trim_curve.dat) || status=1; done; \
	$(call sheet_run,signoff/aruwa.toml,model,tt,model_two_tone.dat) || status=1; \
	$(DATASHEET) sparam --runs $(SHEET_RUNS) --corners $(SHEET_CORNERS) --out doc/datasheet || status=1; \
	$(DATASHEET) noise --runs $(SHEET_RUNS) --corners $(SHEET_CORNERS) --out doc/datasheet || status=1; \
	$(DATASHEET) trim --runs $(SHEET_RUNS) --corners tt ss_hot ff_cold sf fs --out doc/datasheet || status=1; \
	$(DATASHEET) two-tone --runs $(SHEET_RUNS) --out doc/datasheet || status=1; \
	$(DATASHEET) figures --run build/signoff/aruwa --out doc/datasheet/figures.rst || status=1; \
	$(DATASHEET) model --run build/signoff/aruwa --out doc/datasheet/model.rst || status=1; \
	exit $$status

clean:
	rm -rf build

rules: $(LAYOUT_CELLS:%=build/gds/%.gds)
	$(PYTHON) tools/rule_check.py $^
	$(PYTHON) tools/well_check.py spice/aruwa_core.spice build/gds/aruwa_stage.gds build/gds/aruwa_buffer.gds

layout-png: $(LAYOUT_CELLS:%=doc/layout/%.png)

doc/layout/%.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@
