PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := ladder ldo bias clkgen pump lsdiv comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and undo in memory for parallel runs
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem; rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

clean:
	rm -rf build
