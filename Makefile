SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := csa comparator precharge cds readout
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/pixel.toml
BENCHES := cycle gain noise linearity pedestal swpt settle loop
CORNERS := typ slow slow_cold fast
CORNER ?= typ

.PHONY: all netlists typ corners mc test check clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

typ: netlists
	signoff sim $(CONFIG) cycle --corner typ

corners: netlists
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

mc: netlists
	signoff sim $(CONFIG) swpt --corner slow --samples 30

test:
	tclsh tests/all.tcl

check: netlists test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
