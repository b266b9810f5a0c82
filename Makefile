export PDK ?= ihp-sg13g2
HOME := $(or $(HOME),/tmp)
CELLS := aruwa_stage aruwa_buffer aruwa_dac aruwa_bias
LAYOUT_CELLS := aruwa_stage aruwa_buffer aruwa_dac
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
SIM := signoff sim signoff/aruwa.toml
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all netlists test check pending crossings s11-single-wire technique rules layout-png clean

all: netlists
	$(SIM) function --corner tt
	$(SIM) sparam --corner tt

netlists: $(NETLISTS)

xschem/aruwa_dac.sch xschem/aruwa_dac.sym &: tools/gen_dac.tcl tools/dac_sizes.tcl
	tclsh tools/gen_dac.tcl

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	tclsh tests/run_trim_tests.tcl
	tclsh tests/run_bench_tests.tcl
	$(PYTHON) tests/run_rule_tests.py

check: netlists test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@sed -e '/^[[:space:]]*$$/d' -e 's/^/  /' signoff/pending

CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs

crossings: netlists
	@for corner in $(CROSSINGS); do \
	    for bench in function startup; do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	done

s11-single-wire: netlists
	$(SIM) sparam_single_wire --corner tt

technique: netlists
	$(SIM) sparam --corner tt
	$(SIM) sparam_without_le --corner tt

rules: $(LAYOUT_CELLS:%=build/gds/%.gds)
	$(PYTHON) tools/rule_check.py $^

layout-png: $(LAYOUT_CELLS:%=doc/layout/%.png)

doc/layout/%.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

clean:
	rm -rf build
