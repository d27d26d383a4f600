# ilotxclock transmit-clock PLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/txpll.toml
JOBS ?= $(shell nproc)

.PHONY: all deps cosim test loop signoff blocks clean

all: test

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	@for tool in ngspice verilator iverilog $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

-include rtl/rtl.mk

test: deps cosim
	$(PYTHON) -m pytest -q tests

# The closed loop on transistors at the typical corner
loop: deps cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

blocks: deps
	for bench in dco_range buffer divider snapshot bbpd retime; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: deps cosim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
