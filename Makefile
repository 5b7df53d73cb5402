SHELL := /bin/bash
.SECONDEXPANSION:
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

CELLS := INV_X1 TAP FILL1 TH12_X1 CEL2_SS_X1 CEL2_MAJ_X1 DRAND2_DOM_X1 DRXOR2_DOM_X1 \
  CEL3_SS_X1 TH23_SS_X1 TIEHL
LOGIC_CELLS := INV_X1 TH12_X1 CEL2_SS_X1 CEL2_MAJ_X1 DRAND2_DOM_X1 DRXOR2_DOM_X1 \
  CEL3_SS_X1 TH23_SS_X1 TIEHL
CORNERS := typ_1p20V_25C slow_1p08V_125C
LAYOUT_SOURCES := $(wildcard layout/*.tcl) tech/template.tcl
CHAR_RUN := $(addprefix char/,run.tcl cells.tcl deck.tcl spice.tcl tables.tcl liberty.tcl pool.tcl)
SITE_LEF := build/views/lef/birch12t.lef
LIBS := $(CORNERS:%=build/views/lib/birch_%.lib)
TYPICAL_LIB := build/views/lib/birch_typ_1p20V_25C.lib

.PHONY: all schematics layouts lef extracted liberty verilog datasheets crosscheck block naive sizing energy-crosscheck views test signoff check clean

all: schematics layouts lef liberty verilog datasheets block sizing

# SCHEMATICS
# The naive C-element's schematic is kept with its block.
schematics: $(CELLS:%=build/schematic/%.spice) build/schematic/NAIVE_CEL.spice

define XSCHEM_NETLIST
@mkdir -p $(@D) build/log $(HOME)/.xschem
xschem -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
  -o $(@D) -N $*.spice $< > build/log/$*.xschem.log 2>&1
grep -q '^\.subckt $* ' $@
endef

build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	$(XSCHEM_NETLIST)

build/schematic/NAIVE_CEL.spice: build/schematic/%.spice: block/naive_cel/%.sch block/naive_cel/%.sym
	$(XSCHEM_NETLIST)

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

# EXTRACTION
extracted: $(LOGIC_CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice build/views/lef/%.lef signoff/birch.toml
	@mkdir -p build/log
	signoff extract signoff/birch.toml $* > build/log/$*.extract.log 2>&1 || { cat build/log/$*.extract.log; exit 1; }
	test -s $@

# LIBERTY
liberty: $(LIBS)

$(LIBS) &: $(LOGIC_CELLS:%=build/extracted/%.spice) $(CELLS:%=build/views/lef/%.lef) $(CHAR_RUN)
	@mkdir -p build/log
	tclsh char/run.tcl > build/log/char.log 2>&1 || { tail -n 20 build/log/char.log; exit 1; }
	cat build/log/char.log

# VERILOG
verilog: $(LOGIC_CELLS:%=build/views/verilog/%.v)

build/views/verilog/%.v: $(TYPICAL_LIB) char/verilog.tcl char/liberty.tcl char/cells.tcl char/deck.tcl
	tclsh char/verilog.tcl $(TYPICAL_LIB) $(@D) $*

# KEEPER
DOMINO_CELLS := $(filter %_DOM_X1,$(LOGIC_CELLS))
KEEPERS := $(DOMINO_CELLS:%=build/char/keeper/%.dict)
KEEPER_RUN := char/keeper.tcl char/expose.tcl char/cells.tcl char/spice.tcl char/pool.tcl sizing/bench.tcl

build/char/keeper/%.dict: build/extracted/%.spice $(KEEPER_RUN)
	@mkdir -p build/log
	tclsh char/keeper.tcl $* > build/log/$*.keeper.log 2>&1 || { tail -n 20 build/log/$*.keeper.log; exit 1; }
	cat build/log/$*.keeper.log

# HOLD AND FLIP
# Our own runs of the sign-off hold and flip benches, for the datasheets
SEMI_STATIC_CELLS := CEL2_SS_X1 CEL3_SS_X1 TH23_SS_X1
HOLDS := $(DOMINO_CELLS:%=build/char/hold/%.dict)
FLIPS := $(SEMI_STATIC_CELLS:%=build/char/flip/%.dict)
FIGURES_RUN := char/figures.tcl char/cells.tcl char/spice.tcl char/pool.tcl sizing/bench.tcl

build/char/hold/DRAND2_DOM_X1.dict: benches/drand2_hold.sp
build/char/hold/DRXOR2_DOM_X1.dict: benches/drxor2_hold.sp
build/char/flip/CEL2_SS_X1.dict: benches/cel2_flip.sp
build/char/flip/CEL3_SS_X1.dict: benches/cel3_flip.sp
build/char/flip/TH23_SS_X1.dict: benches/th23_flip.sp

build/char/hold/%.dict: build/extracted/%.spice $(FIGURES_RUN)
	@mkdir -p build/log
	tclsh char/figures.tcl hold $* > build/log/$*.hold.log 2>&1 || { tail -n 20 build/log/$*.hold.log; exit 1; }
	cat build/log/$*.hold.log

build/char/flip/%.dict: build/extracted/%.spice $(FIGURES_RUN)
	@mkdir -p build/log
	tclsh char/figures.tcl flip $* > build/log/$*.flip.log 2>&1 || { tail -n 20 build/log/$*.flip.log; exit 1; }
	cat build/log/$*.flip.log

# DATASHEETS
datasheets: $(CELLS:%=build/views/doc/%.md) $(CELLS:%=build/views/doc/%.svg)

build/views/doc/%.svg: build/gds/%.gds build/views/lef/%.lef char/picture.py
	@mkdir -p $(@D)
	klayout -zz -r char/picture.py -rd gds=$< -rd svg=$@

build/views/doc/%.md: build/views/doc/%.svg build/views/lef/%.lef $(LIBS) tech/template.tcl char/datasheet.tcl char/liberty.tcl char/cells.tcl char/deck.tcl \
  $$(filter build/char/keeper/$$*.dict,$(KEEPERS)) $$(filter build/char/hold/$$*.dict,$(HOLDS)) \
  $$(filter build/char/flip/$$*.dict,$(FLIPS))
	tclsh char/datasheet.tcl $(@D) $*

# CROSS-CHECK
crosscheck: build/crosscheck.txt

build/crosscheck.txt: $(TYPICAL_LIB) build/extracted/INV_X1.spice char/crosscheck.tcl
	set -o pipefail; tclsh char/crosscheck.tcl $(TYPICAL_LIB) | tee $@.part
	mv $@.part $@

# BLOCK
# muller4 is placed from our cells and naive_cel from the kit's, which the
# flow reads with the block's settings.tcl.
BLOCKS := muller4
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_GDS := $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_MAP := $(KIT)/libs.tech/klayout/tech/sg13g2.map
CELL_LEFS := $(CELLS:%=build/views/lef/%.lef)
FLOW_SOURCES := block/flow.tcl block/violations.tcl tech/template.tcl

define FLOW
@mkdir -p $(@D)
DESIGN=$(1) openroad -exit -no_init -no_splash -threads 1 block/flow.tcl > $(@D)/flow.log 2>&1 \
  || { tail -n 20 $(@D)/flow.log; exit 1; }
grep -E '^flow:|^Total wire length on' $(@D)/flow.log | awk '!seen[$$0]++'
endef

.PRECIOUS: build/block/%.odb build/block/%.def

block: $(foreach name,$(BLOCKS),build/block/$(name)/$(name).gds) build/block/naive_cel/NAIVE_CEL.gds

build/block/%.odb build/block/%.def: block/$$*.v $(FLOW_SOURCES) $(CELL_LEFS) $(SITE_LEF)
	$(call FLOW,$(*F))

build/block/%.gds: build/block/%.def block/merge.py $(CELLS:%=build/gds/%.gds)
	klayout -zz -r block/merge.py -rd def=$< -rd lef="$(TECH_LEF) $(SITE_LEF) $(CELL_LEFS)" \
	  -rd map=$(KIT_MAP) -rd cells=build/gds -rd out=$@

build/block/naive_cel/NAIVE_CEL.odb build/block/naive_cel/NAIVE_CEL.def &: block/naive_cel/naive_cel.v \
  block/naive_cel/settings.tcl $(FLOW_SOURCES) $(TECH_LEF) $(KIT_LEF)
	$(call FLOW,naive_cel)

build/block/naive_cel/NAIVE_CEL.gds: build/block/naive_cel/NAIVE_CEL.def block/merge.py $(KIT_GDS)
	klayout -zz -r block/merge.py -rd def=$< -rd lef="$(TECH_LEF) $(KIT_LEF)" \
	  -rd map=$(KIT_MAP) -rd library=$(KIT_GDS) -rd out=$@

# The naive C-element is extracted from its routed GDS under its own
# configuration, for the delay2 cross-check and the study.
naive: build/extracted/NAIVE_CEL.spice

build/extracted/NAIVE_CEL.spice: build/block/naive_cel/NAIVE_CEL.gds build/schematic/NAIVE_CEL.spice signoff/naive_cel.toml
	@mkdir -p build/log
	signoff extract signoff/naive_cel.toml NAIVE_CEL > build/log/NAIVE_CEL.extract.log 2>&1 \
	  || { cat build/log/NAIVE_CEL.extract.log; exit 1; }
	test -s $@

# SIZING
# The loop starts from the hand-sized schematic and must end on the committed
# one. After a change that moves its result, copy build/sizing/CEL2_SS_X1.sch
# into cells/CEL2_SS_X1 and rebuild the views.
SIZING_SOURCES := $(addprefix sizing/,cel2_ss.tcl bench.tcl schematic.tcl search.tcl record.tcl) \
  tests/cases/cel2_ss_start.sch \
  benches/cel2_handshake.sp benches/cel2_flip.sp cells/CEL2_SS_X1/CEL2_SS_X1.tcl \
  $(LAYOUT_SOURCES) char/cells.tcl char/spice.tcl char/pool.tcl char/liberty.tcl

sizing: build/sizing/record.csv
	cmp build/sizing/CEL2_SS_X1.sch cells/CEL2_SS_X1/CEL2_SS_X1.sch \
	  || { echo "sizing: the loop ends on another schematic than cells/CEL2_SS_X1/CEL2_SS_X1.sch"; exit 1; }

build/sizing/record.csv build/sizing/CEL2_SS_X1.sch &: $(SIZING_SOURCES) build/gds/TAP.gds build/schematic/TAP.spice signoff/birch.limits.toml
	@mkdir -p build/log
	tclsh sizing/cel2_ss.tcl > build/log/sizing.log 2>&1 || { tail -n 20 build/log/sizing.log; exit 1; }
	cat build/log/sizing.log

# The loop's final energy against signoff's run of the same bench
energy-crosscheck:
	tclsh sizing/crosscheck.tcl build/sizing/record.csv build/signoff/birch/spec/values.csv

# The unkept DT's slope against I_leak/C, on a keeper-cut copy of DRAND2_DOM_X1
# that the script draws from the fault's patch in build/crosscheck/droop
.PHONY: droop-crosscheck
droop-crosscheck: build/schematic/DRAND2_DOM_X1.spice build/gds/DRAND2_DOM_X1.gds build/extracted/DRAND2_DOM_X1.spice
	@mkdir -p build/crosscheck
	set -o pipefail; tclsh char/droop.tcl 2>&1 | tee build/crosscheck/droop.txt

# delay2 of NAIVE_CEL from signoff's naive_cel run against the kit's Liberty
# delays through the same gates, at the three corners of naive_cel.toml
.PHONY: delay2-crosscheck
delay2-crosscheck:
	@mkdir -p build/crosscheck
	set -o pipefail; tclsh char/delay2.tcl build/signoff/naive_cel/spec/values.csv \
	  build/extracted/NAIVE_CEL.spice 2>&1 | tee build/crosscheck/delay2.txt

# STUDY
# Reruns the environment bench over a grid of d on the netlists of the last
# signoff runs and writes the page, its plot and the sweep into build/study.
# After a run that moves the figures, copy naive_cel.md and naive_cel.svg into
# doc/studies.
STUDY_RUN ?= make check at commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

.PHONY: study
study:
	tclsh study/naive_cel.tcl build/study "$(STUDY_RUN)"

# Copies the rebuilt views over the committed ones.
views: all
	cp build/views/lef/*.lef views/lef/
	mkdir -p views/lib views/verilog doc/datasheets
	cp $(LIBS) views/lib/
	cp build/views/verilog/*.v views/verilog/
	cp build/views/doc/*.md build/views/doc/*.svg doc/datasheets/

# CHECKS
test:
	tclsh tests/run.tcl

# Each configuration is run whole, and both must end in PASS or OPEN.
CONFIGS := birch naive_cel

signoff: all naive
	@mkdir -p build/log
	status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

# Each stage is timed into build/stages.txt, which CI prints.
STAGE = start=$$(date +%s); $(2); status=$$?; \
  echo "$(1) $$(( $$(date +%s) - start )) s" >> build/stages.txt; exit $$status

check:
	@mkdir -p build && rm -f build/stages.txt
	@$(call STAGE,tests,$(MAKE) --no-print-directory test)
	@$(call STAGE,cells,$(MAKE) --no-print-directory schematics layouts lef)
	@$(call STAGE,characterisation,$(MAKE) --no-print-directory liberty verilog datasheets crosscheck)
	@$(call STAGE,block,$(MAKE) --no-print-directory block naive)
	@$(call STAGE,sizing,$(MAKE) --no-print-directory sizing)
	@$(call STAGE,signoff,$(MAKE) --no-print-directory signoff)
	@$(call STAGE,crosscheck,$(MAKE) --no-print-directory energy-crosscheck droop-crosscheck delay2-crosscheck)
	@$(call STAGE,study,$(MAKE) --no-print-directory study)

clean:
	rm -rf build
