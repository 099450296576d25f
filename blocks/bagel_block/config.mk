# bagel_block for OpenROAD-flow-scripts
BAGEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = bagel_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BAGEL_ROOT)/blocks/rca8/rca8.v \
                       $(BAGEL_ROOT)/blocks/mul4x4/mul4x4.v \
                       $(BAGEL_ROOT)/blocks/bagel_block/bagel_block.v
export SDC_FILE = $(BAGEL_ROOT)/blocks/bagel_block/constraint.sdc

# BAGEL cells: committed LEF and Liberty, GDS from bagel-geo
BAGEL_CELLS = bagel_fa14_1 bagel_fa28_1 bagel_xor2tf_1 bagel_xnor2tf_1 bagel_mux2pg_1
PASS_CELLS = bagel_fa14_1 bagel_xor2tf_1 bagel_xnor2tf_1 bagel_mux2pg_1
export ADDITIONAL_LEFS += $(BAGEL_CELLS:%=$(BAGEL_ROOT)/views/lef/%.lef)
export ADDITIONAL_GDS += $(BAGEL_CELLS:%=$(BAGEL_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS += $(BAGEL_ROOT)/views/lib/bagel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(BAGEL_ROOT)/views/lib/bagel_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(BAGEL_ROOT)/views/lib/bagel_fast_1p32V_m40C.lib
export ADDITIONAL_LIBS += $(BAGEL_ROOT)/views/lib/bagel_typ_1p20V_25C.lib

# Keep the pass cells out of automatic mapping; the netlist places them by hand
export DONT_USE_CELLS += $(PASS_CELLS)

# Freeze the pass cells, their input drivers and their restoring inverters
export PRE_FLOORPLAN_TCL = $(BAGEL_ROOT)/blocks/bagel_block/dont_touch.tcl

# Fill with plain fill cells: a decap cell beside some kit cells breaks M1.b in the kit's DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
