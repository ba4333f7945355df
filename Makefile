PYTHON_EXE ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

cells := $(basename $(notdir $(wildcard xschem/*.sch)))
netlists := $(cells:%=build/netlist/%.spice)

.PHONY: all netlist rtl test signoff clean lock ripple plots stress noise dtc_curve crossings curve layout layout_plot drift trim_codes flow holds

all: netlist rtl layout

netlist: $(netlists)

# xschem exits 1 with no netlist where HOME has no .xschem, and parallel starts need the memory undo
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@sed -i '/^\*\* sch_path:/d' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
drawn := pfd cp

layout: $(drawn:%=build/layout/%.gds)

# magic writes the generated device cells beside the top cell, so each cell is drawn in its own folder;
# magic leaves EXTBlock off rppd, which a KLayout step adds to the GDS
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/rppd_extblock.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds; see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@
	$(PYTHON_EXE) layout/rppd_extblock.py $@

# the drawn cells for the README, from their GDS
layout_plot: layout
	$(PYTHON_EXE) polfrac/layout_plot.py build/layout doc/layout.png $(drawn)

rtl: build/rtl/loop_logic.vvp build/rtl/polfrac_logic.vvp build/rtl/logic_reset.vvp

build/rtl/loop_logic.vvp: rtl/accum.sv benches/loop_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_logic -o $@ $^

# the whole logic, as the logic bench compiles it, and its reset test
build/rtl/polfrac_logic.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(@D)
	iverilog -g2012 -s polfrac_logic -o $@ $^

build/rtl/logic_reset.vvp: $(wildcard rtl/*.sv) benches/logic_reset.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s logic_reset -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/polfrac.toml

# the loop bench at tt, with the settling run's transient plotted
lock: all
	signoff sim signoff/polfrac.toml loop --corner tt
	cp build/signoff/polfrac.sim.loop/spec/loop/tt/lock.png doc/lock_tt.png

# regulator rejection against ripple frequency at each corner, plotted and tabled in doc
ripple: netlist
	$(PYTHON) -m polfrac.ripple build/ripple doc

# the logic through the stock flow at slow and fast; writes the logic's power that the loop bench adds
flow: rtl
	$(PYTHON) -m polfrac.flow commit

# the drift case after lock, tt into ss_hot over 1 ms with vctrl across the window, from the model bench's
# blocks at tt; ss_hot's own blocks where that run is to hand, else tt's perturbed; the gain error is read
# at the drift's end and again 100 us later
DRIFT_START ?= build/model_tt/spec/model/tt/blocks.json
DRIFT_END ?= $(wildcard build/model_ss_hot/spec/model/ss_hot/blocks.json)
drift: rtl
	$(PYTHON) -m polfrac.model_bench drift $(DRIFT_START) $(DRIFT_END)

# N = 29.001 and 29.005 at the DTC steps of ss_hot and ff_cold on the logic bench's model, each from reset
# to cal_done and then held 1 ms, one case at a time; not in CI
holds: rtl
	$(PYTHON) -m polfrac.logic_holds build/logic_holds

# phase noise by source at tt, from the model bench's jitter estimate
noise: all
	signoff sim signoff/polfrac.toml model --corner tt
	cp build/signoff/polfrac.sim.model/spec/model/tt/noise.png doc/noise_tt.png

# tuning curves from the last sign-off run's vco benches
plots:
	$(PYTHON) polfrac/tuning.py build/signoff/polfrac/spec doc/tuning.png

# the divider and oscillator benches' VCE and LV MOS checks, written again from the cells' netlists
stress: netlist
	$(PYTHON) polfrac/stress.py benches/div.sp
	$(PYTHON) polfrac/stress.py benches/vco.sp

# the offset trim at every code, at each corner, pump codes 0, 8 and 15 and vcp 0.30, 0.575 and 0.85 V
trim_codes: netlist
	$(PYTHON) -m polfrac.trim_codes

# the detector-and-pump charge curve at tt, 0.5 ps steps within 30 ps and 5 ps to 200 ps, from the schematic
curve: netlist
	$(PYTHON) -m polfrac.pfdcp curve

clean:
	rm -rf build

# the DTC's full curve at tt, 54 codes and each bit, recorded in doc
dtc_curve: netlist
	signoff sim signoff/polfrac.toml dtc -D dtc_deck=dtc_curve --corner tt --out build/dtc_curve | tee build/dtc_curve.log
	cp build/dtc_curve/spec/dtc/tt/dtc_curve.csv doc/dtc_curve_tt.csv
	grep -E '^(range_ps|delay0_ps|lsb_ps|inl_pp_ps|dnl_max_lsb|current_ma|current_max_ma) =' build/dtc_curve/spec/dtc/tt/run.log > doc/dtc_curve_tt.txt

# each block's shortest bench at corners outside the specification's three; figures in build/crossings
crossings: netlist
	@mkdir -p build/crossings
	@rm -f build/crossings/figures.txt
	for corner in ss_cold ff_hot_low ss_passive_fast ff_passive_slow; do \
	    for bench in vco div dtc ldo outbuf pfdcp; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner > /dev/null; \
	        grep -E '^[a-z][a-z0-9_]* += ' build/crossings/$$bench.$$corner/spec/$$bench/$$corner/run.log \
	            | sed "s/^/$$bench $$corner /" >> build/crossings/figures.txt; \
	    done; \
	done
	cat build/crossings/figures.txt
