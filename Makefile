PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := cfoa bias
CONFIG ?= signoff/drucfoabiquad.toml
BENCH ?= filter_ac
CORNER ?= tt_3v3_27c

NETLISTS := $(foreach cell,$(CELLS),build/xschem/$(cell).spice)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).sch)

.PHONY: help all schematics netlists test sim signoff clean

help:
	@echo "make all        type out schematics and netlist them into build/xschem"
	@echo "make test       measurement tests (pytest)"
	@echo "make sim        one bench at one corner: BENCH=$(BENCH) CORNER=$(CORNER)"
	@echo "make signoff    signoff run on $(CONFIG)"
	@echo "make clean      remove build/"

all: netlists

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

define cell_rules
cells/$(1)/$(1).sch: cells/$(1)/$(1).cir cells/schgen.py
	$(PYTHON) cells/schgen.py $$<

build/xschem/$(1).spice: cells/$(1)/$(1).sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells/$(1) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(1).sch
	@test -s $$@ || { echo "xschem wrote no netlist for $(1)"; exit 1; }
	@grep -q '^\.subckt $(1) ' $$@ || { echo "netlist of $(1) has no .subckt line"; exit 1; }
	@! grep -E '^X.*sg13_hv_.mos.* (as|ad)=' $$@ || { echo "$(1) sets junction areas by hand"; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

test:
	$(PYTHON) -m pytest -q tests

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

CROSSING_CORNERS := ss_3v0_85c ff_3v0_85c ff_3v0_m40c ss_3v0_m40c_rcbcs ff_3v6_85c_rcwcs sf_3v0_m40c fs_3v0_m40c sf_3v6_85c fs_3v6_85c
CROSSING_BENCHES := cfoa_dc startup wake filter_ac filter_dc

# outside CI: each block's shortest bench at the crossings of the specification's ranges
.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$${bench}_$$corner > build/crossings/$${bench}_$$corner.log 2>&1 \
			|| echo "$$bench $$corner: failed, see build/crossings/$${bench}_$$corner.log"; \
		grep -h "^$$bench $$corner" build/crossings/$${bench}_$$corner.log || true; \
	done; done
