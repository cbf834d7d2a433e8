# sculptspread: build and sign-off targets.
#   make netlist   netlist each leaf, an xschem schematic drawn by hand (xschem/CELL.sch), with
#                  xschem into build/netlist/CELL.spice
#   make layout    the drawn blocks' GDS (layout/CELL.py) into build/gds/
#   make cosim     build the modulator's d_cosim library (Verilator through ngspice's vlnggen)
#   make rtl       the RTL bench (Verilator), as signoff runs it
#   make run       the main job: netlists, co-simulation library, then `signoff run`
#   make unit      the tests of the project's own measurements (tests/test_*.py)
#   make test      unit, then the main job judged: exits non-zero unless signoff says PASS or OPEN
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON  ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG  := signoff/sculptspread.toml

# every leaf is an xschem schematic drawn by hand (xschem/CELL.sch and .sym)
LEAVES  := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETS    := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist cosim rtl monitors loop swaps run test unit plots phase_noise clean
all: netlist cosim

netlist: $(NETS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch > /dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

cosim: build/cosim/cosim_top.so
build/cosim/cosim_top.so: rtl/mash2.sv rtl/cosim_top.sv
	rm -rf build/cosim && mkdir -p build/cosim
	# vlnggen names its output after the first *.v argument; with .sv sources it writes ".so".
	# ngspice exits 0 even when Verilator fails: the mv is the check.
	cd build/cosim && ngspice -- vlnggen -Wall $(CURDIR)/rtl/mash2.sv $(CURDIR)/rtl/cosim_top.sv \
	  --top-module cosim_top > vlnggen.log 2>&1 && mv .so cosim_top.so \
	  || { cat vlnggen.log; echo "vlnggen built no library"; exit 1; }

rtl:
	$(PYTHON) bench/rtl.py

# the logic's OpenROAD flow (flow/flow.tcl: the kit's stock ORFS, then the sign-off timing at
# the slow and fast corners) into build/flow; bench flow runs the same and the kit's DRC deck
.PHONY: flow
flow:
	tclsh flow/flow.tcl build/flow

# the TRIM table's reset values, rtl/trim_pkg.sv, written by their generator
.PHONY: rtl-trim
rtl-trim:
	$(PYTHON) rtl/trim_table.py

# the monitors' bench (rccal, vtmon, pmon) by hand at one corner: make monitors CORNER=ss_hot
CORNER ?= tt
monitors: netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) bench/monitors.py

# the whole transistor loop at tt by hand (signoff runs it as bench loop)
loop: netlist cosim
	SIGNOFF_CORNER=tt $(PYTHON) bench/loop.py

# the swap sequence (development): the divider's behavioural stand-in through d_cosim
build/cosim_beh/div_beh.so: bench/behav/div_beh.sv rtl/mash2.sv
	rm -rf build/cosim_beh && mkdir -p build/cosim_beh
	cd build/cosim_beh && ngspice -- vlnggen -Wall $(CURDIR)/bench/behav/div_beh.sv $(CURDIR)/rtl/mash2.sv \
	  --top-module div_beh > vlnggen.log 2>&1 && mv .so div_beh.so \
	  || { cat vlnggen.log; echo "vlnggen built no library"; exit 1; }

swaps: netlist cosim build/cosim_beh/div_beh.so
	$(PYTHON) bench/swaps.py $(STEPS)

# the behavioural model's parts (bench/model.py builds the same in its own work folder)
.PHONY: model-lib model model-cal-step model-plot
MODEL_LIB := build/model/ring.osdi build/model/div_phase.osdi build/model/logic_cosim.so
MODEL_RTL := trim_pkg sync2 rst_sync cdc_cfg regs seq rc_cal div_meter band_search cp_trim \
             lock_det ssc_calc tri_gen mash2 sculpt_logic logic_cosim
model-lib: $(MODEL_LIB)
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@
build/model/logic_cosim.so: $(MODEL_RTL:%=rtl/%.sv)
	rm -rf build/model/logic && mkdir -p build/model/logic
	cd build/model/logic && ngspice -- vlnggen -Wall $(MODEL_RTL:%=$(CURDIR)/rtl/%.sv) \
	  --top-module logic_cosim > vlnggen.log 2>&1 && mv .so $(CURDIR)/$@ \
	  || { cat vlnggen.log; echo "vlnggen built no library"; exit 1; }

# bench model at one corner by hand (CORNER=tt), and design review case 3: rccal's replica
# timed at ss_cold, the loop and its phase step at ss_hot
CORNER ?= tt
model: netlist
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) bench/model.py
model-cal-step: netlist
	$(PYTHON) bench/model.py --cal-step ss_cold ss_hot
# the model's cold start as a PNG from a bench model run's folder:
#   make model-plot RUN=build/work/model/tt LABEL="run that made it" OUT=doc/model_lock.png
model-plot:
	$(PYTHON) model/plot.py $(RUN) "$(LABEL)" $(OUT)

