# dogpll build and checks

CELLS := pfd cp lpf ldo ring bandcap obuf tspc2 div345 bias
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
WIRE_SCALE ?= 1
NETDIR := build/netlists$(if $(filter-out 1,$(WIRE_SCALE)),_w$(WIRE_SCALE))

export PDK_ROOT
export SPICE_USERINIT_DIR := $(CURDIR)/build/spice

LEAVES := $(CELLS:%=$(NETDIR)/%.spice)

.PHONY: all setup netlists spiceinit test unit signoff lock block charge fit jitter plots tuning-plot rtl wire-loads clean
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

# jitter budget from the files the model bench wrote at one corner: make jitter CORNER=ss_hot RUN=build/signoff/dogpll
jitter:
	$(PYTHON) pllmeas/jitter.py $(RUN)/spec/model/$(CORNER)

# tuning curves, lock transient, phase-step response and phase noise by source at tt, drawn from the benches of
# the last signoff run; PLOT_RUN names that run on the phase-noise plot
RUN ?= build/signoff/dogpll
PLOT_RUN ?= the signoff run in $(RUN)
plots:
	$(PYTHON) tools/plots.py --corner tt --vdd 0.7 --tuning $(RUN)/spec/vco/tt/tuning.csv --lock $(RUN)/spec/lock/tt/loop.txt \
		--step $(RUN)/spec/lock/tt/step_response.csv --phase-noise $(RUN)/spec/model/tt/phase_noise.csv --run "$(PLOT_RUN)"

tuning-plot:
	$(PYTHON) tools/plots.py --corner tt --vdd 0.7 --tuning $(RUN)/spec/vco/tt/tuning.csv

# every bench at every corner with the wire loads doubled (run dogpll-w2), tabled beside a normal run:
# make wire-loads WIRE_NORMAL=build/signoff/dogpll WIRE_NORMAL_NAME="..." WIRE_DOUBLED_NAME="..."
# A row that misses with the doubled loads is recorded in the table, so signoff's verdict does not stop the target;
# the table fails when the run left no figures.
WIRE_NORMAL ?= build/signoff/dogpll
WIRE_NORMAL_NAME ?= the signoff run in $(WIRE_NORMAL)
WIRE_DOUBLED_NAME ?= the signoff run of make wire-loads
WIRE_TABLE ?= doc/wire_loads_doubled.md
wire-loads: netlists rtl
	$(MAKE) netlists WIRE_SCALE=2
	-signoff run signoff/dogpll.toml --only spec -D netlists=build/netlists_w2 -D wires=-w2
	$(PYTHON) tools/wiretable.py --normal $(WIRE_NORMAL) --doubled build/signoff/dogpll-w2 \
		--normal-name "$(WIRE_NORMAL_NAME)" --doubled-name "$(WIRE_DOUBLED_NAME)" --command "make wire-loads" \
		--pending signoff/pending --out $(WIRE_TABLE) signoff/dogpll.toml signoff/dogpll.limits.toml

clean:
	rm -rf build
