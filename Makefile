# ---------------------------------------------------------------------------
# Makefile      Mimga flow, sign-off and tests
# ---------------------------------------------------------------------------

PDK     ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS   := $(shell tclsh layout/list.tcl)
SOURCES := $(wildcard mimga/*.tcl) layout/cells.tcl layout/build.tcl

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif

export PDK PDK_ROOT

.PHONY: all layouts netlists signoff test clean
.DELETE_ON_ERROR:

all: signoff

# ---------------------------------------------------------------------------
# Layouts and netlists
# ---------------------------------------------------------------------------

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	MIMGA_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl \
		</dev/null >build/log/$*.magic.log 2>&1 || { cat build/log/$*.magic.log; exit 1; }
	@grep "^built $*" build/log/$*.magic.log

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: $(SOURCES) $(wildcard xschem/*.sch) xschem/xschemrc xschem/netlist.tcl
	tclsh xschem/netlist.tcl $*

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: layouts netlists
	signoff run signoff/mimga.toml

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
