# burail_block in OpenROAD-flow-scripts; BLOCK_INPUTS is the folder that make block fills

export DESIGN_NAME = burail_block
export DESIGN_NICKNAME = burail_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_INPUTS)/burail_block.v
export SDC_FILE = $(BLOCK_INPUTS)/burail_block.sdc

# The burail cells and their double-height site
export ADDITIONAL_LEFS = $(BLOCK_INPUTS)/burail_site.lef $(BLOCK_INPUTS)/burail_dnor_1.lef \
	$(BLOCK_INPUTS)/burail_nsddl_mux2_1.lef $(BLOCK_INPUTS)/burail_drtspc_dff_1.lef \
	$(BLOCK_INPUTS)/burail_phasegen_1.lef
export ADDITIONAL_LIBS = $(BLOCK_INPUTS)/burail__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(BLOCK_INPUTS)/burail_dnor_1.gds $(BLOCK_INPUTS)/burail_nsddl_mux2_1.gds \
	$(BLOCK_INPUTS)/burail_drtspc_dff_1.gds $(BLOCK_INPUTS)/burail_phasegen_1.gds
export ADDITIONAL_SITES = burail_dbl

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45
export OR_SEED = 1
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_INPUTS)/pre_place.tcl
export PDN_TCL = $(BLOCK_INPUTS)/pdn.tcl
export POST_PDN_TCL = $(BLOCK_INPUTS)/post_pdn.tcl
