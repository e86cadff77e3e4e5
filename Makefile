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

.PHONY: all sizing path study iip3-step iip3-fine droop-step droop-lo layouts netlists decks build signoff test clean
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

build/gds/fe_path.gds build/netlist/fe_path.spice: $(PATH_SIZING)

build/extracted/fe_path.spice: build/gds/fe_path.gds build/netlist/fe_path.spice signoff/mimga.toml
	signoff extract signoff/mimga.toml fe_path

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
decks: $(BENCHES:%=build/decks/%.spice) build/decks/sampler_lo50.spice $(DROOP_DECKS)

build/decks/%.spice: xschem/tb_%.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl $*

# The sampler deck takes its drive and clocks from the path sizing; its
# 50 MHz variant serves the swing test
SAMPLER_DECKS := build/decks/sampler.spice build/decks/sampler_lo50.spice

$(SAMPLER_DECKS): benches/sampler_deck.tcl benches/clocks.tcl sizing/path.tcl $(PATH_SIZING)

build/decks/sampler_lo50.spice: xschem/tb_sampler.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl sampler -as sampler_lo50 -options "-f_lo 50e6"

# The droop deck takes its step from the committed step study and
# discards one period; its variants for the bench tests (250 MHz LO, no
# dump) discard none, to halve their time
DROOP_DECKS := build/decks/droop.spice build/decks/droop_lo250.spice build/decks/droop_td0.spice

$(DROOP_DECKS): benches/droop_deck.tcl benches/sampler_deck.tcl benches/clocks.tcl sizing/path.tcl \
	sizing/droop_step.tcl sizing/droop_step.txt $(PATH_SIZING)

build/decks/droop_lo250.spice: xschem/tb_droop.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl droop -as droop_lo250 -options "-f_lo 250e6 -discard 0"

build/decks/droop_td0.spice: xschem/tb_droop.sch $(SOURCES) $(wildcard xschem/*.sym) xschem/xschemrc xschem/deck.tcl
	tclsh xschem/deck.tcl droop -as droop_td0 -options "-t_d 0 -read handover -discard 0"

# The droop bench's step study and its LO range, run outside CI for the
# study table and the sizing study
DROOP_STEPS := $(shell tclsh sizing/droop_step.tcl settings)

droop-step: $(DROOP_STEPS:%=build/study/droop_step/s%/spec/droop/tt_skew_0.0/post.log)
	tclsh sizing/droop_step.tcl table | tee build/study/droop_step/table.txt

build/study/droop_step/s%/spec/droop/tt_skew_0.0/post.log: xschem/tb_droop.sch benches/droop_deck.tcl benches/droop_post.tcl \
		build/extracted/fe_path.spice $(PATH_REPORT)
	tclsh sizing/droop_step.tcl run $*

droop-lo: build/decks/droop.spice build/extracted/fe_path.spice $(PATH_REPORT)
	tclsh sizing/droop_lo.tcl run
	tclsh sizing/droop_lo.tcl table | tee build/study/droop_lo/table.txt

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

test: $(SIZING) $(EXTRACTED) $(PATH_REPORT) $(SAMPLER_DECKS) $(DROOP_DECKS) build/extracted/fe_path.spice
	tclsh tests/all.tcl

# Picture of the path block for the documents
.PHONY: fe-path-png
fe-path-png: build/gds/fe_path.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/gds/fe_path.gds doc/fe_path.png

clean:
	rm -rf build
