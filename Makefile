# ============================================================================
# Makefile    build, sign off and test the uplink
# ============================================================================

SHELL   := /bin/bash
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG  := signoff/pill_uplink.toml
SIZES   := sizes/pill_uplink.tcl
CELLS   := pill_ring pill_idac pill_uplink
CORE    := 0
NETLIST := $(CELLS:%=netlist/%.spice) netlist/design.inc
GDS     := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist layout signoff lock unit test pending budget clean

all: signoff

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# The committed netlists are generated; build/netlist holds a fresh copy that
# the sign-off run holds them to.

netlist: $(NETLIST)

$(NETLIST) &: $(SIZES) netlist/netlist.tcl
	tclsh netlist/netlist.tcl $(SIZES) netlist

build/netlist/stamp: $(SIZES) netlist/netlist.tcl
	mkdir -p build/netlist
	tclsh netlist/netlist.tcl $(SIZES) build/netlist
	touch $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Magic runs each script in batch mode. A script that stops on an error
# leaves no GDS, so the rule checks for the file and not for Magic's status.

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/common.tcl $(SIZES)
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.out 2>&1 || true
	@test -s $@ || { tail -20 build/gds/$*.out; echo "layout of $* wrote no GDS"; exit 1; }

build/gds/pill_uplink.gds: build/gds/pill_ring.gds build/gds/pill_idac.gds

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------
# Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and
# leaves the open items of signoff/pending, which are printed after it.

signoff: netlist build/netlist/stamp layout
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "(none)"

lock:
	signoff lock

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

test: unit lock signoff

# ----------------------------------------------------------------------------
# CI budget
# ----------------------------------------------------------------------------
# One 3.85 us transient of the top extracted by the last sign-off run, on
# one core with one ngspice thread; the wall time goes into doc/ci_budget.md.

budget:
	mkdir -p build/budget
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" >build/budget/header.spice
	cd study && OMP_NUM_THREADS=1 taskset -c $(CORE) /usr/bin/time -f "wall %e s, cpu %U s" \
	    ngspice -b ci_budget.sp >../build/budget/run.out 2>../build/budget/time.txt
	cat build/budget/time.txt
	grep -E "^(idd|No. of Data Rows)" build/budget/run.out

clean:
	rm -rf build
