# dogpll build and checks

CELLS := pfd cp lpf ldo ring bandcap obuf tspc2 div345 bias
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
WIRE_SCALE ?= 1
NETDIR := build/netlists$(if $(filter-out 1,$(WIRE_SCALE)),_w$(WIRE_SCALE))

export PDK_ROOT
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

LEAVES := $(CELLS:%=$(NETDIR)/%.spice)

.PHONY: all setup netlists spiceinit test unit signoff lock block charge fit plots tuning-plot rtl clean
.DELETE_ON_ERROR:
.SECONDARY:

all: netlists

# Python packages of the benches and the model
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

spiceinit: build/spice/.spiceinit

build/spice/.spiceinit: spice/spiceinit
	mkdir -p $(@D)
	sed -e "s#\$$PDK_ROOT#$(PDK_ROOT)#" -e "s#\$$ROOT#$(CURDIR)#" $< > $@

# xschem writes the bare cell; wirecap adds the estimated wire loads
build/xschem/%.spice: xschem/%.sch $(wildcard sym/*.sym) xschemrc
	mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -o $(CURDIR)/$(@D) $< > $@.log 2>&1
	grep -qi '^\.subckt $*\b' $@ && grep -qi '^\.ends' $@

$(NETDIR)/%.spice: build/xschem/%.spice tools/wirecap.py
	mkdir -p $(@D)
	$(PYTHON) tools/wirecap.py --scale $(WIRE_SCALE) $< $@

$(NETDIR)/pll.spice: spice/pll.spice tools/wirecap.py
	mkdir -p $(@D)
	$(PYTHON) tools/wirecap.py --scale $(WIRE_SCALE) $< $@

netlists: setup spiceinit $(LEAVES) $(NETDIR)/pll.spice

# logic: lint, then synthesis to a generic netlist
RTL := $(wildcard rtl/*.sv)

rtl: build/rtl/pll_ctrl_netlist.v

build/rtl/lint.log: $(RTL)
	mkdir -p $(@D)
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL) > $@ 2>&1 || { cat $@; exit 1; }

build/rtl/pll_ctrl_netlist.v: build/rtl/lint.log $(RTL)
	yosys -q -l build/rtl/synth.log -p 'read_slang $(RTL) --top pll_ctrl; synth -top pll_ctrl; tee -o build/rtl/synth_stat.txt stat; write_verilog -noattr $@'
	grep -E '^ +[0-9]+ cells$$' build/rtl/synth_stat.txt

# checks
unit:
	$(PYTHON) -m pytest -q

signoff: netlists
	signoff run signoff/dogpll.toml

test: netlists rtl unit signoff

# transistor lock at the typical corner, printing its figures
lock: netlists
	@echo "lock bench at tt: model fit and calibration, then the transistor loop with the logic (about 30 minutes, one core)"
	signoff sim signoff/dogpll.toml lock --corner tt

# one block bench at one corner: make block BENCH=cp_tb CORNER=ss_hot
BENCH ?= cp_tb
CORNER ?= tt
block: netlists
	$(PYTHON) -m dogbench.block $(BENCH) --corner $(CORNER) --netlists $(NETDIR)

# charge a reference cycle against phase, a sweep outside CI: make charge CORNER=ss_hot
charge: netlists
	$(PYTHON) -m dogbench.block benches/charge/charge.py --command --corner $(CORNER) --netlists $(NETDIR)

# model parameters fitted at one corner, run as signoff runs a command bench: make fit CORNER=ss_hot
fit: netlists
	$(PYTHON) -m dogbench.block model/fit.py --command --corner $(CORNER) --netlists $(NETDIR)

# tuning curves, lock transient and phase-step response at tt, drawn from the benches of the last signoff run
RUN ?= build/signoff/dogpll
plots:
	$(PYTHON) tools/plots.py --corner tt --vdd 0.7 --tuning $(RUN)/spec/vco/tt/tuning.csv --lock $(RUN)/spec/lock/tt/loop.txt \
		--step $(RUN)/spec/lock/tt/step_response.csv

tuning-plot:
	$(PYTHON) tools/plots.py --corner tt --vdd 0.7 --tuning $(RUN)/spec/vco/tt/tuning.csv

clean:
	rm -rf build
