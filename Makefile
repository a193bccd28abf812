# Choir build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists rtl layout test main signoff sim long crossed mc clean
LONG_CORNERS ?= tt,slow_cold,fast_hot
CROSSED_CORNERS ?= slow_hot_low,fast_cold,fast_hot_low,slow_bcs,fast_wcs
CROSSED_BENCHES ?= biquad_ac stability mm_trimdac det_gain mm_comparator op standby rf_path startup

all: netlists rtl layout

# Tests: measurement scripts and trim logic
test: all
	$(PYTHON) -m pytest -q tests

# The whole IP at typical, printing its figures
main: all
	signoff sim signoff/choir.toml tx --corner $(CORNER)

# One bench at one corner while designing: make sim BENCH=band CORNER=fast_hot
sim: all
	signoff sim signoff/choir.toml $(BENCH) --corner $(CORNER)

# Record benches of a configuration at some corners in runs/NAME.txt: $(call record,NAME,BENCHES,CORNERS,OPTIONS)
define record
	@mkdir -p runs
	@echo "# Written by make $(1) (corners $(3)) from runs/$(1).toml" >runs/$(1).txt
	@for bench in $(2); do \
	  echo "## $$bench" >>runs/$(1).txt; \
	  signoff sim runs/$(1).toml $$bench --corner $(3) $(4) >>runs/$(1).txt 2>&1; \
	  echo "exit status $$?" >>runs/$(1).txt; \
	done
	@cat runs/$(1).txt
endef

# Runs too long for CI, recorded with their failures in runs/long.txt
long: all
	$(call record,long,det_axis_band,$(LONG_CORNERS),)

# Each block's shortest bench at the crossings that the locked corners leave out, in runs/crossed.txt
crossed: all
	$(call record,crossed,$(CROSSED_BENCHES),$(CROSSED_CORNERS),--samples 0)

# The whole IP at typical over five fixed mismatch seeds, in runs/mc.txt
mc: all
	@mkdir -p runs
	@echo "# Written by make mc: tx at tt over five fixed mismatch seeds (signoff sim --samples 5)" >runs/mc.txt
	signoff sim signoff/choir.toml tx --corner tt --samples 5 >>runs/mc.txt 2>&1; echo "exit status $$?" >>runs/mc.txt
	@echo "# Each seed's figures, from its run folder" >>runs/mc.txt
	@for run in build/signoff/choir.sim.tx/spec/tx/tt_sample_*; do echo "$${run##*/}: $$(grep ' = ' $$run/post.log | tr -s ' \n' ' ')" >>runs/mc.txt; done
	@cat runs/mc.txt

# Every check of every configuration
signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

netlists: $(NETLISTS)

# Netlist one cell; xschem leaves the top .subckt commented, so it is restored for hand runs.
# A hierarchical netlist holds its children, so every netlist depends on every schematic and symbol.
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS)
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@test -s build/xschem/$*.spice || { echo "xschem wrote no netlist for $<"; cat build/xschem/$*.log; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice >$@

# Drawn driver array, written by Magic from its script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/choir_drv_array.gds build/layout/choir_drv_array.sim.spice

build/layout/choir_drv_array.gds: layout/choir_drv_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/choir_drv_array.log 2>&1 || { cat build/layout/choir_drv_array.log; exit 1; }
	@grep '^choir_drv_array:' build/layout/choir_drv_array.log

# Magic's extraction with each transistor's fingers merged, which the whole-IP benches simulate
build/layout/choir_drv_array.sim.spice: build/layout/choir_drv_array.gds build/netlist/choir_drv_array.spice scripts/merge_fingers.py
	signoff extract signoff/choir_drv_array.toml choir_drv_array
	$(PYTHON) scripts/merge_fingers.py build/extracted/choir_drv_array.spice $@

# Trim logic for the co-simulation in ngspice
rtl: build/logic/choir_trim.vvp

build/logic/choir_trim.vvp: rtl/choir_trim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
