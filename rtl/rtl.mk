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
# $(call library,top module,folder)
define library
	rm -rf $(2)
	mkdir -p $(2)
	cd $(2) && $(NGSPICE) vlnggen -- --top-module $(1) \
	    --build-jobs $(VERILATOR_JOBS) $(RTL_SOURCES) < /dev/null > vlnggen.log 2>&1
	cd $(2) && for name in .so verilated.so $(1).so; do \
	    if [ -f $$name ] && [ $$name != $(1).so ]; then mv $$name $(1).so; fi; \
	done
	@test -f $(2)/$(1).so || { tail -n 30 $(2)/vlnggen.log; exit 1; }
endef

$(COSIM_LIBRARY): $(RTL_SOURCES) $(lastword $(MAKEFILE_LIST))
	$(call library,txpll_cosim,$(COSIM_DIR))

$(COSIM_TOP_LIBRARY): $(RTL_SOURCES) $(lastword $(MAKEFILE_LIST))
	$(call library,txpll_top_cosim,$(COSIM_TOP_DIR))

rtl-lint:
	for top in txpll_cosim txpll_top txpll_top_cosim; do \
	  verilator --lint-only --top-module $$top $(RTL_SOURCES) || exit 1; \
	  yosys -q -p "read_slang $(RTL_SOURCES) --top $$top; hierarchy -check; proc; check -assert" || exit 1; \
	done
