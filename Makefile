# ==============================================================================
# Makefile   Generation, layout and sign-off of the downconverter
# ==============================================================================

DESIGN     ?= reference
DESIGN_FILE = $(firstword $(wildcard designs/$(DESIGN).tcl tests/cases/$(DESIGN).tcl) designs/$(DESIGN).tcl)
ifeq ($(wildcard $(DESIGN_FILE)),)
$(error no design point $(DESIGN): neither designs/$(DESIGN).tcl nor tests/cases/$(DESIGN).tcl exists (designs/ holds $(basename $(notdir $(wildcard designs/*.tcl)))))
endif
BUILD      := build/$(DESIGN)
PYTHON_EXE ?= python3
TCLSH      := tclsh
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS    := signoff/downconverter.toml
SIGNOFF    ?= signoff
SUITE      ?= $(TCLSH) spaq/tests/all.tcl
CHECK_SIGN ?= $(TCLSH) spaq/spaq.tcl check-sign
CHECK_GUARD ?= $(TCLSH) spaq/spaq.tcl check-guard --top $(BUILD)/layout/downconverter.mag
SIGNOFF_LOGS ?= build/signoff
LEAVES     := unit_rppd unit_cmim unit_cmim_rf hbt_quad hbt_pair emitter_follower hv_mirror
NETWORKS   := rf_polyphase lo_polyphase
MIXER      := multiplier bias first_buffer output_buffer
TILED      := $(NETWORKS) $(MIXER)
BLOCKS     := if_polyphase $(TILED)
TOP        := downconverter
SPAQ       := $(wildcard spaq/*.tcl)

.PHONY: all generate cells layout predict test unit check-guard sim signoff standin clean

all: layout predict

# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

generate: $(BUILD)/sizing.tcl

$(BUILD)/sizing.tcl: $(DESIGN_FILE) $(SPAQ)
	$(TCLSH) spaq/spaq.tcl generate $(DESIGN_FILE)

predict: $(BUILD)/sizing.tcl
	$(TCLSH) spaq/spaq.tcl predict $(DESIGN)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

cells: $(LEAVES:%=build/cells/%.gds)

build/cells/%.gds: cells/%.mag spaq/write_gds.tcl spaq/extblock.py
	@mkdir -p build/cells
	rm -f $@
	GDS_CELL=$* GDS_PATH=cells GDS_FILE=$@ $(MAGIC) spaq/write_gds.tcl < /dev/null > build/cells/$*.log 2>&1
	$(PYTHON_EXE) spaq/extblock.py $@

layout: cells $(BLOCKS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(TOP).gds

# Magic saves the filter even when a child cell could not be read, so its
# log and the units of the .mag are checked against the sizing. Its input is
# /dev/null so that a script error ends Magic instead of waiting at a prompt.
$(BUILD)/layout/if_polyphase.mag: $(BUILD)/sizing.tcl $(LEAVES:%=cells/%.mag) spaq/if_layout_check.tcl
	rm -f $@
	(cd $(BUILD)/layout && $(MAGIC) if_polyphase.tcl < /dev/null > if_polyphase.log 2>&1) \
		|| { tail -20 $(BUILD)/layout/if_polyphase.log; rm -f $@; exit 1; }
	$(TCLSH) spaq/spaq.tcl check-layout $(DESIGN) || { rm -f $@; exit 1; }

# RF and LO networks, multiplier and bias, from the scripts that generate
# writes beside the filter's. Magic's log names hv_mirror, so an error is
# matched with its first letter.
$(TILED:%=$(BUILD)/layout/%.mag): $(BUILD)/layout/%.mag: $(BUILD)/sizing.tcl $(LEAVES:%=cells/%.mag)
	rm -f $@
	(cd $(BUILD)/layout && $(MAGIC) $*.tcl < /dev/null > $*.log 2>&1) \
		|| { tail -20 $(BUILD)/layout/$*.log; rm -f $@; exit 1; }
	@if grep -m 5 -e "couldn't be read" -e "[Ee]rror" $(BUILD)/layout/$*.log; then \
		echo "$(BUILD)/layout/$*.log: Magic could not tile $*"; rm -f $@; exit 1; \
	fi

# The top cell, placed and routed from the blocks' tiled cells
$(BUILD)/layout/$(TOP).mag: $(BLOCKS:%=$(BUILD)/layout/%.mag)
	rm -f $@
	(cd $(BUILD)/layout && $(MAGIC) $(TOP).tcl < /dev/null > $(TOP).log 2>&1) \
		|| { tail -20 $(BUILD)/layout/$(TOP).log; rm -f $@; exit 1; }
	@if grep -m 5 -e "couldn't be read" -e "[Ee]rror" $(BUILD)/layout/$(TOP).log; then \
		echo "$(BUILD)/layout/$(TOP).log: Magic could not tile $(TOP)"; rm -f $@; exit 1; \
	fi

# GDS of the filter, the networks, the multiplier, the bias, the buffers
# and the top
$(BLOCKS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/$(TOP).gds: $(BUILD)/gds/%.gds: $(BUILD)/layout/%.mag spaq/write_gds.tcl spaq/extblock.py
	@mkdir -p $(BUILD)/gds
	rm -f $@
	GDS_CELL=$* GDS_PATH=$(BUILD)/layout:cells GDS_FILE=$@ \
		$(MAGIC) spaq/write_gds.tcl < /dev/null > $(BUILD)/gds/$*.log 2>&1
	@if grep -m 5 -e "couldn't be read" -e "format error" $(BUILD)/gds/$*.log; then \
		echo "$(BUILD)/gds/$*.log: Magic could not read a cell of $*"; rm -f $@; exit 1; \
	fi
	$(PYTHON_EXE) spaq/extblock.py $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The suite and every configuration run even when one of them fails. The
# sign-off's output is printed after the project's own checks, so that its
# verdict is the last line.
test: all
	@status=0; \
	$(SUITE) || status=1; \
	mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	$(CHECK_SIGN) || status=1; \
	$(CHECK_GUARD) || status=1; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

unit: $(BUILD)/sizing.tcl
	$(TCLSH) spaq/tests/all.tcl

check-guard: layout
	$(TCLSH) spaq/spaq.tcl check-guard
	$(CHECK_GUARD)

sim: all
	$(SIGNOFF) sim signoff/downconverter.toml -D design=$(DESIGN) $(BENCH)

# Sign-off of the design point into a run folder of its own, then the
# report of its predictions beside the run's figures
signoff: all
	$(SIGNOFF) run signoff/downconverter.toml -D design=$(DESIGN) --out build/signoff/point_$(DESIGN)
	$(TCLSH) spaq/spaq.tcl report $(DESIGN) build/signoff/point_$(DESIGN)

# Stand-in of the extracted downconverter: the schematic top with the blocks
# of the last sign-off run's extraction, one at a time and all together.
# A study, not a bench of the sign-off. Each deck runs on one core, and only
# the decks just written are run (STANDIN_OPTIONS as in spaq help).
STANDIN_RUN     ?= build/signoff/downconverter
STANDIN_OPTIONS ?=
JOBS            ?= 1
standin: $(BUILD)/sizing.tcl
	$(TCLSH) spaq/spaq.tcl standin $(STANDIN_OPTIONS) $(DESIGN_FILE) $(STANDIN_RUN) > $(BUILD)/standin.txt \
		|| { cat $(BUILD)/standin.txt; exit 1; }
	cat $(BUILD)/standin.txt
	sed -n 's|^spaq: wrote \(.*\)/standin.sp.*|\1|p' $(BUILD)/standin.txt | xargs -P $(JOBS) -I{} sh -c \
		'cd {} && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b standin.sp > standin.log 2>&1'
	@sed -n 's|^spaq: wrote \(.*\)/standin.sp.*|\1/standin.log|p' $(BUILD)/standin.txt \
		| xargs grep -H -E '^(gain_db|image_gain_db|irr_db|rf_i_db|lo_i_v) ='

clean:
	rm -rf build
