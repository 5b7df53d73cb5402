SHELL := /bin/bash
.SECONDEXPANSION:
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

CELLS := INV_X1 TAP CEL2_SS_X1
LAYOUT_SOURCES := $(wildcard layout/*.tcl) tech/template.tcl
SITE_LEF := build/views/lef/birch12t.lef

.PHONY: all schematics layouts lef views test signoff check clean

all: schematics layouts lef

# SCHEMATICS
schematics: $(CELLS:%=build/schematic/%.spice)

build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) build/log $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $*.spice $< > build/log/$*.xschem.log 2>&1
	grep -q '^\.subckt $* ' $@

# LAYOUTS
layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/views/lef/%.lef build/mag/%.mag: cells/$$*/$$*.tcl build/schematic/%.spice $(LAYOUT_SOURCES)
	@mkdir -p build/log
	rm -f build/gds/$*.gds build/views/lef/$*.lef build/mag/$*.mag
	echo 'quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.magic.log 2>&1
	! grep -q '^Error' build/log/$*.magic.log || { grep '^Error' build/log/$*.magic.log; exit 1; }
	test -s build/gds/$*.gds && test -s build/views/lef/$*.lef && test -s build/mag/$*.mag

# LEF
lef: $(CELLS:%=build/views/lef/%.lef) $(SITE_LEF)

$(SITE_LEF): tech/site_lef.tcl tech/template.tcl
	@mkdir -p $(@D)
	tclsh $< $@

views: lef
	cp build/views/lef/*.lef views/lef/

# CHECKS
test:
	tclsh tests/run.tcl

signoff: all
	@mkdir -p build/log
	signoff run signoff/birch.toml | tee build/signoff-birch.txt; \
	  tail -n 1 build/signoff-birch.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# Each stage is timed into build/stages.txt, which CI prints.
STAGE = start=$$(date +%s); $(2); status=$$?; \
  echo "$(1) $$(( $$(date +%s) - start )) s" >> build/stages.txt; exit $$status

check:
	@mkdir -p build && rm -f build/stages.txt
	@$(call STAGE,tests,$(MAKE) --no-print-directory test)
	@$(call STAGE,cells,$(MAKE) --no-print-directory all)
	@$(call STAGE,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
