# Characterisation, Liberty and Verilog

SIGNOFF ?= signoff
TCLSH ?= tclsh
export PDK_ROOT

# GDS of the core cells, set by the top Makefile before this include
GDS ?= $(wildcard build/gds/*.gds)

CHAR_COMMON := $(addprefix char/,common.tcl corners.tcl cells.tcl logic.tcl)
CHAR_SIMULATION := $(CHAR_COMMON) $(addprefix char/,measure.tcl deck.tcl pool.tcl characterise.tcl)
CHAR_WRITERS := $(CHAR_COMMON) $(addprefix char/,lef.tcl libparse.tcl liberty.tcl libcheck.tcl verilog.tcl)
CHAR_RESULTS := build/char/results/core_typ.tcl build/char/results/core_slow.tcl
CHAR_LIBS := build/lib/plest_core_typ_1p20V_25C.lib build/lib/plest_core_slow_1p08V_125C.lib

.PHONY: liberty
liberty: $(CHAR_LIBS) build/verilog/plest.v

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

build/verilog/plest.v: build/lib/plest_core_typ_1p20V_25C.lib $(wildcard cells/*/*.v) $(CHAR_WRITERS)
	$(TCLSH) char/verilog.tcl -kinds core
