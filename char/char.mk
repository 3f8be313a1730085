# Characterisation, Liberty and Verilog

SIGNOFF ?= signoff
TCLSH ?= tclsh
export PDK_ROOT

# GDS of each library's cells, set by the top Makefile before this include
GDS ?= $(wildcard build/gds/*.gds)
LADDER_GDS ?= $(LADDER_CELLS:%=build/gds/%.gds)
HIGH_GDS ?= $(HIGH_CELLS:%=build/gds/%.gds)

CHAR_COMMON := $(addprefix char/,common.tcl corners.tcl cells.tcl logic.tcl)
CHAR_SIMULATION := $(CHAR_COMMON) $(addprefix char/,measure.tcl deck.tcl pool.tcl characterise.tcl)
CHAR_WRITERS := $(CHAR_COMMON) $(addprefix char/,lef.tcl libparse.tcl liberty.tcl libcheck.tcl verilog.tcl)
CHAR_RESULTS := build/char/results/core_typ.tcl build/char/results/core_slow.tcl
CHAR_LIBS := build/lib/plest_core_typ_1p20V_25C.lib build/lib/plest_core_slow_1p08V_125C.lib
CHAR_LADDER_RESULTS := build/char/results/ladder_typ.tcl build/char/results/ladder_slow.tcl
CHAR_LADDER_LIBS := build/lib/plest_ladder_typ_1p20V_25C.lib build/lib/plest_ladder_slow_1p08V_125C.lib
CHAR_HIGH_RESULTS := build/char/results/high_typ.tcl build/char/results/high_slow.tcl
CHAR_HIGH_LIBS := build/lib/plest_high_typ_1p20V_25C.lib build/lib/plest_high_slow_1p08V_125C.lib

.PHONY: liberty
liberty: $(CHAR_LIBS) $(CHAR_LADDER_LIBS) $(CHAR_HIGH_LIBS) build/verilog/plest.v

# Extract every core cell from its GDS
build/char/extracted.stamp: $(GDS) $(wildcard cells/*/*.cdl) signoff/plest_core.toml
	@mkdir -p build/char
	$(SIGNOFF) extract signoff/plest_core.toml
	@touch $@

# Characterise both corners in one pool of workers
$(CHAR_RESULTS) &: build/char/extracted.stamp $(CHAR_SIMULATION)
	$(TCLSH) char/characterise.tcl -row core

# Write and check the Liberty files
$(CHAR_LIBS) &: $(CHAR_RESULTS) build/lef/plest_core.lef $(CHAR_WRITERS)
	$(TCLSH) char/liberty.tcl -row core
	$(TCLSH) char/libcheck.tcl $(CHAR_LIBS)

# Extract every ladder cell from its GDS
build/char/extracted_ladder.stamp: $(LADDER_GDS) $(wildcard cells/*/*.cdl) signoff/plest_ladder.toml
	@mkdir -p build/char
	$(SIGNOFF) extract signoff/plest_ladder.toml
	@touch $@
$(LADDER_CELLS:%=build/extracted/%.spice): build/char/extracted_ladder.stamp

# Characterise both ladder corners in one pool of workers
$(CHAR_LADDER_RESULTS) &: build/char/extracted_ladder.stamp $(CHAR_SIMULATION)
	$(TCLSH) char/characterise.tcl -row ladder

# Write and check the ladder's Liberty files
$(CHAR_LADDER_LIBS) &: $(CHAR_LADDER_RESULTS) build/lef/plest_ladder.lef $(CHAR_WRITERS)
	$(TCLSH) char/liberty.tcl -row ladder
	$(TCLSH) char/libcheck.tcl $(CHAR_LADDER_LIBS)

# Extract every high cell from its GDS
build/char/extracted_high.stamp: $(HIGH_GDS) $(wildcard cells/*/*.cdl) signoff/plest_high.toml
	@mkdir -p build/char
	$(SIGNOFF) extract signoff/plest_high.toml
	@touch $@
$(HIGH_CELLS:%=build/extracted/%.spice): build/char/extracted_high.stamp

# Characterise both high corners in one pool of workers
$(CHAR_HIGH_RESULTS) &: build/char/extracted_high.stamp $(CHAR_SIMULATION)
	$(TCLSH) char/characterise.tcl -row high

# Write and check the high library's Liberty files
$(CHAR_HIGH_LIBS) &: $(CHAR_HIGH_RESULTS) build/lef/plest_high.lef $(CHAR_WRITERS)
	$(TCLSH) char/liberty.tcl -row high
	$(TCLSH) char/libcheck.tcl $(CHAR_HIGH_LIBS)

build/verilog/plest.v: build/lib/plest_core_typ_1p20V_25C.lib build/lib/plest_ladder_typ_1p20V_25C.lib \
		build/lib/plest_high_typ_1p20V_25C.lib $(wildcard cells/*/*.v) $(CHAR_WRITERS)
	$(TCLSH) char/verilog.tcl -kinds "core ladder high"
