# sculptspread: build and sign-off targets.
#   make netlist   draw each leaf (xschem/src/CELL.spice -> xschem/CELL.sch/.sym) and netlist it
#                  with xschem into build/netlist/CELL.spice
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

LEAVES  := $(patsubst xschem/src/%.spice,%,$(wildcard xschem/src/*.spice))
# leaves drawn by hand as xschem schematics (no source in xschem/src): netlisted only
DRAWN   := rccal vtmon pmon
SCH     := $(LEAVES:%=xschem/%.sch)
NETS    := $(LEAVES:%=build/netlist/%.spice) $(DRAWN:%=build/netlist/%.spice)

.PHONY: all netlist schematics cosim rtl monitors loop swaps run test unit plots phase_noise clean
all: netlist cosim

schematics: $(SCH)
xschem/%.sch: xschem/src/%.spice tools/xsch.py
	$(PYTHON) tools/xsch.py $< xschem/

netlist: $(NETS)
	$(PYTHON) tools/check_netlists.py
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

run: netlist cosim
	signoff run $(CONFIG)

# the tests of the benches' and the model's own measurements (tests/test_*.py)
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

test: unit netlist cosim
	signoff run $(CONFIG) | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# bench detpump, and the filter's hand-run bench, at one corner by hand: make detpump CORNER=ss_cold
.PHONY: detpump lpf
detpump: netlist
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) bench/detpump.py
lpf: netlist
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) bench/lpf.py

# the README's lock transient from a loop run's folder: make plots RUN=build/work/loop/tt
plots:
	$(PYTHON) tools/plots.py lock $(RUN) "$(LABEL)"

# the README's phase noise by source from the folder where model/budget.py left its
# budget_psd.txt (bench model: its work folder's budget/):
#   make phase_noise RUN=build/work/model/tt/budget LABEL="run that made it"
phase_noise:
	$(PYTHON) model/budget.py plot $(RUN) "$(LABEL)"

clean:
	rm -rf build
