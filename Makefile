SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gebq_bias gebq_ota gebq_xbuf gebq_zbuf gebq_rstring gebq_cbank
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIG := signoff/gebq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac thd noise power loop startup startup_fast mode overload release prnoise string
REPORTS := build/reports

.PHONY: all netlists layout core typ corners mc model osdi datasheet test clean schematic-plots FORCE
all: netlists

netlists: $(NETLISTS) build/xschem/gebq_ccii.spice

# the core's schematic for LVS and extraction: its four leaves and the level above
CORE_LEAVES := $(addprefix build/xschem/,$(addsuffix .spice,gebq_bias gebq_ota gebq_xbuf gebq_zbuf))
build/xschem/gebq_ccii.spice: $(CORE_LEAVES) cells/gebq_ccii.spice
	cat $^ > $@

# DRAWN CORE
# The script writes the cell and its generated subcells into build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/gebq_ccii.gds

build/layout/gebq_ccii.gds: layout/gebq_ccii.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

doc/gebq_ccii.png: build/layout/gebq_ccii.gds scripts/gebq_ccii_png.py
	$(PYTHON_EXE) scripts/gebq_ccii_png.py

core: netlists layout
	signoff run signoff/gebq_ccii.toml

# BEHAVIOURAL MODEL
OSDI := build/models/gebq_ccii.osdi
osdi: $(OSDI)

$(OSDI): models/gebq_ccii.va
	@mkdir -p build/models
	openvaf $< -o $@
	@test -s $@

# make model: the model bench at every corner into build/model, then the long
# records through the cards that it fitted there
MODEL_RUNS := build/model
model: netlists layout $(OSDI)
	@mkdir -p $(REPORTS)
	@$(call RECORD,$(CONFIG) model --out $(MODEL_RUNS),$(REPORTS)/model_bench.log)
	$(MAKE) -j3 model-records MODEL_FITS=$(MODEL_RUNS)/spec/model

# MODEL RECORDS
# Each corner runs its records through the Verilog-A model on one ngspice
# process, so make -j runs the corners side by side. A corner's run exits 1
# when one of its records failed; the target then only asks that it wrote its
# summary, and the summary step fails on any FAILED line or missing summary.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_FITS ?= $(MODEL_RUNS)/spec/model
MODEL_REPORTS := $(REPORTS)/model

.PHONY: model-records
model-records: $(addprefix $(MODEL_REPORTS)/,$(addsuffix /summary.log,$(MODEL_CORNERS)))
	@status=0; tclsh scripts/records.tcl summary $(MODEL_REPORTS) $(MODEL_CORNERS) \
	  > $(REPORTS)/model.log || status=$$?; cat $(REPORTS)/model.log; exit $$status

$(MODEL_REPORTS)/%/summary.log: $(OSDI) FORCE
	tclsh scripts/records.tcl corner $* $(MODEL_FITS) $(MODEL_REPORTS) || test -s $@

# xschem needs ~/.xschem, and runs started together need the memory undo
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

# SCHEMATIC PLOTS
# xschem writes SVG without a display but not PNG, so the SVG is rasterised on
# white and cut to 16 colours to keep each image small.
PLOTS := $(addprefix doc/schematics/,$(addsuffix .png,$(LEAVES)))
schematic-plots: $(PLOTS)

doc/schematics/%.png: cells/%.sch scripts/schematic_plot.tcl
	@mkdir -p build/schematics doc/schematics $(HOME)/.xschem
	@command -v rsvg-convert > /dev/null || apt-get install -y --no-install-recommends librsvg2-bin
	@command -v pngquant > /dev/null || apt-get install -y --no-install-recommends pngquant
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory; set plot_svg build/schematics/$*.svg' \
	  --script scripts/schematic_plot.tcl $< < /dev/null
	rsvg-convert --background-color white -o build/schematics/$*.png build/schematics/$*.svg
	pngquant --force --speed 1 --strip --output $@ 16 build/schematics/$*.png

# CORNERS AND MISMATCH
# signoff sim runs every corner of a bench; each bench has its own folder, so
# make -j runs the benches side by side. signoff sim exits 1 on a missed row
# as well as on a run that gave no figure, so a missed row is recorded and a
# run with no figure, or any other exit status, fails the target.
CORNER_LOGS := $(addprefix $(REPORTS)/corners/,$(addsuffix .log,$(BENCHES) offset))
RECORD = status=0; signoff sim $(1) > $(2) || status=$$?; cat $(2); \
  test $$status -le 1 && ! grep -qE 'not measured|gave no value' $(2)

corners: $(CORNER_LOGS)
	cat $(CORNER_LOGS) > $(REPORTS)/corners.log

$(REPORTS)/corners/offset.log: netlists layout FORCE
	@mkdir -p $(REPORTS)/corners
	@$(call RECORD,$(CONFIG) offset --samples 0,$@)

$(REPORTS)/corners/%.log: netlists layout FORCE
	@mkdir -p $(REPORTS)/corners
	@$(call RECORD,$(CONFIG) $*,$@)

FORCE:

mc: netlists layout
	@mkdir -p $(REPORTS)
	@$(call RECORD,$(CONFIG) offset --corner tt,$(REPORTS)/mc.log)

typ: netlists layout
	@mkdir -p $(REPORTS)
	@$(call RECORD,$(CONFIG) ac --corner tt,$(REPORTS)/typ.log)

# DATASHEET
# Each bench runs into its own folder under build/datasheet with SIM_CORES
# cores, one bench after another, so make datasheet is run without -j. A run
# that fails loses its values.csv, so the next make runs it again. The
# responses and THD records come from make model.
DATASHEET := build/datasheet
SIM_CORES ?= 3
CHANNEL_INPUTS := $(NETLISTS) build/xschem/gebq_ccii.spice build/layout/gebq_ccii.gds cells/gebq_channel.spice \
  signoff/gebq.limits.toml scripts/measure.tcl
DATASHEET_SIM = mkdir -p $(DATASHEET); \
  ( $(call RECORD,$(CONFIG) $(1) -j $(SIM_CORES) --out $(DATASHEET)/$(1) $(2),$(DATASHEET)/$(1).log) ) \
  || { rm -f $(DATASHEET)/$(1)/spec/values.csv; exit 1; }
DATASHEET_RUNS := $(addprefix $(DATASHEET)/,$(addsuffix /spec/values.csv,thd noise offset startup))

datasheet: $(DATASHEET_RUNS) model doc/gebq_ccii.png
	command -v gnuplot > /dev/null || apt-get install -y --no-install-recommends gnuplot-nox \
	  || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh scripts/datasheet.tcl

$(DATASHEET)/offset/spec/values.csv: $(CHANNEL_INPUTS) benches/offset.sp
	@$(call DATASHEET_SIM,offset,--corner tt)

$(DATASHEET)/%/spec/values.csv: $(CHANNEL_INPUTS) benches/%.sp
	@$(call DATASHEET_SIM,$*)

$(DATASHEET)/thd/spec/values.csv: scripts/thd_post.tcl

# TESTS AND SIGN-OFF
test: netlists layout $(OSDI)
	tclsh tests/all.tcl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