# the drawn blocks' layouts, each a short KLayout Python script for its own block
# (layout/CELL.py writes the GDS named by its one argument; GDS is never committed)
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/*.py))
.PHONY: layout
layout: $(LAYOUTS:%=build/gds/%.gds)
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@
# the pump switches' layout as a small PNG for the docs, from its GDS
doc/cp_sw_layout.png: build/gds/cp_sw.gds layout/cp_sw.py
	$(PYTHON_EXE) layout/cp_sw.py --png $< $@
# bench switches by hand at one corner on the extracted switches (signoff runs it through
# signoff/cp_sw.toml): make switches CORNER=ss_hot
.PHONY: switches
switches: netlist build/gds/cp_sw.gds
	signoff extract signoff/cp_sw.toml cp_sw
	SIGNOFF_CORNER=$(or $(CORNER),tt) SIGNOFF_NETLIST=$(CURDIR)/build/extracted/cp_sw.spice \
	  $(PYTHON) bench/switches.py
# the detector's layout as a small PNG for the docs, from its GDS
doc/pfd_layout.png: build/gds/pfd.gds layout/pfd.py
	$(PYTHON_EXE) layout/pfd.py --png $< $@

# the drawn blocks' own configurations, judged beside the whole IP's
DRAWN_CONFIGS := signoff/pfd.toml signoff/cp_sw.toml

run: netlist cosim layout
	for c in $(DRAWN_CONFIGS) $(CONFIG); do signoff run $$c || exit 1; done

# the tests of the benches' and the model's own measurements (tests/test_*.py)
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# the two drawn blocks' runs go beside the whole IP's (they are short), one bench run at a time
# each, and the whole IP's takes the machine's cores less two (one on a machine of three or
# fewer), so that the runs together keep to the cores: bench loop's tt run took 2685 of its
# 2700 s in the CI of d9ae082 (six runs beside it, and other work on the machine), its time a
# point rising with the runs that share the memory; each log is printed, and each must end
# SIGNOFF PASS or OPEN
MAIN_JOBS := $(shell n=$$(nproc); if [ $$n -gt 3 ]; then echo $$((n - 2)); else echo 1; fi)
test: unit netlist cosim layout
	@mkdir -p build; pids=""; \
	for c in $(DRAWN_CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c -j 1 > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run $(CONFIG) -j $(MAIN_JOBS) | tee build/signoff.log; \
	for p in $$pids; do wait $$p; done; rc=0; \
	for c in $(DRAWN_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "==== signoff run $$c"; cat build/signoff-$$n.log; done; \
	for l in build/signoff.log $(DRAWN_CONFIGS:signoff/%.toml=build/signoff-%.log); do \
	  tail -n 1 $$l | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$l: not SIGNOFF PASS or OPEN"; rc=1; }; \
	done; exit $$rc

# bench detpump, and the filter's hand-run bench, at one corner by hand: make detpump CORNER=ss_cold
.PHONY: detpump lpf
detpump: netlist
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) bench/detpump.py
lpf: netlist
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) bench/lpf.py

# bench osc (the ring's bands) at one corner by hand: make osc CORNER=ss_hot
.PHONY: osc
osc: netlist
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) bench/osc.py

# the blocks' shortest benches (osc, detpump, div) at the crossings that the five sign-off
# corners leave out (signoff/crossings.toml; results in notes/crossings.md): run once, outside
# CI, two bench runs at a time; no sign-off, so its last line is SIGNOFF PARTIAL or FAIL
.PHONY: crossings
crossings: netlist
	@mkdir -p build
	set -o pipefail; signoff run signoff/crossings.toml --only spec -j 2 -v | tee build/crossings.log

# the README's lock transient from a loop run's folder: make plots RUN=build/work/loop/tt
plots:
	$(PYTHON) tools/plots.py lock $(RUN) "$(LABEL)"

# the README's phase noise by source from the folder where model/budget.py left its
# budget_psd.txt (bench model: its work folder's budget/):
#   make phase_noise RUN=build/work/model/tt/budget LABEL="run that made it"
phase_noise:
	$(PYTHON) model/budget.py plot $(RUN) "$(LABEL)"

# the datasheet's plots (doc/tuning_curves.png, doc/spread_profile.png,
# doc/jitter_by_source.png) from a signoff run's spec folder, the supply currents of bench
# loop's pre-run at tt and the area table from the netlists (both on stdout):
#   make datasheet-plots SPEC=<run>/build/signoff/sculptspread/spec LABEL="the run"
SPEC    ?= build/signoff/sculptspread/spec
NETLIST ?= build/netlist
.PHONY: datasheet-plots
datasheet-plots:
	@test -n "$(LABEL)" || { echo "datasheet-plots: LABEL must name the run"; exit 1; }
	$(PYTHON) tools/plots.py tuning $(SPEC) "$(LABEL), bench osc, schematic"
	$(PYTHON) tools/plots.py spread $(SPEC)/model/tt "$(LABEL), bench model at tt, model fitted to the schematic"
	$(PYTHON) tools/plots.py jitter $(SPEC) "$(LABEL), bench model, model fitted to the schematic"
	$(PYTHON) tools/plots.py supply $(SPEC)/loop/tt loop
	$(PYTHON) tools/plots.py area $(NETLIST)

clean:
	rm -rf build
