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

FLOW_HOME ?= /opt/orfs/flow
BLOCK_VIEWS := block/burail_block.v block/burail_block.sdc block/config.mk block/pre_place.tcl \
	block/pdn.tcl block/post_pdn.tcl lef/burail_site.lef lef/burail_dnor_1.lef lef/burail_nsddl_mux2_1.lef \
	lef/burail_drtspc_dff_1.lef lef/burail_phasegen_1.lef lib/burail__$(TYPICAL).lib \
	build/gds/burail_dnor_1.gds build/gds/burail_nsddl_mux2_1.gds build/gds/burail_drtspc_dff_1.gds \
	build/gds/burail_phasegen_1.gds

# Cells of the burail Liberty, each with a datasheet
LIBRARY_CELLS := $(shell echo 'source char/cells.tcl; puts $$char::library_cells' | tclsh)
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: all cells cdl extract lib doc pictures block views check test sim sta signoff kit kit_mux clean

all: cells cdl extract lib doc block

# Layout views of every cell
cells: build/cells.stamp

build/cells.stamp: $(SOURCES)
	@mkdir -p build
	@echo "make cells: Magic builds every cell"
	@$(BATCH) tcl/build.tcl < /dev/null > build/cells.log 2>&1 || { tail -n 20 build/cells.log; exit 1; }
	@grep '^wrote\|^building' build/cells.log
	@touch $@

# CDL of every schematic, its ports in the order of the cell's LEF
cdl: build/cdl/burail.cdl

build/cdl/burail.cdl: build/cells.stamp char/cdl.tcl $(wildcard cells/*.spice)
	tclsh char/cdl.tcl -schematics cells -lef build/lef -out $@

# Netlists with parasitics, for the cells and the kit references
extract: build/extract.stamp

build/extract.stamp: build/cells.stamp $(wildcard cells/*.spice) signoff/burail.toml
	$(SIGNOFF) extract signoff/burail.toml
	@touch $@

# Liberty of every corner from ngspice runs on the extracted netlists, and the Verilog
# models with their specify blocks from the typical corner's Liberty
lib: build/verilog.stamp

build/lib.stamp: build/extract.stamp $(filter-out char/specify.tcl char/kit.tcl char/compare.tcl,$(wildcard char/*.tcl))
	@start=$$SECONDS; tclsh char/char.tcl -jobs $(JOBS) -out build/lib || exit 1; \
		echo "make lib: characterised in $$(( SECONDS - start )) s with $(JOBS) workers"
	@touch $@

build/verilog.stamp: build/lib.stamp char/specify.tcl $(wildcard verilog/*.v)
	tclsh char/specify.tcl -lib build/lib/burail__$(TYPICAL).lib -verilog verilog -out build/verilog
	@touch $@

# Datasheets from the built Liberty and LEF and the README
doc: build/doc.stamp

build/doc.stamp: build/verilog.stamp char/datasheet.tcl char/specify.tcl README.md
	tclsh char/datasheet.tcl -out build/doc/cells $(LIBRARY_CELLS)
	@touch $@

# Layout pictures beside the datasheets, drawn by KLayout; neither make nor CI runs this
pictures: build/cells.stamp
	@mkdir -p build/doc/cells
	@for cell in $(LIBRARY_CELLS); do \
		klayout -zz -r char/picture.py -rd gds=build/gds/$$cell.gds -rd png=build/doc/cells/$$cell.png \
			-rd lyp=$(LYP) || exit 1; done

# The kit register through the project's own decks, printed beside the kit's Liberty. It
# checks the characteriser's flip-flop figures, and no view uses its Liberty.
kit: build/kit/sky130_fd_sc_hd__dfxtp_1.spice
	tclsh char/kit.tcl -jobs $(JOBS)

build/kit/sky130_fd_sc_hd__dfxtp_1.spice: signoff/burail.toml
	$(SIGNOFF) extract signoff/burail.toml sky130_fd_sc_hd__dfxtp_1 --to build/kit

# The kit multiplexer through the project's own decks, printed beside the kit's Liberty and
# beside burail_nsddl_mux2_1; neither make nor CI runs it
kit_mux: build/kit/sky130_fd_sc_hd__mux2i_1.spice
	tclsh char/kit_mux.tcl -jobs $(JOBS)

build/kit/sky130_fd_sc_hd__mux2i_1.spice: signoff/burail.toml
	$(SIGNOFF) extract signoff/burail.toml sky130_fd_sc_hd__mux2i_1 --to build/kit

# The routed block: OpenROAD-flow-scripts on a copy of its inputs in build/block/inputs, with
# its work folders and final views under build/block
block: build/block.stamp

build/block.stamp: build/cells.stamp $(wildcard $(filter-out build/%,$(BLOCK_VIEWS)))
	@for view in $(BLOCK_VIEWS); do \
		[ -f $$view ] || { echo "make block: $$view is missing"; exit 1; }; done
	@rm -rf build/block && mkdir -p build/block/inputs
	@cp $(BLOCK_VIEWS) build/block/inputs/
	@start=$$SECONDS; $(MAKE) --no-print-directory -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/build/block/inputs/config.mk \
		BLOCK_INPUTS=$(CURDIR)/build/block/inputs WORK_HOME=$(CURDIR)/build/block \
		NUM_CORES=$(JOBS) > build/block/flow.log 2>&1 \
		|| { tail -n 30 build/block/flow.log; exit 1; }; \
		echo "make block: routed in $$(( SECONDS - start )) s with $(JOBS) cores"
	@for view in 6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.sdc; do \
		cp build/block/results/sky130hd/burail_block/base/$$view build/block/ || exit 1; done
	@touch $@

# Copy built views over the committed ones, before a commit; CI never runs this
views: lib cdl doc
	cp build/lef/*.lef lef/
	mkdir -p cdl
	cp build/cdl/burail.cdl cdl/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	@mkdir -p doc/cells
	cp build/doc/cells/*.rst doc/cells/

# Unit tests, then sign-off of what was just built
check: all
	@start=$$SECONDS; $(MAKE) --no-print-directory test || exit 1; \
		echo "stage unit tests: $$(( SECONDS - start )) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory sim || exit 1; \
		echo "stage block testbench: $$(( SECONDS - start )) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory sta || exit 1; \
		echo "stage block timing bounds: $$(( SECONDS - start )) s"
	@start=$$SECONDS; status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		echo "stage signoff run: $$(( SECONDS - start )) s"; exit $$status

test:
	tclsh tests/all.tcl
	$(BATCH) tests/magic.tcl < /dev/null

# The block's testbench on its RTL and on the routed netlist
sim: block
	tclsh block/sim.tcl -netlist block/burail_block.v -name rtl
	tclsh block/sim.tcl -netlist build/block/6_final.v -name routed

# Capture, launch and evaluation bounds of the routed block at each corner, which signoff
# also runs as the bench sta; a negative slack is printed as measured
sta: block
	tclsh block/sta.tcl -corner tt_025C_1v80
	tclsh block/sta.tcl -corner ss_100C_1v60

signoff:
	$(SIGNOFF) run signoff/burail.toml -j $(JOBS)

clean:
	rm -rf build
