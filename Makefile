SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gebq_bias gebq_ota gebq_xbuf gebq_zbuf gebq_rstring gebq_cbank
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIG := signoff/gebq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac thd noise power loop startup mode string
REPORTS := build/reports

.PHONY: all netlists typ corners mc test clean FORCE
all: netlists

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and runs started together need the memory undo
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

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

$(REPORTS)/corners/offset.log: $(NETLISTS) FORCE
	@mkdir -p $(REPORTS)/corners
	@$(call RECORD,$(CONFIG) offset --samples 0,$@)

$(REPORTS)/corners/%.log: $(NETLISTS) FORCE
	@mkdir -p $(REPORTS)/corners
	@$(call RECORD,$(CONFIG) $*,$@)

FORCE:

mc: netlists
	@mkdir -p $(REPORTS)
	@$(call RECORD,$(CONFIG) offset --corner tt,$(REPORTS)/mc.log)

typ: netlists
	@mkdir -p $(REPORTS)
	@$(call RECORD,$(CONFIG) ac --corner tt,$(REPORTS)/typ.log)

# TESTS AND SIGN-OFF
test: netlists
	tclsh tests/all.tcl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
