export PDK ?= ihp-sg13g2
CELLS := aruwa_stage aruwa_buffer aruwa_dac aruwa_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@ && grep -q '^\.subckt $*' $@
