# PLEST build

SIGNOFF ?= signoff
TCLSH ?= tclsh
LIBRARIES := plest_core

.PHONY: all views check test signoff clean

all: views

include layout/layout.mk
include char/char.mk

# Copy the built views into the committed folders
views: cells liberty
	cp build/lef/plest_core.lef lef/plest_core.lef
	cp build/lib/plest_core_*.lib lib/
	cp build/verilog/plest.v verilog/plest.v

# Run the project's tests, then sign off every library
check: cells liberty
	$(TCLSH) tests/all.tcl
	$(MAKE) signoff

signoff:
	@for library in $(LIBRARIES); do \
	  echo "signoff run signoff/$$library.toml"; \
	  $(SIGNOFF) run signoff/$$library.toml || exit 1; \
	done

test:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
