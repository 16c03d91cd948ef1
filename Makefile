SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := gebq_bias gebq_ota gebq_xbuf gebq_zbuf gebq_rstring gebq_cbank
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIG := signoff/gebq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac thd noise power loop startup mode string
CORNERS := tt ss_cold ff_hot
REPORTS := build/reports

.PHONY: all netlists typ corners mc test clean
all: netlists

netlists: $(NETLISTS)

# xschem needs ~/.xschem, and runs started together need the memory undo
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

# TYPICAL CHANNEL
typ: netlists
	@mkdir -p $(REPORTS)
	signoff sim $(CONFIG) ac --corner tt | tee $(REPORTS)/typ.log

# CORNERS AND MISMATCH
# Results are recorded whether met or not; signoff itself fails on a run that breaks.
corners: netlists
	@mkdir -p $(REPORTS)
	@rm -f $(REPORTS)/corners.log
	for bench in $(BENCHES); do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner | tee -a $(REPORTS)/corners.log || exit 1; \
	  done; \
	done
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 0 | tee -a $(REPORTS)/corners.log || exit 1; \
	done

mc: netlists
	@mkdir -p $(REPORTS)
	signoff sim $(CONFIG) offset --corner tt | tee $(REPORTS)/mc.log

# TESTS AND SIGN-OFF
test: netlists
	tclsh tests/all.tcl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
