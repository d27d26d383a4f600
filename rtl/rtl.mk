# Loop logic: d_cosim library and lint

RTL_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_SOURCES    := $(sort $(wildcard $(RTL_DIR)/*.sv))
COSIM_DIR      := $(abspath $(RTL_DIR)/../build/cosim)
COSIM_LIBRARY  := $(COSIM_DIR)/txpll_cosim.so
COSIM_TOP_DIR  := $(abspath $(RTL_DIR)/../build/cosim_top)
COSIM_TOP_LIBRARY := $(COSIM_TOP_DIR)/txpll_top_cosim.so
NGSPICE        ?= ngspice
VERILATOR_JOBS ?= 2

.PHONY: cosim cosim_top rtl-lint

cosim: $(COSIM_LIBRARY)

# txpll_top whole, for the transistor run of make loop_top
cosim_top: $(COSIM_TOP_LIBRARY)

# vlnggen names its output after the first .v argument and so writes a bare
# ".so" for .sv sources. We rename whatever it wrote, and fail if nothing came
# out, because ngspice exits 0 even when Verilator stops on an error.
$(COSIM_LIBRARY): $(RTL_SOURCES) $(lastword $(MAKEFILE_LIST))
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module txpll_cosim \
	    --build-jobs $(VERILATOR_JOBS) $(RTL_SOURCES) < /dev/null > vlnggen.log 2>&1
	cd $(COSIM_DIR) && for name in .so verilated.so txpll_cosim.so; do \
	    if [ -f $$name ] && [ $$name != txpll_cosim.so ]; then mv $$name txpll_cosim.so; fi; \
	done
	@test -f $(COSIM_LIBRARY) || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }

$(COSIM_TOP_LIBRARY): $(RTL_SOURCES) $(lastword $(MAKEFILE_LIST))
	rm -rf $(COSIM_TOP_DIR)
	mkdir -p $(COSIM_TOP_DIR)
	cd $(COSIM_TOP_DIR) && $(NGSPICE) vlnggen -- --top-module txpll_top_cosim \
	    --build-jobs $(VERILATOR_JOBS) $(RTL_SOURCES) < /dev/null > vlnggen.log 2>&1
	cd $(COSIM_TOP_DIR) && for name in .so verilated.so txpll_top_cosim.so; do \
	    if [ -f $$name ] && [ $$name != txpll_top_cosim.so ]; then mv $$name txpll_top_cosim.so; fi; \
	done
	@test -f $(COSIM_TOP_LIBRARY) || { tail -n 30 $(COSIM_TOP_DIR)/vlnggen.log; exit 1; }

rtl-lint:
	for top in txpll_cosim txpll_top txpll_top_cosim; do \
	  verilator --lint-only --top-module $$top $(RTL_SOURCES) || exit 1; \
	  yosys -q -p "read_slang $(RTL_SOURCES) --top $$top; hierarchy -check; proc; check -assert" || exit 1; \
	done
