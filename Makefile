# burail

SHELL := bash
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PDK_ROOT
export TCLLIBPATH := $(CURDIR)/tcl

BATCH := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
SOURCES := $(wildcard tcl/burail/*.tcl) tcl/build.tcl $(wildcard cells/*.tcl)

TYPICAL := tt_025C_1v80

.PHONY: all cells extract lib views check test signoff clean

all: cells extract lib

# Layout views of every cell
cells: build/cells.stamp

build/cells.stamp: $(SOURCES)
	@mkdir -p build
	@echo "make cells: Magic builds every cell"
	@$(BATCH) tcl/build.tcl < /dev/null > build/cells.log 2>&1 || { tail -n 20 build/cells.log; exit 1; }
	@grep '^wrote\|^building' build/cells.log
	@touch $@

# Netlists with parasitics, for the cells and the kit references
extract: build/extract.stamp

build/extract.stamp: build/cells.stamp $(wildcard cells/*.spice) signoff/burail.toml
	$(SIGNOFF) extract signoff/burail.toml
	@touch $@

# Liberty of every corner from ngspice runs on the extracted netlists, and the Verilog
# models with their specify blocks from the typical corner's Liberty
lib: build/verilog.stamp

build/lib.stamp: build/extract.stamp $(filter-out char/specify.tcl,$(wildcard char/*.tcl))
	@start=$$SECONDS; tclsh char/char.tcl -jobs $(JOBS) -out build/lib || exit 1; \
		echo "make lib: characterised in $$(( SECONDS - start )) s with $(JOBS) workers"
	@touch $@

build/verilog.stamp: build/lib.stamp char/specify.tcl $(wildcard verilog/*.v)
	tclsh char/specify.tcl -lib build/lib/burail__$(TYPICAL).lib -verilog verilog -out build/verilog
	@touch $@

# Copy built views over the committed ones, before a commit; CI never runs this
views: lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Unit tests, then sign-off of what was just built
check: all
	@start=$$SECONDS; $(MAKE) --no-print-directory test || exit 1; \
		echo "stage unit tests: $$(( SECONDS - start )) s"
	@start=$$SECONDS; status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		echo "stage signoff run: $$(( SECONDS - start )) s"; exit $$status

test:
	tclsh tests/all.tcl
	$(BATCH) tests/magic.tcl < /dev/null

signoff:
	$(SIGNOFF) run signoff/burail.toml -j $(JOBS)

clean:
	rm -rf build
