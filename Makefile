PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := ladder ldo bias clkgen pump lsdiv comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists rtl venv test layout extracted rail-tt signoff crossings accuracy clean

all: netlists rtl venv layout extracted

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# the rail bench at typical, both loads, with its figures and a plot of VOUT and READY
rail-tt: all
	signoff sim signoff/rail.toml rail --corner tt
	$(VENV)/bin/python -m titrate.plot_rail build/signoff/rail.sim.rail/spec/rail doc/rail_tt.png

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# each block's shortest bench at the corners beyond the sign-off's, once, outside CI
CROSSING_BENCHES := bias_start ldo_loop loop_step clkgen pump_char comp_offset core off_state
crossings: all
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner ff_hot_low,ss_lowrc,ff_highrc \
	  --samples 0 --out build/crossings

# the loose solver tolerances of the rail and core decks against reltol 1e-4 with the other
# tolerances at their defaults, at typical and ff_hot, with the time points of each run
accuracy: all
	@mkdir -p build/sweeps
	sed 's/^\.option .*/.option klu reltol=1e-4/' benches/rail.sp > build/sweeps/rail_ref.sp
	sed 's/^\.option .*/.option klu reltol=1e-4/' benches/core.sp > build/sweeps/core_ref.sp
	signoff sim sweeps/accuracy.toml rail rail_ref --corner tt,ff_hot --at iload=20e-6 -j 4 --out build/accuracy/rail
	signoff sim sweeps/accuracy.toml core core_ref --corner tt,ff_hot -j 2 --out build/accuracy/core
	$(VENV)/bin/python -m titrate.time_table build/accuracy/rail sweeps/accuracy.toml --sim
	$(VENV)/bin/python -m titrate.time_table build/accuracy/core sweeps/accuracy.toml --sim

netlists: $(NETLISTS)

# pump and clkgen, drawn by one script with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := pump clkgen

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/cells.tcl
	@mkdir -p $(@D)
	CELLS=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/cells.tcl > $(@D)/$*.log 2>&1 </dev/null || { tail -30 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -30 $(@D)/$*.log; exit 1; }

# Magic's flat extraction, capacitance only, with each transistor's fingers merged
# back into one device, which the benches simulate three times faster
extracted: $(LAYOUTS:%=build/extracted/merged/%.spice)

build/extracted/merged/%.spice: build/layout/%.gds build/cells/%.spice tools/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract layout/extract.toml $* > build/extracted/$*.log 2>&1 || { tail -20 build/extracted/$*.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice -o $@

# pictures of the drawn cells for doc/, from a Python that has the klayout module
PYTHON_EXE ?= python3

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# sar_ctrl through the OpenROAD flow, and its routed layout
SAR_RESULTS := build/sar_flow/orfs/results/sky130hd/sar_ctrl/base

$(SAR_RESULTS)/6_final.gds: rtl/sar_ctrl.sv flow/config.mk flow/sar_ctrl.sdc flow/post_cts.tcl titrate/sar_flow.py
	$(PYTHON) -m titrate.sar_flow build/sar_flow

doc/sar_ctrl_layout.png: $(SAR_RESULTS)/6_final.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ --width 600

# xschem needs its own folder under HOME, and undo in memory for parallel runs
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem; rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

rtl: build/rtl/sar_ctrl.spice build/rtl/sar_ctrl.vvp

# yosys's abc hangs with a long TMPDIR
build/rtl/sar_ctrl.json: rtl/sar_ctrl.sv rtl/synth.ys
	@mkdir -p $(@D)
	sed 's|{LIB}|$(HD_LIB)|g' rtl/synth.ys > build/rtl/synth.ys
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s build/rtl/synth.ys >/dev/null

build/rtl/sar_ctrl.spice: build/rtl/sar_ctrl.json tools/cells_to_spice.py
	$(PYTHON) tools/cells_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice --top sar_ctrl -o $@

# gate-level netlist for d_cosim; icarus needs a timescale on the module
build/rtl/sar_ctrl.vvp: build/rtl/sar_ctrl.json
	(echo '`timescale 1ns/10ps'; cat build/rtl/sar_ctrl_syn.v) > build/rtl/sar_ctrl_ts.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_ctrl -o $@ build/rtl/sar_ctrl_ts.v \
	  $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

clean:
	rm -rf build
