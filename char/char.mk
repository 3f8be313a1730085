# Characterisation, Liberty and Verilog

SIGNOFF ?= signoff
TCLSH ?= tclsh
export PDK_ROOT

CHAR_COMMON := tcl/files.tcl $(addprefix char/,common.tcl config.tcl corners.tcl cells.tcl logic.tcl)
CHAR_SIMULATION := $(CHAR_COMMON) $(addprefix char/,measure.tcl deck.tcl pool.tcl characterise.tcl)
CHAR_WRITERS := $(CHAR_COMMON) $(addprefix char/,lef.tcl libparse.tcl liberty.tcl libcheck.tcl verilog.tcl)
CHAR_ROWS := core ladder high

# Ask the configuration of row kind $(2) for its corners or its Liberty files
# ($(1) is -corners or -libs). A failed query stops make, because an empty
# list would quietly build nothing.
char_query = $(strip $(shell $(TCLSH) char/corners.tcl $(1) $(2)))$(if \
  $(filter 0,$(.SHELLSTATUS)),,$(error char/corners.tcl $(1) $(2) failed))

# Extract, characterise and write the Liberty files of one row kind ($(1))
# with its cells ($(2)); every corner of its configuration runs in one pool
# of workers
define library_rules
CHAR_LIBS_$(1) := $$(addprefix build/lib/,$$(call char_query,-libs,$(1)))
CHAR_RESULTS_$(1) := $$(patsubst %,build/char/results/$(1)_%.tcl,$$(call char_query,-corners,$(1)))

build/char/extracted_$(1).stamp: $(2:%=build/gds/%.gds) $(wildcard cells/*/*.cdl) signoff/plest_$(1).toml
	@mkdir -p build/char
	$$(SIGNOFF) extract signoff/plest_$(1).toml
	@touch $$@
$(2:%=build/extracted/%.spice): build/char/extracted_$(1).stamp

$$(CHAR_RESULTS_$(1)) &: build/char/extracted_$(1).stamp $$(CHAR_SIMULATION)
	$$(TCLSH) char/characterise.tcl -row $(1)

$$(CHAR_LIBS_$(1)) &: $$(CHAR_RESULTS_$(1)) build/lef/plest_$(1).lef $$(CHAR_WRITERS)
	$$(TCLSH) char/liberty.tcl -row $(1)
	$$(TCLSH) char/libcheck.tcl $$(CHAR_LIBS_$(1))
endef
$(eval $(call library_rules,core,$(CORE_CELLS)))
$(eval $(call library_rules,ladder,$(LADDER_CELLS)))
$(eval $(call library_rules,high,$(HIGH_CELLS)))

.PHONY: liberty
liberty: $(foreach row,$(CHAR_ROWS),$(CHAR_LIBS_$(row))) build/verilog/plest.v

build/verilog/plest.v: $(foreach row,$(CHAR_ROWS),$(CHAR_LIBS_$(row))) $(wildcard cells/*/*.v) $(CHAR_WRITERS)
	$(TCLSH) char/verilog.tcl -kinds "$(CHAR_ROWS)"
