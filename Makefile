# ----------------------------------------------------------------------------
# Makefile   builds, tests and signs off sibling-tiles
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGIC_RC)
NGSPICE    := ngspice
PYTHON_EXE ?= python3
JOBS       ?= $(shell nproc)

# Every primitive instance that make builds; recipes in blocks/primitives.tcl
PRIMITIVES := mirror_n11_small mirror_n11_large mirror_p14_small mirror_p14_large \
              pair_input pair_small pair_large reset_csa \
              mirror_core_p mirror_bias_p mirror_bias_n res_bias res_reference res_reset \
              res_sink res_cascode res_pair_cascode \
              cap_csa cap_shaper cap_small cap_large \
              res_shaper res_small res_large \
              res_nd_small res_nd_large \
              stack_small stack_large

LIBRARY    := $(wildcard tiles/*.tcl) $(wildcard leaf/*.tcl) $(wildcard leaf/*.mag) \
              blocks/primitives.tcl blocks/build_primitive.tcl
GDS        := $(PRIMITIVES:%=build/gds/%.gds)

.PHONY: all gds test unit signoff signoff-primitives signoff-channel leaves lock \
        sizing mc check-rings crossings datasheet clean

# ============================================================================
# Build
# ============================================================================

all: gds

gds: $(GDS)

# One Magic run builds an instance's layout, netlist, manifest and GDS.
build/gds/%.gds: $(LIBRARY)
	@mkdir -p build/log
	@CELL=$* $(MAGIC) blocks/build_primitive.tcl > build/log/$*.log 2>&1 \
	    || { tail -n 20 build/log/$*.log; echo "make: building $* failed"; exit 1; }
	@echo "built $*"

# Leaf cells are committed; this repaints them from their paint commands.
leaves:
	$(MAGIC) leaf/draw.tcl > /dev/null

# The sizing report is committed; this writes it again from the kit's models.
sizing:
	tclsh sizing/sizing.tcl --out build/sizing --report sizing/report.md

# ============================================================================
# Tests and sign-off
# ============================================================================

# The suites come after the sign-off runs, since their hand comparisons read
# the figures of those runs and simulate nothing. Every step runs even when
# one before it fails, so that CI shows all of them, and each prints its time.
TEST_STEPS := gds sizing signoff-primitives signoff-channel unit check-rings

test:
	@status=0; \
	for step in $(TEST_STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory -j $(JOBS) $$step || status=1; \
	    echo "make test: $$step took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	exit $$status

unit: all
	tclsh tests/all.tcl

# Every built cell inside its guard ring, read from the GDS and manifests.
check-rings: all
	$(PYTHON_EXE) checks/guard_rings.py $(GDS:%=--gds %) --manifests build/manifest

signoff: signoff-primitives signoff-channel

# Each run is whole. SIGNOFF FAIL and ERROR exit non-zero; SIGNOFF OPEN exits
# 0 with its rows on signoff/pending.
signoff-primitives: all
	signoff run signoff/primitives.toml

signoff-channel: all
	signoff run signoff/sdd_channel.toml

# Copies the locked files. CI never calls this: signoff compares them itself.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ============================================================================
# Later steps of the plan
# ============================================================================

mc crossings datasheet:
	@echo "make $@: not built yet; see signoff/pending"; exit 1

clean:
	rm -rf build
