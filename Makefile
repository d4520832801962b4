# kiebit: primitives, benches and sign-off on sky130A

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# the library's characterised cells and the primitive instances of the blocks
SETS := $(wildcard primitives/*.toml blocks/*/*/*.toml)
SET_FOLDERS := primitives $(sort $(patsubst %/,%,$(dir $(wildcard blocks/*/*/*.toml))))
CELLS := $(basename $(notdir $(SETS)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCRIPTS := $(CELLS:%=build/tcl/%.tcl)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
# blocks laid out from a floorplan over the primitives' own cells
FLOORPLANS := $(wildcard blocks/*/*.floorplan.toml)
BLOCKS := $(notdir $(FLOORPLANS:.floorplan.toml=))
BLOCK_LAYOUTS := $(BLOCKS:%=build/gds/%.gds)
SOURCES := $(wildcard kiebit/*.py kiebit/*/*.py templates/*.j2 primitives/*.toml blocks/*/*/*.toml)

.PHONY: all venv netlists layouts checks test signoff twotone study opamp-study lna-study mc startup-plot pin-currents clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# netlists and Magic scripts of the primitives, then the block netlists
build/.generated: $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m kiebit.build $(SETS)
	$(PYTHON) -m kiebit.schematic
	touch $@

$(NETLISTS) $(SCRIPTS): build/.generated

netlists: build/.generated

# layouts; an empty GDS from a placement that failed stops the build
build/gds/%.gds: build/tcl/%.tcl
	@mkdir -p build/gds build/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/magic/$*.out 2>&1 < /dev/null \
	  || { tail -20 build/magic/$*.out; exit 1; }
	@test -s $@ && [ $$(stat -c %s $@) -gt 1000 ] \
	  || { echo "magic wrote no layout for $*"; tail -20 build/magic/$*.out; rm -f $@; exit 1; }

# a block's script reads the outlines of its primitives' GDS, so it is written after them
define BLOCK_SCRIPT
build/tcl/$(notdir $(1:.floorplan.toml=)).tcl: $(1) kiebit/layout/block.py $(LAYOUTS)
	$$(PYTHON) -m kiebit.layout.block $$< $$@
endef
$(foreach floorplan,$(FLOORPLANS),$(eval $(call BLOCK_SCRIPT,$(floorplan))))

# the in-amp stage places the op-amp block twice
build/tcl/lna_inamp.tcl: build/gds/lna_opamp.gds

layouts: $(LAYOUTS) $(BLOCK_LAYOUTS)

# each check picks the cells of its own kinds from their parameter sets, folder by folder,
# and every check runs even when one before it fails
CHECKS := centroid dummies rings pins
# a block's primitives are judged where it places them, with the sets of every folder
# beside its floorplan (blocks/lna/*/ for the lna blocks)
BLOCK_CHECKS := centroid dummies rings
block_folders = $(sort $(patsubst %/,%,$(dir $(wildcard $(dir $(1))*/*.toml))))

checks: $(LAYOUTS) $(BLOCK_LAYOUTS)
	status=0; \
	$(foreach folder,$(SET_FOLDERS),$(foreach check,$(CHECKS),\
	$(PYTHON) -m kiebit.checks.$(check) --primitives $(folder) --layouts build/gds || status=1; \
	))$(foreach floorplan,$(FLOORPLANS),$(foreach check,$(BLOCK_CHECKS),\
	$(PYTHON) -m kiebit.checks.$(check) --block build/gds/$(notdir $(floorplan:.floorplan.toml=)).gds \
	  $(foreach folder,$(call block_folders,$(floorplan)),--primitives $(folder)) || status=1; \
	))exit $$status

test: netlists layouts
	$(PYTHON) -m pytest -q
	$(MAKE) checks

# both configurations, even when the first fails
signoff: netlists layouts
	status=0; \
	signoff run signoff/primitives.toml || status=$$?; \
	signoff run signoff/lna.toml || status=$$?; \
	exit $$status

# two-tone IM3 at every corner; no row holds it, so signoff run leaves the bench out.
# The schematic is simulated until the front end has a layout.
twotone: netlists
	signoff sim signoff/lna.toml twotone --schematic

# cascade study, outside test and CI: three corners of about 3.5 minutes of ngspice each
STUDY_JOBS ?= 3

study: $(VENV)/.installed
	$(PYTHON) study/cascade/cascade.py --jobs $(STUDY_JOBS)

# op-amp and in-amp stage study: eight corners of five benches and eight crossings of one.
# OPAMP names an extracted netlist whose lna_opamp replaces the schematic's, for example
# make opamp-study OPAMP=build/extracted/lna_opamp.spice
OPAMP_JOBS ?= 8
OPAMP ?=

opamp-study: netlists
	OMP_NUM_THREADS=1 $(PYTHON) study/opamp/opamp.py --jobs $(OPAMP_JOBS) $(if $(OPAMP),--opamp $(OPAMP))

# front-end study: stage 1, coupling and bias at eighteen corners and crossings, 30 mismatch samples at tt
LNA_JOBS ?= 8

lna-study: netlists
	OMP_NUM_THREADS=1 $(PYTHON) study/lna/lna.py --jobs $(LNA_JOBS)

# front-end offset over 300 mismatch samples at tt, about 8 minutes on 8 cores, histogram in build/mc;
# the schematic is simulated until the front end has a layout
mc: netlists
	signoff sim signoff/lna.toml offset --schematic --corner tt --samples 300
	$(PYTHON) -m kiebit.montecarlo --samples 300

# front-end start-up figure for the design document at one corner
CORNER ?= ss_hot

startup-plot: netlists
	signoff sim signoff/lna.toml startup --schematic --corner $(CORNER)
	$(PYTHON) study/lna/startup_plot.py build/signoff/lna.sim.startup/spec/startup/$(CORNER) \
	  doc/figures/lna_startup_$(CORNER).svg

# DC current of every primitive pin of the front end at each corner, held to the currents its sets name.
# A run holds two copies of the front end (about 1.8 GB). The schematic is simulated until there is a layout.
CURRENTS_JOBS ?= 4

pin-currents: netlists
	$(PYTHON) -m kiebit.pincurrents deck
	signoff sim signoff/lna.toml currents --schematic -j $(CURRENTS_JOBS)
	$(PYTHON) -m kiebit.pincurrents check

clean:
	rm -rf build
