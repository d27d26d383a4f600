# ilotxclock transmit-clock PLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/txpll.toml
JOBS ?= $(shell nproc)

.PHONY: all deps cosim cosim_top test loop loop_top signoff blocks crossings crossings_blocks layout drawn clean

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

# The whole logic, txpll_top from its register block, on transistors at the
# typical corner: the full run that the loop bench stands for, kept outside CI
loop_top: deps cosim_top
	$(SIGNOFF) sim benches/loop_top.toml loop_top --corner tt --out build/loop_top/tt

blocks: deps
	for bench in dco_range buffer divider snapshot bbpd retime; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# The DCO and the buffer at the crossings of the supply, temperature and
# passive ranges, outside CI. Every run goes ahead even when one fails, and
# the target fails at the end.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_low_supply ss_hot_cap_low ff_cold_cap_high

crossings: deps
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim $(CROSSINGS) dco_range --corner $$corner --out build/crossings/$$corner/dco_range || status=1; \
	  $(SIGNOFF) sim $(CROSSINGS) buffer --corner $$corner --samples 2 --out build/crossings/$$corner/buffer || status=1; \
	done; exit $$status

# The divider, snapshot, phase detector and retime at the same crossings.
# Slow and cold and fast and hot at low supply are the sign-off corners moved
# with --at, and the passive swaps come from benches/crossings_blocks.toml.
BLOCK_CROSSINGS := benches/crossings_blocks.toml

crossings_blocks: deps
	@status=0; for bench in divider snapshot bbpd retime; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_hot --at temp=-40 --out build/crossings/ss_cold/$$bench || status=1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_cold --at temp=125 --at vdd=1.71 --out build/crossings/ff_hot_low_supply/$$bench || status=1; \
	  $(SIGNOFF) sim $(BLOCK_CROSSINGS) $$bench --corner ss_cap_low --out build/crossings/ss_hot_cap_low/$$bench || status=1; \
	  $(SIGNOFF) sim $(BLOCK_CROSSINGS) $$bench --corner ff_cap_high --out build/crossings/ff_cold_cap_high/$$bench || status=1; \
	done; exit $$status

# Drawn cells of the DCO core, from their Magic scripts
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := dco_pair coarse_bank fine_bank

layout: drawn build/merged/dco_core.spice

drawn: build/layout/dco_core.gds build/lvs/dco_core.spice

# Magic's extraction with parallel fingers and unit capacitors merged, which
# the benches simulate in its place
build/merged/%.spice: build/layout/%.gds build/lvs/%.spice txpll/extraction.py
	@mkdir -p build/merged
	$(SIGNOFF) extract -D merged= --out build/extract/$* signoff/dco_core.toml $*
	$(PYTHON) -m txpll.extraction build/extracted/$*.spice $@

# LVS reads each drawn cell's schematic without its estimated wire loads
build/lvs/%.spice: circuits/%.spice
	@mkdir -p build/lvs
	grep -v -E '^c[^ ]* .*\$$ wire' $< > $@

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "$<: no GDS written (build/layout/$*.log)"; exit 1; }

# The core from its three drawn parts, and its LVS schematic as the parts'
# subcircuits ahead of the top one
build/layout/dco_core.gds: layout/dco_core.tcl $(DRAWN:%=build/layout/%.gds)
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/dco_core.log 2>&1 < /dev/null
	@test -s $@ || { echo "$<: no GDS written (build/layout/dco_core.log)"; exit 1; }

build/lvs/dco_core.spice: build/lvs/dco_pair.spice build/lvs/coarse_bank.spice build/lvs/fine_bank.spice circuits/dco_core.spice
	@mkdir -p build/lvs
	cat $(filter build/lvs/%,$^) > $@
	grep -v -E '^c[^ ]* .*\$$ wire' circuits/dco_core.spice >> $@

signoff: deps cosim
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
