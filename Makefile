# ==========================================================================
#  Makefile -- builds, tests and signs off the Ivdo cells
# ==========================================================================

# The one default kit location, taken when PDK_ROOT is unset or empty.
# Every tool make starts reads PDK_ROOT from the environment it exports.
ifeq ($(strip $(PDK_ROOT)),)
PDK_ROOT := /opt/pdk
endif
export PDK_ROOT
KIT_TECH := $(PDK_ROOT)/sky130A/libs.tech
MAGICRC  := $(KIT_TECH)/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

# cell list of the size file; a size reader error or an empty list stops
# every goal that builds
LISTED   := $(shell tclsh cells/list_cells.tcl 2>&1)
LISTING  := $(.SHELLSTATUS)
CELLS    := $(if $(filter 0,$(LISTING)),$(LISTED))
ifneq ($(filter-out clean pending kit,$(or $(MAKECMDGOALS),all)),)
ifneq ($(LISTING),0)
$(error $(LISTED))
endif
ifeq ($(strip $(CELLS)),)
$(error cells/list_cells.tcl lists no cell)
endif
endif
# schematics that only the circuit studies measure; they are written and
# compared with the committed ones, never drawn
STUDY    := $(if $(filter 0,$(LISTING)),$(shell tclsh cells/list_cells.tcl -study))
SOURCES  := cells/sizes.tcl cells/sizes_reader.tcl layout/lib/rules.tcl
LAYOUT   := $(wildcard layout/*.tcl layout/lib/*.tcl)
CHAR     := $(wildcard char/*.tcl) sim/ngspice.tcl sim/session.tcl sim/corners.tcl cells/kit.tcl
CORNERS  := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBS     := $(CORNERS:%=build/lib/ivdo__%.lib)

# kit cells of the study benches: the clock driver and the reference OR8
KIT_CELLS := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or2_1

# stage timer: prints the wall time of one recipe line
timed = start=$$(date +%s%N); $(2); status=$$?; \
	echo "stage $(1): $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; exit $$status

.PHONY: all kit schematic layout extract lib verilog views unit signoff test pending study clean
.DELETE_ON_ERROR:

all: schematic layout lib verilog

# kit check
kit:
	@test -d "$(KIT_TECH)" || { echo "kit: $(KIT_TECH) not found; is PDK_ROOT right?"; exit 1; }
	@echo "kit: sky130A under $(PDK_ROOT)"

schematic: $(CELLS:%=build/cells/%.spice) $(STUDY:%=build/cells/%.spice)

build/cells/%.spice: cells/schematic.tcl $(SOURCES)
	tclsh cells/schematic.tcl build/cells $*

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT) $(SOURCES)
	IVDO_CELLS=$* $(MAGIC) layout/build.tcl

extract: $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)

build/extracted/ivdo__%.spice: build/gds/ivdo__%.gds cells/ivdo__%.spice
	signoff extract signoff/ivdo.toml ivdo__$*

build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/ivdo.toml sky130_fd_sc_hd__$*

# one characterisation run writes the Liberty of every corner
lib: $(LIBS)

$(LIBS) &: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/gds/%.gds) $(CHAR)
	tclsh char/run.tcl -cells "$(CELLS)" -corners "$(CORNERS)"

verilog: $(CELLS:%=build/cells/%.v)

# one run writes the model of every cell in the Liberty
$(CELLS:%=build/cells/%.v) &: build/lib/ivdo__tt_025C_1v80.lib char/verilog.tcl char/liberty_reader.tcl
	tclsh char/verilog.tcl $< build/cells

# copies the rebuilt views over the committed ones
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(CELLS:%=build/cells/%.spice) $(STUDY:%=build/cells/%.spice) cells/
	mkdir -p lib
	cp $(LIBS) lib/
	cp $(CELLS:%=build/cells/%.v) cells/

unit:
	@$(call timed,unit tests,tclsh tests/run.tcl)

# fom of dfd_or8 against fd_or8 from the figures that signoff printed
signoff: all
	@$(call timed,signoff run,signoff run signoff/ivdo.toml)
	@tclsh bench/fom.tcl build/signoff/ivdo/spec/values.csv

# The unit tests come after characterisation, because two of them check
# the built Liberty against ngspice.
test: pending
	@$(call timed,schematic,$(MAKE) --no-print-directory schematic)
	@$(call timed,layout,$(MAKE) --no-print-directory layout)
	@$(call timed,extract,$(MAKE) --no-print-directory extract)
	@$(call timed,characterisation,$(MAKE) --no-print-directory lib)
	@$(call timed,verilog,$(MAKE) --no-print-directory verilog)
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory signoff

# the dfd circuit study: every variant of bench/dfd_variants.tcl at tt,
# ss, ff_100C_1v95, fs and sf on its schematic, beside fd_or8 extracted;
# its table is build/study/table.txt (not run by make test)
STUDY_JOBS ?= 4
study: schematic build/extracted/ivdo__fd_or8_1.spice build/extracted/sky130_fd_sc_hd__clkbuf_4.spice
	tclsh bench/dfd_study.tcl -out build/study -jobs $(STUDY_JOBS)

pending:
	@echo "signoff/pending: open items"
	@cat signoff/pending

clean:
	rm -rf build
