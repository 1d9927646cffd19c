PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := ladder ldo bias clkgen pump lsdiv comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all netlists rtl clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and undo in memory for parallel runs
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem; rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

rtl: build/rtl/sar_ctrl.spice

# yosys's abc hangs with a long TMPDIR
build/rtl/sar_ctrl.json: rtl/sar_ctrl.sv rtl/synth.ys
	@mkdir -p $(@D)
	sed 's|{LIB}|$(HD_LIB)|g' rtl/synth.ys > build/rtl/synth.ys
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s build/rtl/synth.ys >/dev/null

build/rtl/sar_ctrl.spice: build/rtl/sar_ctrl.json tools/cells_to_spice.py
	$(PYTHON) tools/cells_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice --top sar_ctrl -o $@

clean:
	rm -rf build
