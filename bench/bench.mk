# Comparison table

SIGNOFF ?= signoff
TCLSH ?= tclsh

RESULTS_CELLS := plest_lsdn12_1 plest_lsup24_1 plest_isolo_1 plest_lsup33_1
RESULTS_LEF := lef/plest_core.lef lef/plest_ladder.lef lef/plest_high.lef
RESULTS_KIT := sg13g2_inv_1 sg13g2_buf_1 sg13g2_buf_4
RESULTS_SOURCES := tcl/files.tcl $(addprefix bench/,common.tcl delay.tcl results.tcl) char/config.tcl \
	signoff/plest_core.toml signoff/plest_ladder.toml signoff/plest_high.toml

# Name the command as it was typed, with or without the top Makefile
RESULTS_RUN := make $(if $(filter bench/bench.mk,$(firstword $(MAKEFILE_LIST))),-f bench/bench.mk )results

.PHONY: results
results: doc/results.md

# Extract the kit's cells with the project's configuration
$(RESULTS_KIT:%=build/extracted/%.spice) &: signoff/plest_core.toml
	$(SIGNOFF) extract signoff/plest_core.toml $(RESULTS_KIT)

doc/results.md: $(RESULTS_CELLS:%=build/extracted/%.spice) $(RESULTS_KIT:%=build/extracted/%.spice) \
		$(RESULTS_LEF) $(RESULTS_SOURCES)
	@start=$$(date +%s); \
	  $(TCLSH) bench/results.tcl -cells "$(RESULTS_CELLS)" -kit "$(RESULTS_KIT)" -lef "$(RESULTS_LEF)" \
	    -run "$(RESULTS_RUN)" -output $@; \
	  status=$$?; echo "results took $$(( $$(date +%s) - start )) s"; exit $$status
