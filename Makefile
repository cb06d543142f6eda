SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := csa comparator precharge cds readout
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/pixel.toml
BENCHES := cycle gain noise linearity pedestal swpt settle loop
CORNERS := typ slow slow_cold fast
CORNER ?= typ
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := csa cds readout precharge comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds) build/layout/pixel.gds
DRAWN_CONFIGS := $(DRAWN) pixel_drawn
MODEL := build/model/frames
MODEL_SOURCES := model/pixel.sv model/frames_tb.sv rtl/sequencer.sv
MODEL_RUN ?= build/signoff/pixel
MODEL_PARAMETERS = $(MODEL_RUN)/spec/model/$(CORNER)/parameters.txt

# settings refused before anything is built: the corner must be one of the configuration's,
# and supply and temperature must lie within the specified ranges
VDD_LIMITS := 3.0 3.6
TEMP_LIMITS := -20 60
CORNER_GOALS := corners model model-transfer model-sequence
SUPPLY_GOALS := corners

# yes for a decimal number from the first limit to the second
within = $(shell awk -v low=$(word 1,$(2)) -v high=$(word 2,$(2)) 'BEGIN { value = ARGV[1]; \
	number = value ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)$$/; \
	print (number && value + 0 >= low && value + 0 <= high) ? "yes" : "no" }' '$(1)')

ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
ifneq ($(words $(CORNER)) $(words $(filter $(CORNERS),$(CORNER))),1 1)
$(error CORNER=$(CORNER) is not a corner of $(CONFIG), use one of $(CORNERS))
endif
endif

ifneq ($(filter $(SUPPLY_GOALS),$(MAKECMDGOALS)),)
ifneq ($(VDD),)
ifneq ($(call within,$(VDD),$(VDD_LIMITS)),yes)
$(error VDD=$(VDD) is not a supply from $(word 1,$(VDD_LIMITS)) to $(word 2,$(VDD_LIMITS)) V)
endif
endif
ifneq ($(TEMP),)
ifneq ($(call within,$(TEMP),$(TEMP_LIMITS)),yes)
$(error TEMP=$(TEMP) is not a temperature from $(word 1,$(TEMP_LIMITS)) to $(word 2,$(TEMP_LIMITS)) C)
endif
endif
endif

.PHONY: all netlists layout lvs pex wires typ corners crossings mc noise-check model model-transfer model-sequence sequencer flow datasheet test check clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# the tile reads the blocks' GDS files
build/layout/pixel.gds: $(DRAWN:%=build/layout/%.gds)

# helpers that csa and readout share
build/layout/csa.gds build/layout/readout.gds: layout/draw.tcl

# each script draws its cell and writes CELL.gds in the folder it runs in
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/$*.log)"; exit 1; }

lvs: netlists layout
	@for config in $(DRAWN_CONFIGS); do signoff run signoff/$$config.toml --only drc,lvs || exit 1; done

pex: netlists layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/pixel_drawn.toml pixel

# the wire loads between blocks that the model's block runs share, from the tile's extraction
wires: pex
	tclsh scripts/wires.tcl build/extracted cells/wires.sp

typ: netlists layout
	signoff sim $(CONFIG) cycle --corner typ

corners: netlists layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

crossings: netlists layout
	signoff sim signoff/crossings/pixel.toml $(BENCHES) --corner ss_cold_high,ff_hot_low,ss_bcs,ff_wcs --samples 0

mc: netlists layout
	signoff sim $(CONFIG) swpt pedestal cycle --corner slow --samples 30

# the two-phase noise estimate against a seeded transient of the input device's channel noise
noise-check: netlists layout
	signoff sim signoff/noise_check/pixel.toml noise_check --corner typ

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wall -Wno-UNUSEDSIGNAL --top-module frames_tb -Mdir build/model/obj -o ../frames $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# block runs at the corner give the parameters, then model and transistors are compared
model: netlists layout $(MODEL)
	signoff sim $(CONFIG) model --corner $(CORNER)

# long records from the parameters that a model run took at the corner: by default the last
# whole run (make check), or MODEL_RUN=build/signoff/pixel.sim.model after make model
model-transfer model-sequence: $(MODEL)
	@test -s $(MODEL_PARAMETERS) || { echo "$(MODEL_PARAMETERS) is missing: run make check, or make model and give MODEL_RUN"; exit 1; }
	tclsh scripts/model_records.tcl $(@:model-%=%) $(MODEL_PARAMETERS) build/model

# the sequencer's testbench and reset test in Icarus, and the stock flow at slow and fast
sequencer:
	tclsh scripts/seq_sim.tcl build/sequencer

flow:
	tclsh scripts/seq_flow.tcl build/flow

# collects what make check and the model records left in build/
datasheet:
	tclsh scripts/datasheet.tcl

test: $(MODEL)
	tclsh tests/all.tcl

check: netlists layout $(MODEL) test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	$(MAKE) --no-print-directory model-transfer model-sequence CORNER=typ
	$(MAKE) --no-print-directory datasheet
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
