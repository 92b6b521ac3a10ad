PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := cfoa bias outbuf capbank levelup offtrim modesw
CONFIG ?= signoff/drucfoabiquad.toml
BENCH ?= filter_ac
CORNER ?= tt_3v3_27c
# run folders that the plots and tables read: those of the last signoff run on both configurations
RUN ?= build/signoff

NETLISTS := $(foreach cell,$(CELLS),build/xschem/$(cell).spice)

.PHONY: help all netlists test sim signoff clean

# a rule whose check fails leaves no netlist that a later make would take as built
.DELETE_ON_ERROR:

help:
	@echo "make all        netlist the schematics into build/xschem and draw the layout"
	@echo "make layout     draw the cfoa leaf into build/gds/cfoa.gds"
	@echo "make model      compile the Verilog-A cfoa into build/model/cfoa.osdi"
	@echo "make model-record  f0 and Q of the model over 300 seeded draws, outside CI"
	@echo "make logic      trim register testbench on the RTL, reset test on the RTL and the final netlist"
	@echo "make cosim      compile the trim register RTL into build/logic/trim_reg.vvp for the macro bench"
	@echo "make plots      redraw the layout plot, and the curves from the run folders under RUN=$(RUN)"
	@echo "make tables     rewrite doc/characteristics.rst and the README's results table from RUN and build/crossings"
	@echo "make test       measurement tests (pytest)"
	@echo "make sim        one bench at one corner: BENCH=$(BENCH) CORNER=$(CORNER)"
	@echo "make signoff    signoff run on $(CONFIG)"
	@echo "make flow       the trim register through the stock OpenROAD flow into build/flow"
	@echo "make trim-sweep f0 against every trim code at the three corners, outside CI"
	@echo "make offset-drift  offset codes found at tt and held at -40 and 85 C, outside CI"
	@echo "make clean      remove build/"

all: netlists

netlists: $(NETLISTS) build/xschem/cfoa_schematic.spice

define cell_rules
build/xschem/$(1).spice: cells/$(1)/$(1).sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells/$(1) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(1).sch
	@test -s $$@ || { echo "xschem wrote no netlist for $(1)"; exit 1; }
	@grep -q '^\.subckt $(1) ' $$@ || { echo "netlist of $(1) has no .subckt line"; exit 1; }
	@! grep -E '^X.*sg13_hv_.mos.* (as|ad)=' $$@ || { echo "$(1) sets junction areas by hand"; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# the block dc bench probes devices by name, which the extracted cfoa renumbers
build/xschem/cfoa_schematic.spice: build/xschem/cfoa.spice
	sed 's/^\.subckt cfoa /.subckt cfoa_schematic /' $< > $@
	@grep -q '^\.subckt cfoa_schematic ' $@ || { echo "no cfoa_schematic subcircuit in $@"; exit 1; }

# cfoa leaf layout, with the nBuLay boxes that the isolbox instances of cfoa_wells must equal
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
all: layout
layout: build/gds/cfoa.gds

# a file target, so that two make commands run side by side draw it once
LAYOUT_OUT := build/gds/cfoa.gds build/gds/cfoa_nbulay.txt build/gds/cfoa_nwell.txt
$(LAYOUT_OUT) &: cells/cfoa/cfoa_layout.tcl $(MAGICRC)
	@mkdir -p build/gds
	rm -f $(LAYOUT_OUT)
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) cells/cfoa/cfoa_layout.tcl \
		< /dev/null > build/gds/cfoa_layout.log 2>&1
	@test -s build/gds/cfoa.gds || { echo "magic wrote no build/gds/cfoa.gds, see build/gds/cfoa_layout.log"; exit 1; }
	grep '^nbulay ' build/gds/cfoa_layout.log > build/gds/cfoa_nbulay.txt
	@test `wc -l < build/gds/cfoa_nbulay.txt` -eq 4 || { echo "cfoa_layout.log has no four nbulay lines"; rm -f $(LAYOUT_OUT); exit 1; }
	grep '^nwell ' build/gds/cfoa_layout.log > build/gds/cfoa_nwell.txt
	@test `wc -l < build/gds/cfoa_nwell.txt` -eq 4 || { echo "cfoa_layout.log has no four nwell lines"; rm -f $(LAYOUT_OUT); exit 1; }

# verilog-a cfoa for the model bench
.PHONY: model
all: model
model: build/model/cfoa.osdi

build/model/cfoa.osdi: model/cfoa.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

