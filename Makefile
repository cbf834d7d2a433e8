# sculptspread: build and sign-off targets.
#   make netlist   draw each leaf (xschem/src/CELL.spice -> xschem/CELL.sch/.sym) and netlist it
#                  with xschem into build/netlist/CELL.spice
#   make cosim     build the modulator's d_cosim library (Verilator through ngspice's vlnggen)
#   make rtl       the RTL bench (Verilator), as signoff runs it
#   make run       the main job: netlists, co-simulation library, then `signoff run`
#   make test      the same, judged: exits non-zero unless signoff says PASS or OPEN
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON  ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG  := signoff/sculptspread.toml

LEAVES  := $(patsubst xschem/src/%.spice,%,$(wildcard xschem/src/*.spice))
SCH     := $(LEAVES:%=xschem/%.sch)
NETS    := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist schematics cosim rtl loop swaps run test plots clean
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

run: netlist cosim
	signoff run $(CONFIG)

test: netlist cosim
	signoff run $(CONFIG) | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# the README's lock transient from a loop run's folder: make plots RUN=build/work/loop/tt
plots:
	$(PYTHON) tools/plots.py lock $(RUN) "$(LABEL)"

clean:
	rm -rf build
