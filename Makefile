# ---------------------------------------------------------------------------
# Makefile      Mimga flow, sign-off and tests
# ---------------------------------------------------------------------------

PDK     ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS   := $(shell tclsh layout/list.tcl)
SIZING  := build/sizing/params.tcl
PATH_SIZING := build/sizing/path.tcl
PATH_REPORT := build/sizing/path_report.txt
SOURCES := $(wildcard mimga/*.tcl) $(wildcard layout/*.tcl) $(SIZING)
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
STUDY   := $(foreach form,L C,$(foreach corner,$(CORNERS),build/sizing/study/$(form)/$(corner)/result.tcl))

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set)
endif

export PDK PDK_ROOT

BENCHES := $(patsubst xschem/tb_%.sch,%,$(wildcard xschem/tb_*.sch))

.PHONY: all sizing path study iip3-step iip3-fine layouts netlists decks build signoff test clean
.DELETE_ON_ERROR:

all: signoff

# ---------------------------------------------------------------------------
# Sizing and the output-form study
# ---------------------------------------------------------------------------

sizing: $(SIZING)

path: $(PATH_REPORT)

$(SIZING): $(wildcard sizing/*.tcl) signoff/mimga.limits.toml
	@mkdir -p build/log
	tclsh sizing/sizing.tcl >build/log/sizing.log 2>&1 || { cat build/log/sizing.log; exit 1; }
	@tail -1 build/log/sizing.log

# The path sizing reads the extracted Gm stage, so it runs after the stage
# is built; its report reads the extracted mixer, which it sized
$(PATH_SIZING): sizing/path.tcl sizing/admittance.tcl sizing/equations.tcl sizing/kit.tcl \
		sizing/spec.tcl sizing/sweeps.tcl benches/clocks.tcl $(SIZING) build/extracted/gm_stage.spice
	@mkdir -p build/log
	tclsh sizing/path.tcl switches >build/log/path.log 2>&1 || { cat build/log/path.log; exit 1; }
	@tail -1 build/log/path.log

build/gds/mixer.gds build/netlist/mixer.spice: $(PATH_SIZING)

build/extracted/mixer.spice: build/gds/mixer.gds build/netlist/mixer.spice signoff/mimga.toml
	signoff extract signoff/mimga.toml mixer

build/gds/sampler.gds build/netlist/sampler.spice: $(PATH_SIZING)

build/extracted/sampler.spice: build/gds/sampler.gds build/netlist/sampler.spice signoff/mimga.toml
	signoff extract signoff/mimga.toml sampler

$(PATH_REPORT): $(PATH_SIZING) build/extracted/mixer.spice build/extracted/sampler.spice
	tclsh sizing/path.tcl report >build/log/path_report.log 2>&1 || { cat build/log/path_report.log; exit 1; }
	@tail -1 build/log/path_report.log

# The study runs about 30 two-tone transients; it is not part of the flow
study: $(STUDY)
	tclsh sizing/study.tcl table | tee build/sizing/study.txt

build/sizing/study/%/result.tcl: $(SIZING) sizing/study.tcl sizing/iip3.tcl
	tclsh sizing/study.tcl $(subst /, ,$*)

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

# Testbenches netlisted to plain ngspice decks
decks: $(BENCHES:%=build/decks/%.spice) build/decks/sampler_lo50.spice

build/decks/%.spice: xschem/tb_%.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl $*

# The sampler deck takes its drive and clocks from the path sizing; its
# 50 MHz variant serves the swing test
SAMPLER_DECKS := build/decks/sampler.spice build/decks/sampler_lo50.spice

$(SAMPLER_DECKS): benches/sampler_deck.tcl benches/clocks.tcl sizing/path.tcl $(PATH_SIZING)

build/decks/sampler_lo50.spice: xschem/tb_sampler.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl sampler -as sampler_lo50 -options "-f_lo 50e6"

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

build: layouts netlists decks $(PATH_REPORT)

signoff: build
	signoff run signoff/mimga.toml

# The tests characterise the extracted Gm stage
EXTRACTED := build/extracted/gm_stage.spice

$(EXTRACTED): build/gds/gm_stage.gds build/netlist/gm_stage.spice signoff/mimga.toml
	signoff extract signoff/mimga.toml gm_stage

# The iip3 bench's step study and its 10 ps form, run outside CI for the
# study table and the datasheet
STEP_TAGS := $(shell tclsh sizing/iip3_step.tcl tags)

iip3-step: $(STEP_TAGS:%=build/study/iip3_step/%/spec/values.csv)
	tclsh sizing/iip3_step.tcl table | tee build/study/iip3_step/table.txt

build/study/iip3_step/%/spec/values.csv: build/decks/iip3.spice $(EXTRACTED) sizing/iip3_step.tcl
	tclsh sizing/iip3_step.tcl run $*

iip3-fine: build/decks/iip3.spice $(EXTRACTED)
	tclsh sizing/iip3_step.tcl fine

test: $(SIZING) $(EXTRACTED) $(PATH_REPORT) $(SAMPLER_DECKS)
	tclsh tests/all.tcl

clean:
	rm -rf build