# outside CI: f0 and Q of the model over 300 seeded draws, from the model bench's logs of the last signoff run
MODEL_LOGS ?= $(wildcard build/signoff/drucfoabiquad/spec/model/*/command.log)
.PHONY: model-record
model-record: model
	$(PYTHON) -m model.record $(MODEL_LOGS)

# trim register benches in icarus, on the final netlist that the flow's rule writes
TRIM_REG_NETLIST := build/flow/results/ihp-sg13g2/trim_reg/base/6_final.v
.PHONY: logic
logic: $(TRIM_REG_NETLIST)
	$(PYTHON) -m logic.bench

# trim register RTL for the macro bench, which runs it in icarus inside ngspice
COSIM_IMAGE := build/logic/trim_reg.vvp
.PHONY: cosim
all: cosim
cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): logic/trim_reg.sv
	@mkdir -p build/logic
	iverilog -g2012 -s trim_reg -o $@ $<
	@test -s $@ || { echo "iverilog wrote no $@"; exit 1; }

.PHONY: plots tables
plots: layout
	$(PYTHON) doc/plots/plot_layout.py
	$(PYTHON) doc/plots/plot_response.py $(RUN)/drucfoabiquad/spec/filter_ac
	$(PYTHON) doc/plots/plot_cfoa_gain2.py $(RUN)/drucfoabiquad/spec/cfoa_gain2
	$(PYTHON) doc/plots/plot_wake.py $(RUN)/drucfoabiquad/spec/wake
	$(PYTHON) doc/plots/plot_modes.py $(RUN)/drucfoabiquad/spec/filter_modes
	$(PYTHON) doc/plots/plot_trim.py build/trim_sweep

# needs the signoff runs of both configurations under RUN and a complete make crossings
tables:
	$(PYTHON) doc/tables/characteristics.py --run $(RUN) --crossings build/crossings

# trim register through the stock OpenROAD flow, read by the flow bench
FLOW_RESULTS := build/flow/results/ihp-sg13g2/trim_reg/base
FLOW_OUT := $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.odb
FLOW_INPUTS := logic/trim_reg.sv $(addprefix logic/flow/,config.mk constraint.sdc post_cts.tcl make_tracks.tcl fastroute.tcl)
.PHONY: flow
flow: $(FLOW_OUT)

$(FLOW_OUT) &: logic/flow.sh $(FLOW_INPUTS)
	logic/flow.sh

test: netlists layout
	$(PYTHON) -m pytest -q tests

sim: netlists layout model flow cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists layout model flow cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

CROSSING_CORNERS := ss_3v0_85c ff_3v0_85c ff_3v0_m40c ss_3v0_m40c_rcbcs ff_3v6_85c_rcwcs sf_3v0_m40c fs_3v0_m40c sf_3v6_85c fs_3v6_85c
CROSSING_BENCHES := cfoa_dc startup wake filter_ac filter_dc trim powerup offset

# outside CI: each block's shortest bench at the crossings of the specification's ranges, make -j4 crossings
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS) | grep -E '^[a-z_0-9]+ [a-z_0-9]+: |failed|missed|not measured' || true

build/crossings/%.log: netlists layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) \
		--samples 0 --out build/crossings/$* > $@.tmp 2>&1 \
		|| echo "$*: failed, see $@" >> $@.tmp
	mv $@.tmp $@

# outside CI: f0 against every code at the three corners, make -j3 trim-sweep
SWEEP_CORNERS := tt_3v3_27c ss_3v0_m40c ff_3v6_85c
SWEEP_RUNS := $(foreach corner,$(SWEEP_CORNERS),build/trim_sweep/$(corner).log)

.PHONY: trim-sweep
trim-sweep: $(SWEEP_RUNS)
	@cat $(SWEEP_RUNS) | grep -E '^trim_sweep |failed|missed|not measured' || true

# outside CI: offset codes found at tt, then held at -40 and 85 C
.PHONY: offset-drift
offset-drift: netlists layout
	@mkdir -p build/offset_drift
	signoff sim crossings/sweep.toml offset_drift --corner tt_3v3_27c --samples 0 --out build/offset_drift \
		| tee build/offset_drift.log

build/trim_sweep/%.log: netlists layout
	@mkdir -p build/trim_sweep
	signoff sim crossings/sweep.toml trim_sweep --corner $* --samples 0 --out build/trim_sweep/$* > $@.tmp 2>&1 \
		|| echo "$*: failed, see $@" >> $@.tmp
	mv $@.tmp $@
